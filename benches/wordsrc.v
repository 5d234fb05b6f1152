`timescale 1ps/1ps
// logic-side word register for the lane bench: launches one 40-bit word a
// wclk cycle, 1 ns after the rising edge, from a word file made by the bench
module wordsrc #(parameter WORDS = 512) (
    input wclk,
    output reg [39:0] d,
    output reg rst_n,
    output reg idle,
    output reg dp_en
);
  reg [39:0] memory [0:WORDS-1];
  reg [31:0] control [0:1];
  integer count;
  time last_edge;

  initial begin
    $readmemh("words.hex", memory);
    $readmemh("control.hex", control);
    count = 0;
    last_edge = 0;
    d = 40'd0;
    rst_n = 1'b0;
    idle = 1'b1;
    dp_en = 1'b0;
    // data path powered up at once, at least 20 ns before idle falls
    #100 dp_en = 1'b1;
  end

  // the analog side can re-deliver an edge after a rejected time step, so
  // an edge within 1 ns of the last one is ignored
  always @(posedge wclk) begin
    if (count == 0 || $time - last_edge > 1000) begin
      last_edge = $time;
      d <= #1000 memory[count % WORDS];
      rst_n <= #1000 (count >= control[0]);
      idle <= #1000 (count < control[1]);
      count = count + 1;
    end
  end
endmodule
