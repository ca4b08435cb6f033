// PRBS7 generator, x^7 + x^6 + 1

module prbs7_gen #(
    parameter int WIDTH = 80
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             load,
    input  logic [6:0]       seed,
    input  logic             step,
    output logic [WIDTH-1:0] bits
);

    // State bit 0 holds the newest bit, so a new bit is state[6] ^ state[5].
    logic [6:0] state;

    // next WIDTH bits, bit 0 first
    always_comb begin
        logic [6:0] shift;
        shift = state;
        for (int i = 0; i < WIDTH; i++) begin
            bits[i] = shift[6] ^ shift[5];
            shift   = {shift[5:0], bits[i]};
        end
    end

    // load a seed, or move past the bits just given
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
        end else if (load) begin
            state <= seed;
        end else if (step) begin
            for (int j = 0; j < 7; j++)
                state[j] <= bits[WIDTH-1-j];
        end
    end

endmodule
