// Offset calibration of the five samplers

module offset_cal #(
    parameter int DWELL_WORDS  = 4,
    parameter int WINDOW_WORDS = 16
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            abort,
    input  logic            hold,
    input  logic            valid,
    input  logic [79:0]     data,
    input  logic [19:0]     data_error,
    input  logic [4:0][6:0] trim_in,
    input  logic [7:0]      limit,
    output logic            done,
    output logic            timeout,
    output logic [4:0]      failed,
    output logic            trim_write,
    output logic [4:0][6:0] trim_out
);

    // Each sampler gives 20 decisions a word, so a window holds WINDOW_WORDS * 20 of them.
    localparam int SAMPLES = WINDOW_WORDS * 20;
    localparam int HALF    = SAMPLES / 2;

    typedef enum logic [1:0] {IDLE, DWELL, COUNT, STEP} state_t;

    state_t     state;
    logic [7:0] words;
    logic [7:0] steps;
    logic [4:0][8:0] ones;
    logic [4:0][8:0] imbalance;
    logic [4:0][4:0] word_ones;
    logic [4:0] high;
    logic [4:0] settled;
    logic [4:0] moved;
    logic [4:0] last_up;
    logic [4:0][8:0] last_imbalance;
    logic [4:0] settled_next;
    logic [4:0] failed_next;
    logic [4:0][6:0] trim_next;

    // count each sampler's ones in this word, sampler 4 from the error bits
    always_comb begin
        for (int sampler = 0; sampler < 5; sampler++) begin
            word_ones[sampler] = '0;
            for (int c = 0; c < 20; c++)
                word_ones[sampler] = word_ones[sampler]
                                   + 5'(sampler == 4 ? data_error[c] : data[4*c+sampler]);
        end
    end

    // Trim rule on register codes, where a positive code raises the trip point:
    //   trim <- trim + 1 while the sampler decides more ones than zeros, trim - 1 otherwise.
    // When the direction turns, the trim stops at whichever of its last two codes was nearer
    // balance. A trim that would pass +-63 stays at the end of its range and fails.
    always_comb begin
        for (int sampler = 0; sampler < 5; sampler++) begin
            high[sampler]      = ones[sampler] > 9'(HALF);
            imbalance[sampler] = high[sampler] ? ones[sampler] - 9'(HALF) : 9'(HALF) - ones[sampler];
            settled_next[sampler] = settled[sampler];
            failed_next[sampler]  = failed[sampler];
            trim_next[sampler]    = trim_in[sampler];
            if (!settled[sampler]) begin
                if (moved[sampler] && high[sampler] != last_up[sampler]) begin
                    settled_next[sampler] = 1'b1;
                    if (last_imbalance[sampler] < imbalance[sampler])
                        trim_next[sampler] = last_up[sampler] ? trim_in[sampler] - 7'sd1
                                                              : trim_in[sampler] + 7'sd1;
                end else if (high[sampler] ? $signed(trim_in[sampler]) >= 7'sd63
                                           : $signed(trim_in[sampler]) <= -7'sd63) begin
                    settled_next[sampler] = 1'b1;
                    failed_next[sampler]  = 1'b1;
                end else begin
                    trim_next[sampler] = high[sampler] ? trim_in[sampler] + 7'sd1
                                                       : trim_in[sampler] - 7'sd1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            words          <= '0;
            steps          <= '0;
            ones           <= '0;
            settled        <= '0;
            moved          <= '0;
            last_up        <= '0;
            last_imbalance <= '0;
            done           <= 1'b0;
            timeout        <= 1'b0;
            failed         <= '0;
            trim_write     <= 1'b0;
            trim_out       <= '0;
        end else begin
            done       <= 1'b0;
            trim_write <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else if (start) begin
                state   <= DWELL;
                words   <= '0;
                steps   <= '0;
                ones    <= '0;
                settled <= '0;
                moved   <= '0;
                timeout <= 1'b0;
                failed  <= '0;
            end else if (state == STEP) begin
                // take one step on every trim that has not settled
                state      <= DWELL;
                ones       <= '0;
                settled    <= settled_next;
                failed     <= failed_next;
                trim_out   <= trim_next;
                trim_write <= 1'b1;
                steps      <= steps + 8'd1;
                for (int sampler = 0; sampler < 5; sampler++) begin
                    if (!settled[sampler]) begin
                        moved[sampler]          <= 1'b1;
                        last_up[sampler]        <= high[sampler];
                        last_imbalance[sampler] <= imbalance[sampler];
                    end
                end
                if (&settled_next) begin
                    state <= IDLE;
                    done  <= 1'b1;
                end else if (steps + 8'd1 >= limit) begin
                    // time-out: the trims keep their codes and the unsettled samplers fail
                    state   <= IDLE;
                    done    <= 1'b1;
                    timeout <= 1'b1;
                    failed  <= failed_next | ~settled_next;
                end
            end else if (hold && state != IDLE) begin
                // idle or waking: drop the window and wait again
                state <= DWELL;
                words <= '0;
                ones  <= '0;
            end else if (valid) begin
                case (state)
                    DWELL: begin
                        if (words == 8'(DWELL_WORDS - 1)) begin
                            state <= COUNT;
                            words <= '0;
                        end else begin
                            words <= words + 8'd1;
                        end
                    end

                    COUNT: begin
                        for (int sampler = 0; sampler < 5; sampler++)
                            ones[sampler] <= ones[sampler] + 9'(word_ones[sampler]);
                        if (words == 8'(WINDOW_WORDS - 1)) begin
                            state <= STEP;
                            words <= '0;
                        end else begin
                            words <= words + 8'd1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
