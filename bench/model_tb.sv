// ----------------------------------------------------------------------------
// model_tb.sv  frequency of the Luatic model at one trim code
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;

  logic [5:0] trim;
  logic       clk;
  logic       sout;
  int         code;
  int         edges;
  real        first;
  real        last;

  // same window as the transistor runs: rising edges from 200 us to 300 us
  localparam real MEASURE_FROM = 200e3;
  localparam real MEASURE_TO   = 300e3;

  luatic dut (
    .TRIM  (trim),
    .TEST  (1'b0),
    .GATE  (1'b0),
    .RST_N (1'b1),
    .CLK   (clk),
    .SOUT  (sout)
  );

  initial begin
    if (!$value$plusargs("code=%d", code))
      code = 25;
    trim  = code[5:0];
    edges = 0;
  end

  always @(posedge clk)
    if ($realtime >= MEASURE_FROM && $realtime <= MEASURE_TO) begin
      if (edges == 0)
        first = $realtime;
      last  = $realtime;
      edges = edges + 1;
    end

  initial begin
    #(MEASURE_TO);
    if (edges < 3)
      $display("error: %0d clock edges in the window", edges);
    else if (dut.late_transfers != 0)
      $display("error: %0d transfers ended after the next crossing", dut.late_transfers);
    else
      $display("freq_hz = %.8g", (edges - 1) / ((last - first) * 1e-9));
    $finish;
  end

endmodule
