// ----------------------------------------------------------------------------
// reset_tb.sv  unknowns of the test logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam real CLK_NS  = 10e3;
  localparam real GATE_NS = 101.3e3;
  localparam int  SEED    = 20261225;

  logic clk;
  logic test;
  logic gate;
  logic rst_n;
  logic sout;

  luatic_test dut (.CLK(clk), .TEST(test), .GATE(gate), .RST_N(rst_n), .SOUT(sout));

  int  seed;
  int  unknowns;
  int  samples;
  int  starts;
  bit  checking;
  bit  running;

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------

  function automatic logic level();
    case ($random(seed) & 3)
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // CLK, GATE and TEST at random levels, unknown and floating among them
  task automatic scramble(input int steps);
    repeat (steps) begin
      #(300 + ($random(seed) & 1023));
      clk  = level();
      gate = level();
      test = level();
    end
  endtask

  always begin
    wait (running);
    clk = 1'b1;
    #(CLK_NS / 2);
    clk = 1'b0;
    #(CLK_NS / 2);
  end

  always begin
    wait (running);
    gate = 1'b1;
    #(GATE_NS / 2);
    gate = 1'b0;
    #(GATE_NS / 2);
  end

  // ---------------------------------------------------------------------------
  // Unknown count
  // ---------------------------------------------------------------------------
  // After every edge of CLK, GATE and TEST, each register and SOUT that holds an
  // x or z bit counts once.

  function automatic int unknown_signals();
    return int'($isunknown(sout))
         + int'($isunknown(dut.gate_release))
         + int'($isunknown(dut.step))
         + int'($isunknown(dut.window))
         + int'($isunknown(dut.shift))
         + int'($isunknown(dut.clock_release))
         + int'($isunknown(dut.window_sync))
         + int'($isunknown(dut.count));
  endfunction

  always @(clk or gate or test)
    if (checking) begin
      #1;
      samples++;
      if (unknown_signals() > 0) begin
        if (unknowns < 10)
          $display("unknown at %.3f us: SOUT %b, step %b, count %b, shift %b", $realtime / 1e3,
                   sout, dut.step, dut.count, dut.shift);
        unknowns += unknown_signals();
      end
    end

  always @(posedge sout)
    if (checking)
      starts++;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The first reset is released with TEST low, the second with TEST high in
  // the middle of a shift, and each release is followed by a whole
  // measurement.

  initial begin
    seed = SEED;
    unknowns = 0;
    samples = 0;
    starts = 0;
    checking = 1'b0;
    running = 1'b0;
    clk = 1'bx;
    gate = 1'bx;
    test = 1'bx;
    rst_n = 1'bx;

    #1 rst_n = 1'b0;
    #10e3;
    scramble(100);

    // release with TEST low
    test = 1'b0;
    running = 1'b1;
    #33.7e3 rst_n = 1'b1;
    checking = 1'b1;
    #1e6 test = 1'b1;
    #(1010 * GATE_NS);

    // reset in the middle of a shift
    checking = 1'b0;
    rst_n = 1'b0;
    running = 1'b0;
    scramble(100);

    // release with TEST high
    test = 1'b1;
    running = 1'b1;
    #33.7e3 rst_n = 1'b1;
    checking = 1'b1;
    #(1050 * GATE_NS);

    $display("reset test: %0d samples, %0d rises of SOUT after release", samples, starts);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_tb finished");
    $finish;
  end

endmodule
