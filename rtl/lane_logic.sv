// Lane training logic

module lane_logic #(
    parameter logic [5:0] G0_RESET  = 6'd32,
    parameter logic [5:0] B1_RESET  = 6'd32,
    parameter logic [3:0] DLY_RESET = 4'd8
) (
    input  logic        wclk,
    input  logic        rst_n,

    // deserialiser words
    input  logic [39:0] q,
    input  logic [9:0]  qe,

    // register bus
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    output logic [15:0] reg_read_data,

    // received data, 80 bits a word
    output logic [79:0] data,
    output logic        data_valid,
    output logic        rate,
    output logic        lock,

    // lane controls
    output logic en,
    output logic cal,
    output logic g0_0, g0_1, g0_2, g0_3, g0_4, g0_5,
    output logic b1_0, b1_1, b1_2, b1_3, b1_4, b1_5,
    output logic dly_0, dly_1, dly_2, dly_3,
    output logic t0_s, t0_0, t0_1, t0_2, t0_3, t0_4, t0_5,
    output logic t1_s, t1_0, t1_1, t1_2, t1_3, t1_4, t1_5,
    output logic t2_s, t2_0, t2_1, t2_2, t2_3, t2_4, t2_5,
    output logic t3_s, t3_0, t3_1, t3_2, t3_3, t3_4, t3_5,
    output logic t4_s, t4_0, t4_1, t4_2, t4_3, t4_4, t4_5,
    output logic th_s, th_0, th_1, th_2, th_3, th_4
);

    logic              rst_sync_n;
    logic [19:0]       data_error;
    logic              lane_en;
    logic [5:0]        g0;
    logic [5:0]        b1;
    logic [3:0]        dly;
    logic [4:0][6:0]   trim;
    logic signed [5:0] thr;
    logic [15:0]       settle;
    logic [15:0]       train_limit;
    logic [7:0]        cal_limit;
    logic              clear_errors;
    logic [2:0]        state;
    logic              cal_mode;
    logic              hold;
    logic              cal_start;
    logic              lms_start;
    logic              abort;
    logic              retrain_load;
    logic              check;
    logic              cal_fail;
    logic              cal_timed_out;
    logic [4:0]        failed;
    logic              train_timeout;
    logic              cal_done;
    logic              cal_timeout;
    logic [4:0]        cal_failed;
    logic              trim_write;
    logic [4:0][6:0]   trim_update;
    logic              lms_done;
    logic              lms_timeout;
    logic              b1_write;
    logic [5:0]        b1_update;
    logic              thr_write;
    logic signed [5:0] thr_update;
    logic              checker_locked;
    logic [15:0]       errors;

    reset_sync reset (
        .clk       (wclk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    word_pair pair (
        .clk       (wclk),
        .rst_n     (rst_sync_n),
        .q         (q),
        .qe        (qe),
        .data      (data),
        .data_error(data_error),
        .valid     (data_valid)
    );

    lane_regs #(
        .G0_RESET (G0_RESET),
        .B1_RESET (B1_RESET),
        .DLY_RESET(DLY_RESET)
    ) registers (
        .clk          (wclk),
        .rst_n        (rst_sync_n),
        .address      (reg_address),
        .write_data   (reg_write_data),
        .write        (reg_write),
        .read_data    (reg_read_data),
        .trim_write   (trim_write),
        .trim_update  (trim_update),
        .b1_write     (b1_write),
        .b1_update    (b1_update),
        .thr_write    (thr_write),
        .thr_update   (thr_update),
        .retrain_load (retrain_load),
        .locked       (lock),
        .cal_fail     (cal_fail),
        .cal_timeout  (cal_timed_out),
        .train_timeout(train_timeout),
        .failed       (failed),
        .state        (state),
        .errors       (errors),
        .en           (lane_en),
        .rate         (rate),
        .g0           (g0),
        .b1           (b1),
        .dly          (dly),
        .trim         (trim),
        .thr          (thr),
        .settle       (settle),
        .train_limit  (train_limit),
        .cal_limit    (cal_limit),
        .clear_errors (clear_errors)
    );

    sequencer control (
        .clk          (wclk),
        .rst_n        (rst_sync_n),
        .en           (lane_en),
        .rate         (rate),
        .settle       (settle),
        .cal_done     (cal_done),
        .cal_timeout  (cal_timeout),
        .cal_failed   (cal_failed),
        .lms_done     (lms_done),
        .lms_timeout  (lms_timeout),
        .state        (state),
        .cal          (cal_mode),
        .hold         (hold),
        .cal_start    (cal_start),
        .lms_start    (lms_start),
        .abort        (abort),
        .retrain_load (retrain_load),
        .check        (check),
        .cal_fail     (cal_fail),
        .cal_timed_out(cal_timed_out),
        .failed       (failed),
        .train_timeout(train_timeout)
    );

    offset_cal calibration (
        .clk       (wclk),
        .rst_n     (rst_sync_n),
        .start     (cal_start),
        .abort     (abort),
        .hold      (hold),
        .valid     (data_valid),
        .data      (data),
        .data_error(data_error),
        .trim_in   (trim),
        .limit     (cal_limit),
        .done      (cal_done),
        .timeout   (cal_timeout),
        .failed    (cal_failed),
        .trim_write(trim_write),
        .trim_out  (trim_update)
    );

    tap_lms training (
        .clk       (wclk),
        .rst_n     (rst_sync_n),
        .start     (lms_start),
        .abort     (abort),
        .hold      (hold),
        .valid     (data_valid),
        .data      (data),
        .data_error(data_error),
        .b1_in     (b1),
        .thr_in    (thr),
        .limit     (train_limit),
        .done      (lms_done),
        .timeout   (lms_timeout),
        .b1_write  (b1_write),
        .b1_out    (b1_update),
        .thr_write (thr_write),
        .thr_out   (thr_update)
    );

    prbs7_checker prbs_check (
        .clk    (wclk),
        .rst_n  (rst_sync_n),
        .enable (check),
        .valid  (data_valid),
        .data   (data),
        .clear  (clear_errors),
        .locked (checker_locked),
        .errors (errors)
    );

    // Every lane control comes from a register, so the DACs never see a decode glitch. A signed
    // code drives its sign bit for positive codes and its magnitude on the other bits. The error
    // sampler is calibrated at threshold code 0.
    logic [4:0][5:0] trim_magnitude;
    logic [4:0]      trim_sign;
    logic [4:0]      thr_magnitude;
    logic            thr_sign;

    always_comb begin
        for (int sampler = 0; sampler < 5; sampler++) begin
            logic [6:0] code;
            code = trim[sampler];
            trim_sign[sampler]      = !code[6] && code != 0;
            trim_magnitude[sampler] = code[6] ? 6'(-code) : code[5:0];
        end
        thr_sign      = !cal_mode && thr > 0;
        thr_magnitude = cal_mode ? 5'd0 : (thr < 0 ? 5'(-thr) : 5'(thr));
    end

    always_ff @(posedge wclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            en   <= 1'b1;
            cal  <= 1'b0;
            lock <= 1'b0;
            {g0_5, g0_4, g0_3, g0_2, g0_1, g0_0} <= G0_RESET;
            {b1_5, b1_4, b1_3, b1_2, b1_1, b1_0} <= B1_RESET;
            {dly_3, dly_2, dly_1, dly_0} <= DLY_RESET;
            {t0_s, t0_5, t0_4, t0_3, t0_2, t0_1, t0_0} <= '0;
            {t1_s, t1_5, t1_4, t1_3, t1_2, t1_1, t1_0} <= '0;
            {t2_s, t2_5, t2_4, t2_3, t2_2, t2_1, t2_0} <= '0;
            {t3_s, t3_5, t3_4, t3_3, t3_2, t3_1, t3_0} <= '0;
            {t4_s, t4_5, t4_4, t4_3, t4_2, t4_1, t4_0} <= '0;
            {th_s, th_4, th_3, th_2, th_1, th_0} <= '0;
        end else begin
            en   <= lane_en;
            cal  <= cal_mode;
            lock <= checker_locked && check;
            {g0_5, g0_4, g0_3, g0_2, g0_1, g0_0} <= g0;
            {b1_5, b1_4, b1_3, b1_2, b1_1, b1_0} <= b1;
            {dly_3, dly_2, dly_1, dly_0} <= dly;
            {t0_s, t0_5, t0_4, t0_3, t0_2, t0_1, t0_0} <= {trim_sign[0], trim_magnitude[0]};
            {t1_s, t1_5, t1_4, t1_3, t1_2, t1_1, t1_0} <= {trim_sign[1], trim_magnitude[1]};
            {t2_s, t2_5, t2_4, t2_3, t2_2, t2_1, t2_0} <= {trim_sign[2], trim_magnitude[2]};
            {t3_s, t3_5, t3_4, t3_3, t3_2, t3_1, t3_0} <= {trim_sign[3], trim_magnitude[3]};
            {t4_s, t4_5, t4_4, t4_3, t4_2, t4_1, t4_0} <= {trim_sign[4], trim_magnitude[4]};
            {th_s, th_4, th_3, th_2, th_1, th_0} <= {thr_sign, thr_magnitude};
        end
    end

endmodule
