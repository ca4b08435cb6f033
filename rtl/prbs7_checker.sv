// PRBS7 checker

module prbs7_checker #(
    parameter int LOCK_WORDS = 4,
    parameter int LOSS_BITS  = 8,
    parameter int LOSS_WORDS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        valid,
    input  logic [79:0] data,
    input  logic        clear,
    output logic        locked,
    output logic [15:0] errors
);

    logic [79:0] expected;
    logic [6:0]  seed;
    logic [79:0] difference;
    logic        difference_valid;
    logic [3:0][4:0] part_count;
    logic [3:0][4:0] partial;
    logic        partial_valid;
    logic [6:0]  word_errors;
    logic [2:0]  clean_words;
    logic [2:0]  bad_words;

    // Hunt re-seeds the generator from the last seven bits of each word, so the next word is
    // predicted from this one. Once locked the generator runs on by itself.
    always_comb
        for (int j = 0; j < 7; j++)
            seed[j] = data[79-j];

    prbs7_gen #(.WIDTH(80)) generator (
        .clk  (clk),
        .rst_n(rst_n),
        .load (enable && valid && !locked),
        .seed (seed),
        .step (enable && valid && locked),
        .bits (expected)
    );

    // compare each word with its prediction
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference       <= '0;
            difference_valid <= 1'b0;
        end else begin
            difference_valid <= enable && valid;
            if (enable && valid)
                difference <= data ^ expected;
        end
    end

    // count the differences in four parts, then add the parts
    always_comb begin
        for (int part = 0; part < 4; part++) begin
            part_count[part] = '0;
            for (int i = 0; i < 20; i++)
                part_count[part] = part_count[part] + 5'(difference[20*part+i]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            partial       <= '0;
            partial_valid <= 1'b0;
        end else begin
            partial_valid <= difference_valid && enable;
            partial       <= part_count;
        end
    end

    assign word_errors = 7'(partial[0]) + 7'(partial[1]) + 7'(partial[2]) + 7'(partial[3]);

    // lock after clean words, lose it after words with many errors
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked      <= 1'b0;
            clean_words <= '0;
            bad_words   <= '0;
            errors      <= '0;
        end else begin
            if (!enable) begin
                locked      <= 1'b0;
                clean_words <= '0;
                bad_words   <= '0;
            end else if (partial_valid) begin
                if (!locked) begin
                    if (word_errors != 0)
                        clean_words <= '0;
                    else if (clean_words == 3'(LOCK_WORDS - 1))
                        locked <= 1'b1;
                    else
                        clean_words <= clean_words + 3'd1;
                end else if (word_errors > 7'(LOSS_BITS)) begin
                    if (bad_words == 3'(LOSS_WORDS - 1)) begin
                        locked      <= 1'b0;
                        clean_words <= '0;
                        bad_words   <= '0;
                    end else begin
                        bad_words <= bad_words + 3'd1;
                    end
                end else begin
                    bad_words <= '0;
                end
            end

            // saturating error count, cleared by a register write
            if (clear)
                errors <= '0;
            else if (enable && partial_valid && locked)
                errors <= (17'(errors) + 17'(word_errors) > 17'hffff) ? 16'hffff : errors + 16'(word_errors);
        end
    end

endmodule
