// Reset test of the lane logic
`timescale 1ns / 1ps

module reset_tb;

    localparam int CYCLES = 6000;

    logic        wclk = 1'b0;
    logic        rst_n;
    logic [39:0] q;
    logic [9:0]  qe;
    logic [3:0]  reg_address;
    logic [15:0] reg_write_data;
    logic        reg_write;
    wire  [15:0] reg_read_data;
    wire  [79:0] data;
    wire         data_valid, rate, lock;
    wire en, cal, g0_0, g0_1, g0_2, g0_3, g0_4, g0_5;
    wire b1_0, b1_1, b1_2, b1_3, b1_4, b1_5, dly_0, dly_1;
    wire dly_2, dly_3, t0_s, t0_0, t0_1, t0_2, t0_3, t0_4;
    wire t0_5, t1_s, t1_0, t1_1, t1_2, t1_3, t1_4, t1_5;
    wire t2_s, t2_0, t2_1, t2_2, t2_3, t2_4, t2_5, t3_s;
    wire t3_0, t3_1, t3_2, t3_3, t3_4, t3_5, t4_s, t4_0;
    wire t4_1, t4_2, t4_3, t4_4, t4_5, th_s, th_0, th_1;
    wire th_2, th_3, th_4;

    lane_logic dut (
        .wclk(wclk),
        .rst_n(rst_n),
        .q(q),
        .qe(qe),
        .reg_address(reg_address),
        .reg_write_data(reg_write_data),
        .reg_write(reg_write),
        .reg_read_data(reg_read_data),
        .data(data),
        .data_valid(data_valid),
        .rate(rate),
        .lock(lock),
        .en(en),
        .cal(cal),
        .g0_0(g0_0),
        .g0_1(g0_1),
        .g0_2(g0_2),
        .g0_3(g0_3),
        .g0_4(g0_4),
        .g0_5(g0_5),
        .b1_0(b1_0),
        .b1_1(b1_1),
        .b1_2(b1_2),
        .b1_3(b1_3),
        .b1_4(b1_4),
        .b1_5(b1_5),
        .dly_0(dly_0),
        .dly_1(dly_1),
        .dly_2(dly_2),
        .dly_3(dly_3),
        .t0_s(t0_s),
        .t0_0(t0_0),
        .t0_1(t0_1),
        .t0_2(t0_2),
        .t0_3(t0_3),
        .t0_4(t0_4),
        .t0_5(t0_5),
        .t1_s(t1_s),
        .t1_0(t1_0),
        .t1_1(t1_1),
        .t1_2(t1_2),
        .t1_3(t1_3),
        .t1_4(t1_4),
        .t1_5(t1_5),
        .t2_s(t2_s),
        .t2_0(t2_0),
        .t2_1(t2_1),
        .t2_2(t2_2),
        .t2_3(t2_3),
        .t2_4(t2_4),
        .t2_5(t2_5),
        .t3_s(t3_s),
        .t3_0(t3_0),
        .t3_1(t3_1),
        .t3_2(t3_2),
        .t3_3(t3_3),
        .t3_4(t3_4),
        .t3_5(t3_5),
        .t4_s(t4_s),
        .t4_0(t4_0),
        .t4_1(t4_1),
        .t4_2(t4_2),
        .t4_3(t4_3),
        .t4_4(t4_4),
        .t4_5(t4_5),
        .th_s(th_s),
        .th_0(th_0),
        .th_1(th_1),
        .th_2(th_2),
        .th_3(th_3),
        .th_4(th_4)
    );

    wire [157:0] outputs = {
        reg_read_data, data, data_valid, rate, lock,
        en, cal, g0_0, g0_1, g0_2, g0_3, g0_4, g0_5,
        b1_0, b1_1, b1_2, b1_3, b1_4, b1_5, dly_0, dly_1,
        dly_2, dly_3, t0_s, t0_0, t0_1, t0_2, t0_3, t0_4,
        t0_5, t1_s, t1_0, t1_1, t1_2, t1_3, t1_4, t1_5,
        t2_s, t2_0, t2_1, t2_2, t2_3, t2_4, t2_5, t3_s,
        t3_0, t3_1, t3_2, t3_3, t3_4, t3_5, t4_s, t4_0,
        t4_1, t4_2, t4_3, t4_4, t4_5, th_s, th_0, th_1,
        th_2, th_3, th_4
    };

    logic [$bits(outputs)-1:0] unknown = '0;
    int samples = 0;

    // note every output bit that is ever unknown or floating
    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        samples++;
    endtask

    always #2 wclk = !wclk;

    initial begin
        // reset with every input unknown
        rst_n = 1'b0;
        q = 'x;
        qe = 'x;
        reg_address = 'x;
        reg_write_data = 'x;
        reg_write = 1'bx;
        #1 sample();
        repeat (4) @(negedge wclk) sample();

        // release between edges with known inputs, then a short settle count so that
        // calibration and training run
        rst_n = 1'b1;
        reg_write = 1'b0;
        reg_address = 4'h0;
        reg_write_data = '0;
        q = {$urandom, $urandom};
        qe = $urandom;
        repeat (4) @(negedge wclk) sample();
        reg_address = 4'ha;
        reg_write_data = 16'd64;
        reg_write = 1'b1;
        @(negedge wclk) sample();
        reg_write = 1'b0;
        reg_address = 4'hd;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge wclk);
            sample();
            q = {$urandom, $urandom};
            qe = $urandom;
            reg_address = 4'(cycle);
        end

        // assert reset again between edges, with the inputs unknown
        #1 rst_n = 1'b0;
        q = 'x;
        qe = 'x;
        #0.5 sample();
        repeat (4) @(negedge wclk) sample();

        $display("reset test: %0d output bits, %0d samples", $bits(outputs), samples);
        for (int i = 0; i < $bits(outputs); i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
