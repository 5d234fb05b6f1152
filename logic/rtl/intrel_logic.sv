module intrel_logic #(
    parameter int CAL_SETTLE = 64,
    parameter int DCC_SETTLE = 128
) (
    input  logic        wclk,
    input  logic        por_n,

    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write_enable,
    output logic [15:0] reg_read_data,
    input  logic [79:0] word_in,

    output logic [39:0] d,
    output logic        rst_n,
    output logic        dp_en,
    output logic        idle,
    output logic        mode_long,
    output logic [2:0]  pre_code,
    output logic [5:0]  main_code,
    output logic [3:0]  post_code,
    output logic [4:0]  term_code,
    output logic [5:0]  dcc_code,
    input  logic        cal_out,
    input  logic        dcc_out
);
    localparam logic [5:0] DCC_MID = 6'd32;

    logic reset_first, reset_n;
    logic tick;

    logic reg_mode_long, restart, idle_request, power_down, oob_start, oob_long_gap;
    logic [1:0] pattern;
    logic [2:0] long_pre, forced_pre;
    logic [3:0] long_post, forced_post;
    logic [5:0] long_main, short_main, forced_main, forced_dcc;
    logic [4:0] term_default, forced_term;
    logic force_term, force_dcc, force_taps;

    logic cal_compare, dcc_compare;
    logic cal_start, cal_abort, cal_busy, cal_done, cal_fail;
    logic dcc_start, dcc_abort, dcc_busy, dcc_done, dcc_fail;
    logic [4:0] cal_code;
    logic [5:0] dcc_trial;

    logic [3:0] state, timeout_step;
    logic bias_enable, release_n, load, link_up, term_valid, dcc_valid;
    logic cal_failed, dcc_failed, timed_out;
    logic line_idle, line_dp_en, oob_busy, settled, wake_timeout, loaded;

    logic [79:0] word;

    // reset, asserted at once and released on wclk
    always_ff @(posedge wclk or negedge por_n)
        if (!por_n)
            {reset_n, reset_first} <= 2'b00;
        else
            {reset_n, reset_first} <= {reset_first, 1'b1};

    // 125 MHz step, every second wclk edge
    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n)
            tick <= 1'b0;
        else
            tick <= !tick;

    regs registers (
        .clk(wclk), .reset_n, .tick,
        .address(reg_address), .write_data(reg_write_data), .write_enable(reg_write_enable),
        .read_data(reg_read_data),
        .mode_long(reg_mode_long), .restart, .idle_request, .power_down, .pattern,
        .oob_start, .oob_long_gap, .long_pre, .long_post, .long_main, .short_main,
        .term_default, .force_term, .force_dcc, .force_taps, .forced_term, .forced_dcc,
        .forced_pre, .forced_main, .forced_post,
        .status({dp_en, idle, oob_busy, timeout_step, timed_out, dcc_failed, cal_failed,
                 state == 4'd15, settled && link_up, state}),
        .results({2'd0, dcc_code, 3'd0, term_code}),
        .codes({2'd0, mode_long, post_code, main_code, pre_code})
    );

    // comparators
    sync2 cal_sync (.clk(wclk), .reset_n, .in(cal_out), .out(cal_compare));
    sync2 dcc_sync (.clk(wclk), .reset_n, .in(dcc_out), .out(dcc_compare));

    // termination resistance falls as the code rises, and cal_out high asks for a higher code
    sar #(.WIDTH(5), .SETTLE(CAL_SETTLE), .KEEP(1'b1)) calibration (
        .clk(wclk), .reset_n, .tick, .start(cal_start), .abort(cal_abort), .compare(cal_compare),
        .code(cal_code), .busy(cal_busy), .done(cal_done), .range_fail(cal_fail)
    );

    // dcc_out high means the duty is above target, and a higher code raises the duty
    sar #(.WIDTH(6), .SETTLE(DCC_SETTLE), .KEEP(1'b0)) duty_cycle (
        .clk(wclk), .reset_n, .tick, .start(dcc_start), .abort(dcc_abort), .compare(dcc_compare),
        .code(dcc_trial), .busy(dcc_busy), .done(dcc_done), .range_fail(dcc_fail)
    );

    // a loop left by a time-out or a restart stops where it is
    assign cal_abort = (state != 4'd2);
    assign dcc_abort = (state != 4'd4);

    sequencer #(
        .CAL_LIMIT(6 * (CAL_SETTLE + 2) + 8),
        .DCC_LIMIT(7 * (DCC_SETTLE + 2) + 8)
    ) bring_up (
        .clk(wclk), .reset_n, .tick, .restart,
        .cal_start, .cal_done, .cal_fail, .dcc_start, .dcc_done, .dcc_fail,
        .line_settled(settled), .wake_timeout,
        .state, .bias_enable, .release_n, .load, .link_up, .term_valid, .dcc_valid,
        .cal_failed, .dcc_failed, .timed_out, .timeout_step
    );

    line idle_control (
        .clk(wclk), .reset_n, .link_up, .bias_enable, .idle_request, .power_down,
        .oob_start, .oob_long_gap, .idle(line_idle), .dp_en(line_dp_en), .oob_busy, .settled,
        .wake_timeout
    );

    prbs generator (.clk(wclk), .reset_n, .tick, .pattern, .word_in, .word);

    // d is launched on the same edge as idle, so it holds the zero word for exactly the idle words
    word2to1 serializer (.clk(wclk), .reset_n, .tick, .hold(line_idle), .word, .d);

    // codes to the slice
    always_ff @(posedge wclk or negedge reset_n)
        if (!reset_n) begin
            loaded <= 1'b0;
            rst_n <= 1'b0;
            dp_en <= 1'b0;
            idle <= 1'b1;
            mode_long <= 1'b1;
            pre_code <= 3'd2;
            main_code <= 6'd40;
            post_code <= 4'd8;
            term_code <= 5'd16;
            dcc_code <= DCC_MID;
        end else begin
            rst_n <= release_n;
            dp_en <= line_dp_en;
            idle <= line_idle;

            if (load)
                loaded <= 1'b1;
            if (force_taps) begin
                pre_code <= forced_pre;
                main_code <= forced_main;
                post_code <= forced_post;
            end else if (load || loaded) begin
                mode_long <= reg_mode_long;
                pre_code <= reg_mode_long ? long_pre : 3'd0;
                main_code <= reg_mode_long ? long_main : short_main;
                post_code <= reg_mode_long ? long_post : 4'd0;
            end

            if (force_term)
                term_code <= forced_term;
            else if (cal_busy || term_valid)
                term_code <= cal_code;
            else
                term_code <= term_default;

            if (force_dcc)
                dcc_code <= forced_dcc;
            else if (dcc_busy || dcc_valid)
                dcc_code <= dcc_trial;
            else
                dcc_code <= DCC_MID;
        end
endmodule
