`timescale 1ns / 1ps

module tb_logic;
    localparam int CAL_SETTLE = 64;
    localparam int DCC_SETTLE = 128;
    localparam int CAL_LIMIT = 6 * (CAL_SETTLE + 2) + 8;

    logic ibias = 1'b0;
    logic por_n;
    logic [3:0] reg_address = '0;
    logic [15:0] reg_write_data = '0;
    logic reg_write_enable = 1'b0;
    logic [15:0] reg_read_data;
    logic [79:0] word_in = '0;

    logic wclk, cal_out, dcc_out;
    logic [39:0] d;
    logic rst_n, dp_en, idle, mode_long;
    logic [2:0] pre_code;
    logic [5:0] main_code, dcc_code;
    logic [3:0] post_code;
    logic [4:0] term_code;

    intrel_logic #(.CAL_SETTLE(CAL_SETTLE), .DCC_SETTLE(DCC_SETTLE)) dut (.*);

    slice_model slice (.ibias, .term_code, .dcc_code, .wclk, .cal_out, .dcc_out);

    // reset test: every output bit that is ever x or z once por_n has been asserted
    logic [84:0] outputs, unknown_seen;
    int checks = 0;
    assign outputs = {reg_read_data, d, rst_n, dp_en, idle, mode_long, pre_code, main_code,
                      post_code, term_code, dcc_code};

    task automatic check_outputs();
        if ($isunknown(outputs))
            for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_seen[i] = 1'b1;
        checks++;
    endtask

    initial begin
        unknown_seen = '0;
        #1 check_outputs();
        forever begin
            @(negedge wclk or posedge por_n);
            check_outputs();
        end
    end

    // events for the measurements in Python
    time last_rise = 0;
    int off_edge_changes = 0;
    always @(posedge wclk) last_rise = $time;
    always @(d) if (dut.reset_n && $time != last_rise) off_edge_changes++;
    always @(idle) begin
        $display("event idle %0d %0d", idle, $time * 1000);
        if (dut.reset_n && $time != last_rise) off_edge_changes++;
    end
    always @(dp_en) $display("event dp_en %0d %0d", dp_en, $time * 1000);

    // d must hold while idle stays high
    int idle_data_changes = 0, trace = 0;
    logic traced = 1'b0;
    logic idle_before = 1'b1;
    logic [39:0] d_before = '0;
    always @(negedge wclk) begin
        if (dut.reset_n && idle && idle_before && d !== d_before)
            idle_data_changes++;
        idle_before = idle;
        d_before = d;
        if (traced) begin
            $display("event trace_idle %0d %0d", idle, $time * 1000);
            $display("event trace_d %0d %0d", d, $time * 1000);
        end
    end
    always @(dut.oob_busy) $display("event oob_busy %0d %0d", dut.oob_busy, $time * 1000);
    always @(dut.state) $display("event state %0d %0d", dut.state, $time * 1000);
    always @(term_code) $display("event term_code %0d %0d", term_code, $time * 1000);
    always @(dcc_code) $display("event dcc_code %0d %0d", dcc_code, $time * 1000);

    // register port, driven on the falling edge
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge wclk);
        reg_address = address;
        reg_write_data = data;
        reg_write_enable = 1'b1;
        @(negedge wclk);
        reg_write_enable = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge wclk);
        reg_address = address;
        #1 data = reg_read_data;
    endtask

    int failures = 0;
    task automatic expect_equal(input string name, input int got, input int want);
        if (got !== want) begin
            $display("check %s fail got %0d want %0d", name, got, want);
            failures++;
        end
    endtask

    // register access: read back, forcing and the long-mode main code
    task automatic register_test();
        logic [15:0] value;
        int failures_before;
        failures_before = failures;

        write_register(4'h3, 16'h0015);
        read_register(4'h3, value);
        expect_equal("term_default", value, 16'h0015);
        write_register(4'h2, 16'h001d);
        read_register(4'h2, value);
        expect_equal("short_main", value, 16'h001d);
        write_register(4'h5, 16'h2a0b);
        read_register(4'h5, value);
        expect_equal("forced_codes", value, 16'h2a0b);
        write_register(4'h6, {3'd0, 4'd13, 6'd37, 3'd5});
        read_register(4'h6, value);
        expect_equal("forced_taps", value, {3'd0, 4'd13, 6'd37, 3'd5});

        for (int pre = 0; pre < 8; pre++)
            for (int post = 0; post < 16; post++) begin
                write_register(4'h1, 16'(post << 4 | pre));
                read_register(4'h1, value);
                expect_equal($sformatf("long_taps_%0d_%0d", pre, post), value[7:0], post << 4 | pre);
                expect_equal($sformatf("long_main_%0d_%0d", pre, post), value[13:8], 50 - pre - post);
                repeat (2) @(negedge wclk);
                expect_equal($sformatf("main_code_%0d_%0d", pre, post), main_code, 50 - pre - post);
                expect_equal($sformatf("pre_code_%0d_%0d", pre, post), pre_code, pre);
                expect_equal($sformatf("post_code_%0d_%0d", pre, post), post_code, post);
            end

        // short mode
        write_register(4'h0, 16'h0000);
        repeat (2) @(negedge wclk);
        expect_equal("short_mode", mode_long, 0);
        expect_equal("short_pre", pre_code, 0);
        expect_equal("short_main_code", main_code, 29);
        expect_equal("short_post", post_code, 0);

        // every code forced
        write_register(4'h4, 16'h0007);
        repeat (2) @(negedge wclk);
        expect_equal("forced_term", term_code, 11);
        expect_equal("forced_dcc", dcc_code, 42);
        expect_equal("forced_pre", pre_code, 5);
        expect_equal("forced_main", main_code, 37);
        expect_equal("forced_post", post_code, 13);
        write_register(4'h4, 16'h0000);
        write_register(4'h0, 16'h0001);
        read_register(4'h0, value);
        expect_equal("control", value, 1);
        $display("check registers %s", failures == failures_before ? "pass" : "fail");
    endtask

    int mode_long_arg = 1, pre_arg = -1, post_arg = -1, pattern_arg = 0, capture = 0;
    int limit_ns = 40_000, oob = 0, force_timeout = 0, registers = 0, idle_cycle = 0, hands_off = 0,
        restart = 0, wake_power_down = 0, wake_stall = 0;
    logic [15:0] status, results, codes;
    time active_at;

    initial begin
        void'($value$plusargs("mode_long=%d", mode_long_arg));
        void'($value$plusargs("pre=%d", pre_arg));
        void'($value$plusargs("post=%d", post_arg));
        void'($value$plusargs("pattern=%d", pattern_arg));
        void'($value$plusargs("capture=%d", capture));
        void'($value$plusargs("limit_ns=%d", limit_ns));
        void'($value$plusargs("oob=%d", oob));
        void'($value$plusargs("force_timeout=%d", force_timeout));
        void'($value$plusargs("registers=%d", registers));
        void'($value$plusargs("idle_cycle=%d", idle_cycle));
        void'($value$plusargs("hands_off=%d", hands_off));
        void'($value$plusargs("restart=%d", restart));
        void'($value$plusargs("wake_power_down=%d", wake_power_down));
        void'($value$plusargs("wake_stall=%d", wake_stall));
        void'($value$plusargs("trace=%d", trace));

        // power-on: bias first, wclk follows, por_n released before the clock runs
        #0.5 por_n = 1'b0;
        #9.5 ibias = 1'b1;
        #10 por_n = 1'b1;
        wait (dut.reset_n === 1'b1);

        if (force_timeout)
            force dut.calibration.done = 1'b0;
        if (!hands_off) begin
            if (pre_arg >= 0 && post_arg >= 0)
                write_register(4'h1, 16'(post_arg << 4 | pre_arg));
            write_register(4'h0, 16'(pattern_arg << 4 | mode_long_arg));
        end

        fork
            wait (dut.state == 4'd7 && dut.settled);
            wait (dut.state == 4'd15);
            #(limit_ns * 1ns);
        join_any
        disable fork;
        active_at = $time;
        $display("result bringup_ps %0d", active_at * 1000);
        if (trace) begin
            @(posedge wclk);
            traced = 1'b1;
        end

        if (registers)
            register_test();

        // bring-up again from the register port
        if (restart) begin
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b0011));
            wait (dut.state != 4'd7);
            fork
                wait (dut.state == 4'd7 && dut.settled);
                #(limit_ns * 1ns);
            join_any
            disable fork;
        end

        if (capture > 0) begin
            @(posedge wclk);
            repeat (capture) begin
                @(negedge wclk);
                $display("word %010h", d);
            end
        end

        // idle with the data path off, then wake
        if (idle_cycle) begin
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b1101));
            #(200ns);
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b0001));
            #(200ns);
        end

        // idle with power_down, then an exit with power_down still set
        if (wake_power_down) begin
            if (wake_stall)
                force dut.idle_control.awake = '0;
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b1101));
            #(200ns);
            $display("event request 0 %0d", $time * 1000);
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b1001));
            #(1us);
        end

        // one burst sequence from idle: 1 is COMWAKE, 2 is COMRESET
        if (oob != 0) begin
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b0101));
            #(100ns);
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b0101 | 16'h40 | (oob == 2 ? 16'h80 : 16'h0)));
            fork
                begin
                    wait (dut.oob_busy === 1'b1);
                    wait (dut.oob_busy === 1'b0);
                end
                #(10us);
            join_any
            disable fork;
            #(100ns);
            write_register(4'h0, 16'(pattern_arg << 4 | 4'b0001));
            #(100ns);
        end

        read_register(4'h8, status);
        read_register(4'h9, results);
        read_register(4'ha, codes);
        $display("result state %0d", status[3:0]);
        $display("result active %0d", status[4]);
        $display("result fault %0d", status[5]);
        $display("result cal_failed %0d", status[6]);
        $display("result dcc_failed %0d", status[7]);
        $display("result timed_out %0d", status[8]);
        $display("result timeout_step %0d", status[12:9]);
        $display("result idle %0d", idle);
        $display("result dp_en %0d", dp_en);
        $display("result rst_n %0d", rst_n);
        $display("result term_code %0d", term_code);
        $display("result dcc_code %0d", dcc_code);
        $display("result pre_code %0d", pre_code);
        $display("result main_code %0d", main_code);
        $display("result post_code %0d", post_code);
        $display("result mode_long %0d", mode_long);
        $display("result read_term_code %0d", results[4:0]);
        $display("result read_dcc_code %0d", results[13:8]);
        $display("result read_codes %0d", codes);
        $display("result cal_limit_ps %0d", CAL_LIMIT * 8000);
        $display("result off_edge_changes %0d", off_edge_changes);
        $display("result idle_data_changes %0d", idle_data_changes);
        $display("result cal_delay_ps %0d", slice.cal_delay_ps);
        $display("result dcc_delay_ps %0d", slice.dcc_delay_ps);
        $display("result register_failures %0d", failures);
        $display("result reset_checks %0d", checks);
        $display("result reset_unknown_outputs %0d", $countones(unknown_seen));
        $finish;
    end
endmodule
