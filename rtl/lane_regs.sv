// Lane registers

module lane_regs #(
    // The slowest VCM charge at power-up is 54.5 us (benches/powerup.sp, five corners). With
    // 20 % margin at 250 MHz that is 16350 words, rounded up to 16384 (65.5 us).
    parameter logic [15:0] SETTLE_RESET = 16'd16384,
    parameter logic [15:0] TRAIN_LIMIT_RESET = 16'd32768,
    parameter logic [7:0]  CAL_LIMIT_RESET = 8'd160,
    parameter logic [5:0]  G0_RESET = 6'd32,
    parameter logic [5:0]  B1_RESET = 6'd32,
    parameter logic [3:0]  DLY_RESET = 4'd8,
    parameter logic signed [5:0] THR_RESET = 6'sd0
) (
    input  logic              clk,
    input  logic              rst_n,

    // register bus
    input  logic [3:0]        address,
    input  logic [15:0]       write_data,
    input  logic              write,
    output logic [15:0]       read_data,

    // updates from training
    input  logic              trim_write,
    input  logic [4:0][6:0]   trim_update,
    input  logic              b1_write,
    input  logic [5:0]        b1_update,
    input  logic              thr_write,
    input  logic signed [5:0] thr_update,
    input  logic              retrain_load,

    // status
    input  logic              locked,
    input  logic              cal_fail,
    input  logic              cal_timeout,
    input  logic              train_timeout,
    input  logic [4:0]        failed,
    input  logic [2:0]        state,
    input  logic [15:0]       errors,

    // codes and settings
    output logic              en,
    output logic              rate,
    output logic [5:0]        g0,
    output logic [5:0]        b1,
    output logic [3:0]        dly,
    output logic [4:0][6:0]   trim,
    output logic signed [5:0] thr,
    output logic [15:0]       settle,
    output logic [15:0]       train_limit,
    output logic [7:0]        cal_limit,
    output logic              clear_errors
);

    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] G0          = 4'h1;
    localparam logic [3:0] B1          = 4'h2;
    localparam logic [3:0] DLY         = 4'h3;
    localparam logic [3:0] TRIM0       = 4'h4;
    localparam logic [3:0] THRESHOLD   = 4'h9;
    localparam logic [3:0] SETTLE      = 4'ha;
    localparam logic [3:0] TRAIN_LIMIT = 4'hb;
    localparam logic [3:0] CAL_LIMIT   = 4'hc;
    localparam logic [3:0] STATUS      = 4'hd;
    localparam logic [3:0] ERRORS      = 4'he;

    // A write of -64 or -32 stores the end of the signed range, -63 or -31.
    function automatic logic [6:0] trim_code(input logic [6:0] value);
        return (value == 7'h40) ? 7'h41 : value;
    endfunction

    function automatic logic [5:0] thr_code(input logic [5:0] value);
        return (value == 6'h20) ? 6'h21 : value;
    endfunction

    // bus writes win over training updates in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en          <= 1'b1;
            rate        <= 1'b0;
            g0          <= G0_RESET;
            b1          <= B1_RESET;
            dly         <= DLY_RESET;
            trim        <= '0;
            thr         <= THR_RESET;
            settle      <= SETTLE_RESET;
            train_limit <= TRAIN_LIMIT_RESET;
            cal_limit   <= CAL_LIMIT_RESET;
        end else begin
            if (retrain_load) begin
                b1  <= B1_RESET;
                thr <= THR_RESET;
            end else begin
                if (b1_write)
                    b1 <= b1_update;
                if (thr_write)
                    thr <= thr_update;
            end
            if (trim_write)
                trim <= trim_update;

            if (write) begin
                case (address)
                    CONTROL:     {rate, en} <= write_data[1:0];
                    G0:          g0 <= write_data[5:0];
                    B1:          b1 <= write_data[5:0];
                    DLY:         dly <= write_data[3:0];
                    THRESHOLD:   thr <= thr_code(write_data[5:0]);
                    SETTLE:      settle <= write_data;
                    TRAIN_LIMIT: train_limit <= write_data;
                    CAL_LIMIT:   cal_limit <= write_data[7:0];
                    default:
                        if (address >= TRIM0 && address < TRIM0 + 4'd5)
                            trim[address - TRIM0] <= trim_code(write_data[6:0]);
                endcase
            end
        end
    end

    assign clear_errors = write && address == ERRORS;

    // registered read, signed codes extended to 16 bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL:     read_data <= {14'd0, rate, en};
                G0:          read_data <= {10'd0, g0};
                B1:          read_data <= {10'd0, b1};
                DLY:         read_data <= {12'd0, dly};
                THRESHOLD:   read_data <= 16'($signed(thr));
                SETTLE:      read_data <= settle;
                TRAIN_LIMIT: read_data <= train_limit;
                CAL_LIMIT:   read_data <= {8'd0, cal_limit};
                STATUS:      read_data <= {4'd0, state, failed, train_timeout, cal_timeout, cal_fail, locked};
                ERRORS:      read_data <= errors;
                default:
                    if (address >= TRIM0 && address < TRIM0 + 4'd5)
                        read_data <= 16'($signed(trim[address - TRIM0]));
                    else
                        read_data <= '0;
            endcase
        end
    end

endmodule
