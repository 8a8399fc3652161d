// ----------------------------------------------------------------------------
// luatic.sv  real-number model of the Luatic macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module luatic (
  input  logic [5:0] TRIM,
  input  logic       TEST,
  input  logic       GATE,
  input  logic       RST_N,
  output logic       CLK,
  output logic       SOUT
);

  // ---------------------------------------------------------------------------
  // Block figures
  // ---------------------------------------------------------------------------
  // Defaults are typical (tt, 1.8 V, 27 C). The model bench replaces each
  // with the figure of its block run through a plusarg of the same name.
  real vref           = 0.5;        // V
  real current_a      = 122.5e-9;   // ramp copy A at the reset code, A
  real current_b      = 122.5e-9;   // ramp copy B at the reset code, A
  real cap_a          = 1.225e-12;  // ramp node A with CS, comparator and wiring, F
  real cap_b          = 1.225e-12;  // ramp node B, F
  real cap_sample     = 0.1e-12;    // CS, F
  real cap_integrator = 0.4e-12;    // CINT, F
  real ea_gain        = 1e4;        // EA open-loop gain at DC
  real ea_offset      = 0.0;        // EA input offset, V
  real pedestal       = 0.0;        // held peak minus ramp when SMP opens, V
  real cmp_delay      = 150e-9;     // ramp at VTH to comparator edge, s
  real sample_delay   = 5e-9;       // comparator edge to SMP opening, s
  real reset_delay    = 5e-9;       // comparator edge to the other ramp's start, s
  real clock_delay    = 10e-9;      // comparator edge to CLK edge, s
  real transfer_end   = 1.2e-6;     // comparator edge to XFR opening, s
  real start_time     = 25e-6;      // ARM releases the first ramp, s
  real hold_time      = 7.5e-6;     // ARM hold after an overrun, s
  real overrun_level  = 1.0;        // overrun detector threshold, V

  // resistor temperature coefficient that the simulator drops
  real card_tc        = 0.0;        // 1 applies the card's res_xhigh_po coefficients
  real temperature    = 27.0;       // C
  real xhigh_share    = 0.5;        // share of R in res_xhigh_po
  real tc1            = -2.47e-3;   // 1/K, from 25 C, combined card at typical
  real tc2            = 2.7e-6;     // 1/K^2

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  real vth;          // comparator threshold, EA output
  real sum;          // integrator summing node
  real threshold;    // VTH that the running ramp will meet
  real peak;         // ramp peak held on CS
  real slope;        // ramp slope, V/s
  real ramp_time;    // ramp start to comparator edge, s
  int  late_transfers;
  logic phase_b;     // low while ramp A runs
  logic arm;

  // ---------------------------------------------------------------------------
  // Equations
  // ---------------------------------------------------------------------------
  // trim law: R(code) = R0 (0.75 + code/100), R0 at the reset code 25
  function automatic real trim_factor(input logic [5:0] code);
    return 1.0 / (0.75 + code / 100.0);
  endfunction

  // R as the card would have it, against R as simulated
  function automatic real card_factor();
    real k;
    k = 1.0 + tc1 * (temperature - 25.0) + tc2 * (temperature - 25.0) ** 2;
    return card_tc != 0.0 ? 1.0 / (xhigh_share * k + 1.0 - xhigh_share) : 1.0;
  endfunction

  function automatic real ramp_current(input logic on_b);
    return (on_b ? current_b : current_a) * trim_factor(TRIM) * card_factor();
  endfunction

  // finite-gain EA: the summing node sits (vth - vref)/gain below its balance
  function automatic real summing_node(input real threshold);
    return vref + ea_offset - (threshold - vref) / ea_gain;
  endfunction

  // Charge on the summing node is kept when CS joins it:
  //   cs peak + cint (sum - vth) = cs sum' + cint (sum' - vth')
  // with sum' = vref + offset - (vth' - vref)/gain.
  function automatic real transfer(input real held, input real threshold);
    real charge, balance;
    charge  = cap_sample * held + cap_integrator * (summing_node(threshold) - threshold);
    balance = vref + ea_offset + vref / ea_gain;
    return ((cap_sample + cap_integrator) * balance - charge)
         / (cap_integrator + (cap_sample + cap_integrator) / ea_gain);
  endfunction

  // ---------------------------------------------------------------------------
  // Plusargs
  // ---------------------------------------------------------------------------
  task automatic figure(input string name, inout real value);
    real given;
    if ($value$plusargs({name, "=%f"}, given))
      value = given;
  endtask

  initial begin
    figure("vref", vref);
    figure("current_a", current_a);
    figure("current_b", current_b);
    figure("cap_a", cap_a);
    figure("cap_b", cap_b);
    figure("cap_sample", cap_sample);
    figure("cap_integrator", cap_integrator);
    figure("ea_gain", ea_gain);
    figure("ea_offset", ea_offset);
    figure("pedestal", pedestal);
    figure("cmp_delay", cmp_delay);
    figure("sample_delay", sample_delay);
    figure("reset_delay", reset_delay);
    figure("clock_delay", clock_delay);
    figure("transfer_end", transfer_end);
    figure("start_time", start_time);
    figure("hold_time", hold_time);
    figure("overrun_level", overrun_level);
    figure("card_tc", card_tc);
    figure("temperature", temperature);
    figure("xhigh_share", xhigh_share);
    figure("tc1", tc1);
    figure("tc2", tc2);
  end

  // ---------------------------------------------------------------------------
  // Oscillator
  // ---------------------------------------------------------------------------
  // One pass of the loop is one half period, from one ramp's start to the
  // next ramp's start. VTH moves when the transfer pulse ends, early in the
  // next ramp, so that ramp meets the new threshold. A transfer that ends
  // after the crossing is counted in late_transfers, because the model's
  // timing no longer holds then. CLK is high while ramp A runs and under ARM,
  // as the phase latch has it.

  // ARM: both ramps reset, CINT shorted, phase A
  task automatic hold_armed();
    arm       = 1'b1;
    vth       = vref;
    sum       = vref;
    threshold = vref;
    phase_b   = 1'b0;
    CLK      <= #(clock_delay * 1e9) 1'b1;
  endtask

  task automatic half_period();
    slope = ramp_current(phase_b) / (phase_b ? cap_b : cap_a);

    // overrun: the ramp reaches the detector before the threshold
    if (threshold >= overrun_level) begin
      #(overrun_level / slope * 1e9);
      hold_armed();
      #(hold_time * 1e9);
      arm = 1'b0;
    end else begin
      ramp_time = threshold / slope + cmp_delay;
      #(ramp_time * 1e9);

      // comparator edge: the latch toggles and CS holds the peak
      phase_b   = !phase_b;
      CLK      <= #(clock_delay * 1e9) !phase_b;
      peak      = slope * (ramp_time + sample_delay) + pedestal;
      threshold = transfer(peak, threshold);
      vth      <= #(transfer_end * 1e9) threshold;
      sum      <= #(transfer_end * 1e9) summing_node(threshold);
      if (transfer_end > reset_delay + threshold * (phase_b ? cap_b : cap_a) / ramp_current(phase_b))
        late_transfers = late_transfers + 1;
      #(reset_delay * 1e9);
    end
  endtask

  // RST_N low holds ARM, and ARM is held for hold_time after it rises
  initial begin
    late_transfers = 0;
    CLK = 1'b1;
    hold_armed();
    #0;
    #(start_time * 1e9);
    if (RST_N !== 1'b1) begin
      wait (RST_N === 1'b1);
      #(hold_time * 1e9);
    end
    arm = 1'b0;

    forever begin
      fork : running
        half_period();
        wait (RST_N !== 1'b1);
      join_any
      disable running;
      if (RST_N !== 1'b1) begin
        hold_armed();
        wait (RST_N === 1'b1);
        #(hold_time * 1e9);
        arm = 1'b0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Test logic
  // ---------------------------------------------------------------------------
  luatic_test test (
    .CLK   (CLK),
    .TEST  (TEST),
    .GATE  (GATE),
    .RST_N (RST_N),
    .SOUT  (SOUT)
  );

endmodule
