module word2to1 (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        tick,
    input  logic        hold,
    input  logic [79:0] word,
    output logic [39:0] d
);
    // d is launched straight from these flops, which keeps it inside 0.2 to 2.2 ns of wclk.
    // While held it stays at zero, so the off data pairs see no edges in idle.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            d <= '0;
        else if (hold)
            d <= '0;
        else
            d <= tick ? word[79:40] : word[39:0];
endmodule
