// ----------------------------------------------------------------------------
// luatic_test.sv  production frequency test of the oscillator
// ----------------------------------------------------------------------------

module luatic_test (
  input  logic CLK,
  input  logic TEST,
  input  logic GATE,
  input  logic RST_N,
  output logic SOUT
);

  // ---------------------------------------------------------------------------
  // Tester timing
  // ---------------------------------------------------------------------------
  // GATE edges are rising edges counted from the first one after TEST rises,
  // with TEST set up before that edge (a later TEST moves every event one
  // edge on). Each SOUT value holds from its edge to the next, so the tester
  // samples it at the falling edge in between.
  //
  //   Event                          GATE edge
  //   window opens                   3
  //   window closes                  1003
  //   start bit (1) on SOUT          1007
  //   count bit 19 - i on SOUT       1008 + i, i = 0 to 19
  //   SOUT back to 0                 1028
  //   next measurement               every event again 1025 edges later
  //
  // One measurement takes 1025 GATE periods and repeats while TEST is high.

  localparam int          BITS   = 20;
  localparam logic [10:0] WINDOW = 11'd1000;
  localparam logic [10:0] LOAD   = WINDOW + 11'd4;
  localparam logic [10:0] LAST   = LOAD + 11'(BITS);

  logic             clear_n;
  logic [1:0]       gate_release;
  logic             gate_run;
  logic [10:0]      step;
  logic             window;
  logic [BITS:0]    shift;
  logic [1:0]       clock_release;
  logic             clock_run;
  logic [2:0]       window_sync;
  logic [BITS-1:0]  count;

  assign clear_n = RST_N & TEST;

  // ---------------------------------------------------------------------------
  // GATE domain
  // ---------------------------------------------------------------------------

  // reset release
  always_ff @(posedge GATE or negedge clear_n)
    if (!clear_n)
      gate_release <= '0;
    else
      gate_release <= {gate_release[0], 1'b1};

  assign gate_run = gate_release[1];

  // window and shift sequence
  // The count crosses from the CLK domain without a synchroniser. It has
  // stopped at least two CLK periods before LOAD, and the next window clears
  // it only after the shift register holds it.
  always_ff @(posedge GATE or negedge gate_run)
    if (!gate_run) begin
      step   <= '0;
      window <= 1'b0;
      shift  <= '0;
    end else begin
      step   <= (step == LAST) ? '0 : step + 1'b1;
      window <= step < WINDOW;
      if (step == LOAD)
        shift <= {1'b1, count};
      else
        shift <= {shift[BITS-1:0], 1'b0};
    end

  assign SOUT = shift[BITS];

  // ---------------------------------------------------------------------------
  // CLK domain
  // ---------------------------------------------------------------------------

  // reset release
  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n)
      clock_release <= '0;
    else
      clock_release <= {clock_release[0], 1'b1};

  assign clock_run = clock_release[1];

  // window synchroniser and saturating count
  // window_sync[1] is the synchronised window and window_sync[2] finds its
  // rising edge, where the count restarts at 1.
  always_ff @(posedge CLK or negedge clock_run)
    if (!clock_run) begin
      window_sync <= '0;
      count       <= '0;
    end else begin
      window_sync <= {window_sync[1:0], window};
      if (window_sync[1] && !window_sync[2])
        count <= 1;
      else if (window_sync[1] && count != '1)
        count <= count + 1'b1;
    end

endmodule
