// ----------------------------------------------------------------------------
// logic_tb.sv  tester reads of the count around the macro
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  localparam int  BITS      = 20;
  localparam int  SATURATED = (1 << BITS) - 1;
  localparam int  OPEN      = 3;
  localparam int  CLOSE     = 1003;
  localparam int  START     = 1007;
  localparam int  MEASURE   = 1025;
  localparam real PAUSE_NS  = 50e6;
  localparam int  FRAMES    = 4;

  logic [5:0] trim;
  logic       test;
  logic       gate;
  logic       rst_n;
  logic       clk;
  logic       sout;

  luatic dut (.TRIM(trim), .TEST(test), .GATE(gate), .RST_N(rst_n), .CLK(clk), .SOUT(sout));

  int reads;
  int misses;

  // ---------------------------------------------------------------------------
  // CLK edge times
  // ---------------------------------------------------------------------------
  // The frequency comes from the bench's own view of CLK: whole periods
  // between the first and the last rising edge inside an interval.

  longint clock_edges;
  realtime clock_last;
  bit      arm;
  longint  first_edges;
  realtime first_time;

  initial begin
    clock_edges = 0;
    arm = 1'b0;
  end

  always @(posedge clk) begin
    clock_edges++;
    clock_last = $realtime;
    if (arm) begin
      arm = 1'b0;
      first_edges = clock_edges;
      first_time = $realtime;
    end
  end

  function automatic real frequency_hz();
    if (clock_edges - first_edges < 2)
      return 0.0;
    return (clock_edges - first_edges) / ((clock_last - first_time) * 1e-9);
  endfunction

  // ---------------------------------------------------------------------------
  // One test session
  // ---------------------------------------------------------------------------
  // TEST rises in the low half of GATE and GATE then runs for the frames
  // asked. The count is decoded from SOUT alone, one sample at each falling
  // edge, and each start bit must come at its edge in the timing table.

  task automatic session(input int code, input real gate_hz, input int frames,
                         input bit saturates = 1'b0);
    int      rise;
    int      frame;
    int      bits;
    int      start_edge;
    int      decoded;
    logic [BITS-1:0] value;
    logic    unknown;
    bit      wrong;
    string   verdict;
    real     expected [0:FRAMES-1];
    bit      known [0:FRAMES-1];
    real     target;
    real     f_hz;
    real     gate_ns;
    int      last;

    // pause with TEST low and GATE stopped, new code
    // A zero gate_hz asks for one tenth of CLK, measured late in the pause.
    test = 1'b0;
    gate = 1'b0;
    trim = code;
    #(PAUSE_NS / 2);
    arm = 1'b1;
    #(PAUSE_NS * 0.4);
    f_hz = frequency_hz();
    gate_ns = (gate_hz > 0.0) ? 1e9 / gate_hz : $ceil(10e9 / f_hz);
    #(PAUSE_NS * 0.1);

    test = 1'b1;
    #(gate_ns / 2);
    last = START + BITS + 4 + MEASURE * (frames - 1);
    bits = -1;
    decoded = 0;
    for (frame = 0; frame < FRAMES; frame++)
      known[frame] = 1'b0;
    for (rise = 1; rise <= last; rise++) begin
      gate = 1'b1;
      frame = (rise - OPEN) / MEASURE;
      if (rise >= OPEN && (rise - OPEN) % MEASURE == 0)
        arm = 1'b1;
      if (rise > OPEN && (rise - CLOSE) % MEASURE == 0 && frame < frames) begin
        f_hz = frequency_hz();
        expected[frame] = f_hz * 1000.0 * gate_ns * 1e-9;
        known[frame] = 1'b1;
      end
      #(gate_ns / 2);

      gate = 1'b0;
      if (bits < 0) begin
        if (sout !== 1'b0) begin
          start_edge = rise;
          bits = 0;
          value = '0;
          unknown = (sout !== 1'b1);
        end
      end else begin
        value = {value[BITS-2:0], sout};
        unknown |= $isunknown(sout);
        bits++;
        if (bits == BITS) begin
          frame = (start_edge - START) / MEASURE;
          bits = -1;
          decoded++;
          reads++;
          if (unknown || start_edge < START || (start_edge - START) % MEASURE != 0
              || frame >= frames || !known[frame]) begin
            misses++;
            $display("read %0d: code %0d, start bit at GATE edge %0d, count %b, miss",
                     reads, code, start_edge, value);
          end else begin
            target = expected[frame];
            f_hz = target / (1000.0 * gate_ns * 1e-9);
            if (target > SATURATED)
              wrong = value != SATURATED;
            else
              wrong = saturates || value > target + 1.0 || value < target - 1.0;
            misses += wrong;
            verdict = wrong ? ", miss" : "";
            if (target > SATURATED)
              $display("read %0d: code %0d, GATE %.3f Hz, f_CLK %.3f Hz, count %0d, expected %0d (saturated from %.2f)%s",
                       reads, code, 1e9 / gate_ns, f_hz, value, SATURATED, target, verdict);
            else
              $display("read %0d: code %0d, GATE %.3f Hz, f_CLK %.3f Hz, count %0d, expected %.2f%s",
                       reads, code, 1e9 / gate_ns, f_hz, value, target, verdict);
          end
        end
      end
      #(gate_ns / 2);
    end

    if (bits >= 0 || decoded < frames) begin
      misses += (decoded < frames) ? frames - decoded : 1;
      $display("session at code %0d: %0d of %0d reads decoded, miss", code, decoded, frames);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reset of the oscillator
  // ---------------------------------------------------------------------------
  // RST_N low must hold CLK from its first microsecond on, and CLK must run
  // again within 100 us of its release.

  int reset_misses;

  task automatic reset_hold();
    longint counted;
    test = 1'b0;
    gate = 1'b0;
    rst_n = 1'b0;
    #1e3;
    counted = clock_edges;
    #99e3;
    if (clock_edges != counted) begin
      reset_misses++;
      $display("reset: %0d CLK edges while RST_N was low, miss", clock_edges - counted);
    end
    rst_n = 1'b1;
    counted = clock_edges;
    #100e3;
    if (clock_edges - counted < 2) begin
      reset_misses++;
      $display("reset: CLK did not run again after RST_N rose, miss");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The last session runs GATE at 66 Hz, below the tester's 200 Hz, so that
  // the slowest code overflows the count (about 1.1e6 CLK periods) within a
  // short run. It is a miss unless the expected count is past saturation.

  initial begin
    reads = 0;
    misses = 0;
    reset_misses = 0;
    trim = 6'd25;
    test = 1'b0;
    gate = 1'b0;
    rst_n = 1'b0;
    #20e3 rst_n = 1'b1;

    session(63, 200.0, 1);
    session(10, 0.0, 2);
    session(40, 0.0, 1);
    session(25, 1000.0, 1);
    session(63, 66.0, 1, 1'b1);
    reset_hold();

    $display("reads = %0d", reads);
    $display("reset_misses = %0d", reset_misses);
    $display("count_misses = %0d", misses);
    $display("logic_tb finished");
    $finish;
  end

endmodule
