// Sign-sign LMS on the delayed tap and the error threshold

module tap_lms #(
    parameter int DWELL_WORDS = 4,
    parameter int B1_FRACTION  = 6,
    parameter int THR_FRACTION = 4,
    parameter int WINDOW_WORDS = 512,
    parameter int QUIET_WINDOWS = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic              hold,
    input  logic              valid,
    input  logic [79:0]       data,
    input  logic [19:0]       data_error,
    input  logic [5:0]        b1_in,
    input  logic signed [5:0] thr_in,
    input  logic [15:0]       limit,
    output logic              done,
    output logic              timeout,
    output logic              b1_write,
    output logic [5:0]        b1_out,
    output logic              thr_write,
    output logic signed [5:0] thr_out
);

    localparam int B1_WIDTH  = 6 + B1_FRACTION;
    localparam int THR_WIDTH = 6 + THR_FRACTION;
    localparam logic signed [THR_WIDTH:0] THR_LOW  = -(31 <<< THR_FRACTION);
    localparam logic signed [THR_WIDTH:0] THR_HIGH = (32 <<< THR_FRACTION) - 1;

    logic        busy;
    logic        updating;
    logic [2:0]  dwell;
    logic [15:0] words;
    logic        last_bit;
    logic signed [5:0] b1_sum;
    logic signed [5:0] thr_sum;
    logic [B1_FRACTION-1:0]  b1_fraction;
    logic [THR_FRACTION-1:0] thr_fraction;
    logic signed [B1_WIDTH+1:0] b1_next;
    logic signed [THR_WIDTH:0]  thr_next;
    logic [5:0]        b1_code;
    logic signed [5:0] thr_code;
    logic [9:0]  window;
    logic [1:0]  quiet;
    logic [5:0]  b1_mark;
    logic signed [5:0] thr_mark;
    logic        b1_still;
    logic        thr_still;
    logic signed [6:0] thr_step;

    // Update rules on register codes, from the phase-0 bits where d_k = 1:
    //   b1  <- b1  + mu_b1  * e_k * d_(k-1)    a larger b1 cancels more of h1
    //   thr <- thr + mu_thr * e_k              a larger thr raises the error trip
    // Here e_k = +1 when the error sampler decides above the threshold and -1 otherwise,
    // d_(k-1) = +-1 is the bit before, and mu is 2^-B1_FRACTION or 2^-THR_FRACTION code a vote.
    always_comb begin
        logic previous;
        b1_sum  = '0;
        thr_sum = '0;
        for (int c = 0; c < 20; c++) begin
            previous = (c == 0) ? last_bit : data[4*c-1];
            if (data[4*c]) begin
                b1_sum  = b1_sum + ((data_error[c] == previous) ? 6'sd1 : -6'sd1);
                thr_sum = thr_sum + (data_error[c] ? 6'sd1 : -6'sd1);
            end
        end
    end

    // Each code carries a fraction of its own. The sum saturates at the code's range.
    always_comb begin
        b1_next  = $signed({2'b00, b1_in, b1_fraction}) + (B1_WIDTH+2)'(b1_sum);
        thr_next = $signed({thr_in, thr_fraction}) + (THR_WIDTH+1)'(thr_sum);
        if (b1_next < 0)
            b1_next = '0;
        else if (b1_next > $signed((B1_WIDTH+2)'((64 << B1_FRACTION) - 1)))
            b1_next = (B1_WIDTH+2)'((64 << B1_FRACTION) - 1);
        if (thr_next < THR_LOW)
            thr_next = THR_LOW;
        else if (thr_next > THR_HIGH)
            thr_next = THR_HIGH;
        b1_code  = b1_next[B1_WIDTH-1:B1_FRACTION];
        thr_code = thr_next[THR_WIDTH-1:THR_FRACTION];
    end

    assign b1_still  = (b1_in > b1_mark ? b1_in - b1_mark : b1_mark - b1_in) <= 6'd1;
    assign thr_step  = 7'(thr_in) - 7'(thr_mark);
    assign thr_still = thr_step >= -7'sd1 && thr_step <= 7'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bit <= 1'b0;
        end else if (valid) begin
            last_bit <= data[79];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            updating      <= 1'b0;
            dwell         <= '0;
            words         <= '0;
            b1_fraction   <= '0;
            thr_fraction  <= '0;
            window        <= '0;
            quiet         <= '0;
            b1_mark       <= '0;
            thr_mark      <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            timeout       <= 1'b0;
            b1_write      <= 1'b0;
            b1_out        <= '0;
            thr_write     <= 1'b0;
            thr_out       <= '0;
        end else begin
            done      <= 1'b0;
            b1_write  <= 1'b0;
            thr_write <= 1'b0;

            if (abort) begin
                busy     <= 1'b0;
                updating <= 1'b0;
            end else if (start) begin
                // start each code at the middle of its step
                busy          <= 1'b1;
                updating      <= 1'b0;
                dwell         <= '0;
                words         <= '0;
                timeout       <= 1'b0;
                b1_fraction   <= B1_FRACTION'(1 << (B1_FRACTION - 1));
                thr_fraction  <= THR_FRACTION'(1 << (THR_FRACTION - 1));
                window        <= '0;
                quiet         <= '0;
                b1_mark       <= b1_in;
                thr_mark      <= thr_in;
            end else if (busy && hold) begin
                updating <= 1'b0;
                dwell    <= '0;
            end else if (busy) begin
                // time-out in words of the word clock
                words <= words + 16'd1;
                if (words + 16'd1 >= limit) begin
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    timeout <= 1'b1;
                end

                if (valid && !updating) begin
                    if (dwell == 3'(DWELL_WORDS - 1))
                        updating <= 1'b1;
                    else
                        dwell <= dwell + 3'd1;
                end else if (valid) begin
                    b1_fraction  <= b1_next[B1_FRACTION-1:0];
                    thr_fraction <= thr_next[THR_FRACTION-1:0];
                    b1_write     <= 1'b1;
                    b1_out       <= b1_code;
                    thr_write    <= 1'b1;
                    thr_out      <= thr_code;

                    // Training ends once neither code has moved more than one step over
                    // QUIET_WINDOWS windows in a row.
                    if (window == 10'(WINDOW_WORDS - 1)) begin
                        window   <= '0;
                        b1_mark  <= b1_in;
                        thr_mark <= thr_in;
                        if (!(b1_still && thr_still))
                            quiet <= '0;
                        else if (quiet == 2'(QUIET_WINDOWS - 1)) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                        end else
                            quiet <= quiet + 2'd1;
                    end else begin
                        window <= window + 10'd1;
                    end
                end
            end
        end
    end

endmodule
