module line #(
    parameter int WAKE_WORDS = 6,
    parameter int BURST_WORDS = 27,
    parameter int LONG_GAP_WORDS = 80,
    parameter int SHORT_GAP_WORDS = 27,
    parameter int BURSTS = 6,
    parameter int WAKE_LIMIT_WORDS = 32
) (
    input  logic clk,
    input  logic reset_n,
    input  logic link_up,
    input  logic bias_enable,
    input  logic idle_request,
    input  logic power_down,
    input  logic oob_start,
    input  logic oob_long_gap,
    output logic idle,
    output logic dp_en,
    output logic oob_busy,
    output logic settled,
    output logic wake_timeout
);
    localparam logic [1:0] IDLE = 2'd0, ACTIVE = 2'd1, BURST = 2'd2, GAP = 2'd3;

    logic [1:0] state, next;
    logic [6:0] count;
    logic [2:0] bursts;
    logic [2:0] awake;
    logic [5:0] waiting;
    logic oob_pending, long_gap;
    logic ready, wake;

    // dp_en must lead every idle exit by WAKE_WORDS words
    assign ready = (awake == 3'(WAKE_WORDS)) && dp_en;

    // a burst or an exit asked for, whatever power_down says
    assign wake = oob_pending || !idle_request;

    always_comb begin
        next = state;
        case (state)
            IDLE:   if (link_up && ready && oob_pending) next = BURST;
                    else if (link_up && ready && !idle_request) next = ACTIVE;
            ACTIVE: if (idle_request || oob_pending) next = IDLE;
            BURST:  if (count == 0) next = GAP;
            GAP:    if (count == 0) next = (bursts == 3'(BURSTS - 1)) ? IDLE : BURST;
        endcase
        if (!link_up)
            next = IDLE;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            idle <= 1'b1;
            dp_en <= 1'b0;
            awake <= '0;
            count <= '0;
            bursts <= '0;
            oob_pending <= 1'b0;
            long_gap <= 1'b0;
            oob_busy <= 1'b0;
            waiting <= '0;
            wake_timeout <= 1'b0;
        end else begin
            state <= next;
            idle <= (next == IDLE) || (next == GAP);

            // data-path bias, dropped one word after idle rises so the tails are steered first.
            // It follows the request and not the state, because leaving idle waits for dp_en.
            if (link_up)
                dp_en <= !(power_down && !wake && state == IDLE && next == IDLE);
            else
                dp_en <= bias_enable;
            if (!dp_en)
                awake <= '0;
            else if (awake != 3'(WAKE_WORDS))
                awake <= awake + 1'b1;

            // wake limit, held until the sequencer leaves run
            if (!link_up || state != IDLE || !wake)
                waiting <= '0;
            else if (waiting != 6'(WAKE_LIMIT_WORDS))
                waiting <= waiting + 1'b1;
            wake_timeout <= link_up && (waiting == 6'(WAKE_LIMIT_WORDS));

            // burst sequence
            if (oob_start && link_up) begin
                oob_pending <= 1'b1;
                long_gap <= oob_long_gap;
            end
            if (!link_up)
                oob_pending <= 1'b0;
            if (state == IDLE && next == BURST) begin
                oob_pending <= 1'b0;
                bursts <= '0;
            end
            if (next == BURST && state != BURST)
                count <= 7'(BURST_WORDS - 1);
            else if (next == GAP && state != GAP)
                count <= long_gap ? 7'(LONG_GAP_WORDS - 1) : 7'(SHORT_GAP_WORDS - 1);
            else if (count != 0)
                count <= count - 1'b1;
            if (state == GAP && next != GAP)
                bursts <= bursts + 1'b1;
            oob_busy <= (oob_start && link_up) || (link_up && oob_pending) || (next == BURST) || (next == GAP);
        end

    assign settled = (state == ACTIVE) || (link_up && idle_request && state == IDLE && !oob_busy);
endmodule
