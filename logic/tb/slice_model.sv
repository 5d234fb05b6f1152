`timescale 1ns / 1ps

module slice_model (
    input  logic       ibias,
    input  logic [4:0] term_code,
    input  logic [5:0] dcc_code,
    output logic       wclk,
    output logic       cal_out,
    output logic       dcc_out
);
    // decisions from intrel/plant.py: 32 for cal_out by term_code, then 64 for dcc_out by dcc_code
    logic [3:0] decision [0:95];
    string table_path;
    int cal_delay_ps = 100_300;
    int dcc_delay_ps = 400_700;
    int clock_start_ps = 20_000;
    int half_period_ps = 2_000;

    initial begin
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("error: no +table given");
            $finish;
        end
        for (int i = 0; i < 96; i++)
            decision[i] = 4'bx;
        $readmemh(table_path, decision);
        for (int i = 0; i < 96; i++)
            if (decision[i] !== 4'd0 && decision[i] !== 4'd1) begin
                $display("error: table %s entry %0d is not 0 or 1", table_path, i);
                $finish;
            end
        void'($value$plusargs("cal_delay_ps=%d", cal_delay_ps));
        void'($value$plusargs("dcc_delay_ps=%d", dcc_delay_ps));
        void'($value$plusargs("clock_start_ps=%d", clock_start_ps));
    end

    // wclk runs only while the clock chain is biased
    initial begin
        wclk = 1'b0;
        forever begin
            wait (ibias === 1'b1);
            #(clock_start_ps * 1ps);
            while (ibias === 1'b1) begin
                #(half_period_ps * 1ps) wclk = 1'b1;
                #(half_period_ps * 1ps) wclk = 1'b0;
            end
        end
    end

    // comparators answer after their own delay, with no relation to wclk
    initial begin
        cal_out = 1'b0;
        dcc_out = 1'b0;
    end

    always @(term_code)
        if (!$isunknown(term_code))
            cal_out <= #(cal_delay_ps * 1ps) decision[term_code][0];

    always @(dcc_code)
        if (!$isunknown(dcc_code))
            dcc_out <= #(dcc_delay_ps * 1ps) decision[32 + dcc_code][0];
endmodule
