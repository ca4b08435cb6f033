// 2:1 word stage

module word_pair (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [39:0] q,
    input  logic [9:0]  qe,
    output logic [79:0] data,
    output logic [19:0] data_error,
    output logic        valid
);

    logic        second;
    logic [39:0] first_data;
    logic [9:0]  first_error;

    // Bit 0 of data is the earliest in time. data holds for two clock cycles and valid is high
    // in the first of them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second      <= 1'b0;
            first_data  <= '0;
            first_error <= '0;
            data        <= '0;
            data_error  <= '0;
            valid       <= 1'b0;
        end else begin
            second <= !second;
            valid  <= second;
            if (second) begin
                data       <= {q, first_data};
                data_error <= {qe, first_error};
            end else begin
                first_data  <= q;
                first_error <= qe;
            end
        end
    end

endmodule
