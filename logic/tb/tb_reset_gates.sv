`timescale 1ns / 1ps

module tb_reset_gates;
    logic ibias = 1'b0;
    logic por_n;
    logic [3:0] reg_address = 4'h8;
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

    intrel_logic dut (.*);

    slice_model slice (.ibias, .term_code, .dcc_code, .wclk, .cal_out, .dcc_out);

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

    // d must hold while idle stays high
    int idle_data_changes = 0;
    logic idle_before = 1'b1;
    logic [39:0] d_before = '0;
    always @(negedge wclk) begin
        if (por_n && idle && idle_before && d !== d_before)
            idle_data_changes++;
        idle_before = idle;
        d_before = d;
    end

    int limit_ns = 20_000;

    // the status register is read continuously, so no hierarchical name is needed
    initial begin
        void'($value$plusargs("limit_ns=%d", limit_ns));
        #0.5 por_n = 1'b0;
        #9.5 ibias = 1'b1;
        #10 por_n = 1'b1;
        fork
            wait (reg_read_data[3:0] === 4'd7 && reg_read_data[4] === 1'b1);
            wait (reg_read_data[3:0] === 4'd15);
            #(limit_ns * 1ns);
        join_any
        disable fork;
        @(negedge wclk);
        $display("result state %0d", reg_read_data[3:0]);
        $display("result timed_out %0d", reg_read_data[8]);
        $display("result term_code %0d", term_code);
        $display("result dcc_code %0d", dcc_code);
        $display("result idle_data_changes %0d", idle_data_changes);
        $display("result cal_delay_ps %0d", slice.cal_delay_ps);
        $display("result dcc_delay_ps %0d", slice.dcc_delay_ps);
        $display("result reset_checks %0d", checks);
        $display("result reset_unknown_outputs %0d", $countones(unknown_seen));
        $finish;
    end
endmodule
