module prbs (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        tick,
    input  logic [1:0]  pattern,
    input  logic [79:0] word_in,
    output logic [79:0] word
);
    localparam logic [1:0] PRBS7 = 2'd0, PRBS31 = 2'd1, CLOCK = 2'd2, EXTERNAL = 2'd3;
    localparam logic [6:0] SEED7 = 7'h7f;
    localparam logic [30:0] SEED31 = 31'h7fffffff;

    // x[n] is the n-th bit sent from the present state, x[n] = x[n-7] ^ x[n-6] and x[n-31] ^ x[n-28]
    logic [86:0] x7;
    logic [110:0] x31;
    logic [6:0] state7, next7;
    logic [30:0] state31, next31;

    for (genvar n = 0; n < 7; n++) begin : seed7
        assign x7[n] = state7[6 - n];
        assign next7[6 - n] = x7[80 + n];
    end

    for (genvar n = 0; n < 31; n++) begin : seed31
        assign x31[n] = state31[30 - n];
        assign next31[30 - n] = x31[80 + n];
    end

    // the recurrences are evaluated in runs as long as the shorter tap, which simulates far faster than bit by bit
    for (genvar n = 7; n < 87; n += 6) begin : run7
        localparam int W = (n + 6 <= 87) ? 6 : 87 - n;
        assign x7[n +: W] = x7[n - 7 +: W] ^ x7[n - 6 +: W];
    end

    for (genvar n = 31; n < 111; n += 28) begin : run31
        localparam int W = (n + 28 <= 111) ? 28 : 111 - n;
        assign x31[n +: W] = x31[n - 31 +: W] ^ x31[n - 28 +: W];
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state7 <= SEED7;
            state31 <= SEED31;
            word <= '0;
        end else if (tick) begin
            state7 <= next7;
            state31 <= next31;
            case (pattern)
                PRBS7:    word <= x7[79:0];
                PRBS31:   word <= x31[79:0];
                CLOCK:    word <= {40{2'b01}};
                EXTERNAL: word <= word_in;
            endcase
        end
endmodule
