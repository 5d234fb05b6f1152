module sequencer #(
    parameter int BIAS_WAIT = 32,
    parameter int RELEASE_WAIT = 16,
    parameter int CAL_LIMIT = 400,
    parameter int DCC_LIMIT = 1000,
    parameter int WAKE_LIMIT = 16
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       tick,
    input  logic       restart,

    output logic       cal_start,
    input  logic       cal_done,
    input  logic       cal_fail,
    output logic       dcc_start,
    input  logic       dcc_done,
    input  logic       dcc_fail,
    input  logic       line_settled,
    input  logic       wake_timeout,

    output logic [3:0] state,
    output logic       bias_enable,
    output logic       release_n,
    output logic       load,
    output logic       link_up,
    output logic       term_valid,
    output logic       dcc_valid,
    output logic       cal_failed,
    output logic       dcc_failed,
    output logic       timed_out,
    output logic [3:0] timeout_step
);
    localparam logic [3:0] RESET = 4'd0, BIAS = 4'd1, CAL = 4'd2, RELEASE = 4'd3,
                           DCC = 4'd4, LOAD = 4'd5, WAKE = 4'd6, RUN = 4'd7, FAULT = 4'd15;

    logic [11:0] timer;
    logic [3:0] next;
    logic limit_reached;
    logic timeout_now;

    // step limits
    always_comb
        case (state)
            BIAS:    limit_reached = (timer == 12'(BIAS_WAIT));
            CAL:     limit_reached = (timer == 12'(CAL_LIMIT));
            RELEASE: limit_reached = (timer == 12'(RELEASE_WAIT));
            DCC:     limit_reached = (timer == 12'(DCC_LIMIT));
            WAKE:    limit_reached = (timer == 12'(WAKE_LIMIT));
            default: limit_reached = 1'b0;
        endcase

    // next step
    always_comb begin
        timeout_now = 1'b0;
        next = state;
        case (state)
            RESET:   next = BIAS;
            BIAS:    if (limit_reached) next = CAL;
            CAL:     if (timer != 0 && cal_done) next = cal_fail ? FAULT : RELEASE;
                     else if (limit_reached) {next, timeout_now} = {FAULT, 1'b1};
            RELEASE: if (limit_reached) next = DCC;
            DCC:     if (timer != 0 && dcc_done) next = dcc_fail ? FAULT : LOAD;
                     else if (limit_reached) {next, timeout_now} = {FAULT, 1'b1};
            LOAD:    next = WAKE;
            WAKE:    if (line_settled) next = RUN;
                     else if (limit_reached || wake_timeout) {next, timeout_now} = {FAULT, 1'b1};
            RUN:     if (wake_timeout) {next, timeout_now} = {FAULT, 1'b1};
            default: next = FAULT;
        endcase
        if (restart) begin
            next = RESET;
            timeout_now = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= RESET;
            timer <= '0;
            term_valid <= 1'b0;
            dcc_valid <= 1'b0;
            cal_failed <= 1'b0;
            dcc_failed <= 1'b0;
            timed_out <= 1'b0;
            timeout_step <= '0;
        end else if (tick) begin
            state <= next;
            timer <= (next == state) ? timer + 1'b1 : '0;

            if (state == RESET) begin
                term_valid <= 1'b0;
                dcc_valid <= 1'b0;
                cal_failed <= 1'b0;
                dcc_failed <= 1'b0;
                timed_out <= 1'b0;
                timeout_step <= '0;
            end
            if (state == CAL && timer != 0 && cal_done) begin
                term_valid <= !cal_fail;
                cal_failed <= cal_fail;
            end
            if (state == DCC && timer != 0 && dcc_done) begin
                dcc_valid <= !dcc_fail;
                dcc_failed <= dcc_fail;
            end
            if (timeout_now) begin
                timed_out <= 1'b1;
                timeout_step <= state;
            end
        end

    // controls to the slice and the other blocks
    assign cal_start = (state == CAL) && (timer == 0);
    assign dcc_start = (state == DCC) && (timer == 0);
    assign load = (state == LOAD);
    assign bias_enable = (state != RESET) && (state != FAULT);
    assign release_n = (state == DCC) || (state == LOAD) || (state == WAKE) || (state == RUN) ||
                       (state == RELEASE);
    assign link_up = (state == WAKE) || (state == RUN);
endmodule
