// ----------------------------------------------------------------------------
// luatic_clock.sv  bench clock in place of the macro model
// ----------------------------------------------------------------------------

// Ports and instance follow the macro model, so the testbench is unchanged
// when the model replaces this file. The clock follows the trim law with an
// ideal period and starts after START_NS.

`timescale 1ns/1ps

module luatic #(
  parameter real RESET_HZ = 100e3,
  parameter real START_NS = 31.3e3
) (
  input  logic [5:0] TRIM,
  input  logic       TEST,
  input  logic       GATE,
  input  logic       RST_N,
  output logic       CLK,
  output logic       SOUT
);

  luatic_test test (.CLK, .TEST, .GATE, .RST_N, .SOUT);

  real half_ns;

  initial begin
    CLK = 1'b0;
    #(START_NS);
    forever begin
      half_ns = 0.5e9 * (0.75 + TRIM / 100.0) / RESET_HZ;
      #(half_ns) CLK = ~CLK;
    end
  end

endmodule
