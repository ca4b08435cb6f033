// Training sequencer

module sequencer #(
    parameter int WAKE_WORDS = 64,
    parameter int RATE_WORDS = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        rate,
    input  logic [15:0] settle,
    input  logic        cal_done,
    input  logic        cal_timeout,
    input  logic [4:0]  cal_failed,
    input  logic        lms_done,
    input  logic        lms_timeout,
    output logic [2:0]  state,
    output logic        cal,
    output logic        hold,
    output logic        cal_start,
    output logic        lms_start,
    output logic        abort,
    output logic        retrain_load,
    output logic        check,
    output logic        cal_fail,
    output logic        cal_timed_out,
    output logic [4:0]  failed,
    output logic        train_timeout
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] CAL1   = 3'd1;
    localparam logic [2:0] TRAIN  = 3'd2;
    localparam logic [2:0] CAL2   = 3'd3;
    localparam logic [2:0] DATA   = 3'd4;
    localparam logic [2:0] RATE   = 3'd5;

    logic [15:0] count;
    logic [6:0]  wake;
    logic        rate_seen;

    // Idle and the wake that follows pause every loop, which keeps every code. The tails need
    // under 100 ns to settle, and WAKE_WORDS covers that at either rate.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake <= '0;
        else if (!en)
            wake <= 7'(WAKE_WORDS);
        else if (wake != 0)
            wake <= wake - 7'd1;
    end

    assign hold  = !en || wake != 0;
    assign check = state == DATA && !hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SETTLE;
            count         <= '0;
            rate_seen     <= 1'b0;
            cal           <= 1'b0;
            cal_start     <= 1'b0;
            lms_start     <= 1'b0;
            abort         <= 1'b0;
            retrain_load  <= 1'b0;
            cal_fail      <= 1'b0;
            cal_timed_out <= 1'b0;
            failed        <= '0;
            train_timeout <= 1'b0;
        end else begin
            cal_start    <= 1'b0;
            lms_start    <= 1'b0;
            abort        <= 1'b0;
            retrain_load <= 1'b0;

            // failures stay flagged until reset
            if (cal_done) begin
                failed        <= failed | cal_failed;
                cal_fail      <= cal_fail || cal_failed != 0;
                cal_timed_out <= cal_timed_out || cal_timeout;
            end

            if (rate != rate_seen) begin
                // A rate change keeps the trims and trains b1 and the threshold again from
                // their reset codes. Before the first training it only reloads them.
                rate_seen    <= rate;
                retrain_load <= 1'b1;
                if (state != SETTLE) begin
                    state <= RATE;
                    count <= '0;
                    cal   <= 1'b0;
                    abort <= 1'b1;
                end
            end else begin
                case (state)
                    // wait for the coupling capacitors to charge, idle or not
                    SETTLE: begin
                        if (count + 16'd1 < settle)
                            count <= count + 16'd1;
                        else if (!hold) begin
                            state     <= CAL1;
                            cal       <= 1'b1;
                            cal_start <= 1'b1;
                        end
                    end

                    CAL1: begin
                        if (cal_done) begin
                            state     <= TRAIN;
                            cal       <= 1'b0;
                            lms_start <= 1'b1;
                        end
                    end

                    TRAIN: begin
                        if (lms_done) begin
                            state         <= CAL2;
                            cal           <= 1'b1;
                            cal_start     <= 1'b1;
                            train_timeout <= lms_timeout;
                        end
                    end

                    CAL2: begin
                        if (cal_done) begin
                            state <= DATA;
                            cal   <= 1'b0;
                        end
                    end

                    // let the clocks settle at the new rate
                    RATE: begin
                        if (hold)
                            count <= '0;
                        else if (count + 16'd1 < 16'(RATE_WORDS))
                            count <= count + 16'd1;
                        else begin
                            state     <= TRAIN;
                            lms_start <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
