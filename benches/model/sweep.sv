// -----------------------------------------------------------------------------
// sweep.sv  model transfer, supply ends and sampled waveforms
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sweep;

  localparam real SWEEP_STEP = 10e-9;   // A
  localparam int  SWEEP_LAST = 200;
  localparam real I_MID      = 1.1e-6;  // A
  localparam int  HOLD_NS    = 20000;
  localparam int  RECORD_NS  = 20000;
  localparam real BAND       = 0.01;
  localparam real DIP_VDD    = 1.5;     // V
  localparam int  DIP_NS     = 1000;

  // case codes of benches/post/model.py
  localparam int HELD     = 0;
  localparam int ARRIVING = 1;
  localparam int RISE     = 2;
  localparam int STEP_UP  = 3;
  localparam int STEP_DN  = 4;
  localparam int DIP      = 5;

  // The supply starts legal and the neuron disabled, so time zero raises no
  // warning before +vdd= is read.
  real  iin = 0.0;
  real  vdd = 1.8;
  real  vdd_corner = 1.8;
  real  vss = 0.0;
  real  out;
  logic en  = 1'b0;
  integer samples;

  makneuron dut (.VDD(vdd), .VSS(vss), .IN(iin), .EN(en), .OUT(out));

  // ---------------------------------------------------------------------------
  // Wake-up from a long sleep, time to the 1 % band
  // ---------------------------------------------------------------------------
  task automatic wake(input real level, output real t_wake_us);
    real final_value;
    real t_enable;
    real t_outside;

    en  = 1'b0;
    iin = level;
    #(HOLD_NS);
    final_value = dut.settled_out(level);

    en = 1'b1;
    t_enable  = $realtime;
    t_outside = t_enable;
    repeat (RECORD_NS) begin
      #1;
      if (out != out)
        $fatal(1, "sweep: OUT is NaN at %0.1f ns", $realtime);
      if (out - final_value > BAND * final_value
          || final_value - out > BAND * final_value)
        t_outside = $realtime;
    end
    t_wake_us = (t_outside - t_enable) / 1000.0;
    en = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Sampled waveforms
  // ---------------------------------------------------------------------------

  // The model moves on a 5 ns grid of absolute time, so every event lies on
  // that grid and each sample is read 1 ps after its grid point.
  task automatic sample(input int code, input real level, input real t_event);
    real offsets[4];
    real wait_ns;
    offsets = '{0.5e-6, 1e-6, 2e-6, 4e-6};
    if (code == DIP) offsets = '{0.5e-6, 1e-6, 2e-6, 2e-6};
    for (int k = 0; k < 4; k++) begin
      if (code == DIP && k == 3) break;
      wait_ns = t_event + offsets[k] * 1e9 + 0.001 - $realtime;
      #(wait_ns);
      if (out != out)
        $fatal(1, "sweep: OUT is NaN in case %0d at %g A", code, level);
      $fdisplay(samples, " %0d %.10e %.10e %.10e", code, level, offsets[k], out);
    end
  endtask

  task automatic held_wake(input real level);
    real t_event;
    en  = 1'b0;
    iin = level;
    #(HOLD_NS);
    en = 1'b1;
    t_event = $realtime;
    sample(HELD, level, t_event);
    #(t_event + HOLD_NS - $realtime);
    en = 1'b0;
  endtask

  task automatic arriving_wake(input real level);
    real t_event;
    en  = 1'b0;
    iin = 0.0;
    #(HOLD_NS);
    iin = level;
    en  = 1'b1;
    t_event = $realtime;
    sample(ARRIVING, level, t_event);
    #(t_event + HOLD_NS - $realtime);
    en = 1'b0;
  endtask

  task automatic step(input int code, input real from, input real level);
    real t_event;
    en  = 1'b1;
    iin = from;
    #(HOLD_NS);
    iin = level;
    t_event = $realtime;
    sample(code, level, t_event);
    #(t_event + HOLD_NS - $realtime);
    en = 1'b0;
  endtask

  // The supply is back at t_event, after DIP_NS at DIP_VDD.
  task automatic dip(input real level);
    real t_event;
    en  = 1'b1;
    iin = level;
    #(HOLD_NS);
    vdd = DIP_VDD;
    #(DIP_NS);
    vdd = vdd_corner;
    t_event = $realtime;
    sample(DIP, level, t_event);
    #(t_event + HOLD_NS - $realtime);
    en = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    real t_wake_mid;
    real t_wake_zero;
    real levels[5];
    integer file;

    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "sweep: no +vdd= given");
    vdd_corner = vdd;

    wake(I_MID, t_wake_mid);
    wake(0.0, t_wake_zero);

    // transfer, enabled throughout
    en   = 1'b1;
    file = $fopen("model_out.txt", "w");
    if (file == 0)
      $fatal(1, "sweep: cannot write model_out.txt");
    $fdisplay(file, " iin out");
    for (int k = 0; k <= SWEEP_LAST; k++) begin
      iin = k * SWEEP_STEP;
      #(HOLD_NS);
      if (out != out)
        $fatal(1, "sweep: OUT is NaN at %g A", iin);
      $fdisplay(file, " %.10e %.10e", iin, out);
    end
    $fclose(file);

    // both ends of the supply range
    for (int k = 0; k <= dut.LEVEL_LAST; k++) levels[k] = dut.level_point(k);
    file = $fopen("model_supply.txt", "w");
    if (file == 0)
      $fatal(1, "sweep: cannot write model_supply.txt");
    $fdisplay(file, " iin low high");
    for (int k = 0; k <= dut.LEVEL_LAST; k++) begin
      real low;
      iin = levels[k];
      vdd = dut.VDD_LOW;
      #(HOLD_NS);
      low = out;
      vdd = dut.VDD_HIGH;
      #(HOLD_NS);
      if (low != low || out != out)
        $fatal(1, "sweep: OUT is NaN at %g A at a supply end", iin);
      $fdisplay(file, " %.10e %.10e %.10e", iin, low, out);
    end
    $fclose(file);
    vdd = vdd_corner;
    en  = 1'b0;
    #(HOLD_NS);

    // waveforms at the transistor decks' levels
    samples = $fopen("model_dynamic.txt", "w");
    if (samples == 0)
      $fatal(1, "sweep: cannot write model_dynamic.txt");
    $fdisplay(samples, " case iin time out");
    for (int k = 0; k <= dut.LEVEL_LAST; k++) held_wake(levels[k]);
    held_wake(0.8e-6);
    for (int k = 1; k <= dut.LEVEL_LAST; k++) arriving_wake(levels[k]);
    for (int k = 1; k <= dut.LEVEL_LAST; k++) step(RISE, 0.0, levels[k]);
    step(STEP_UP, 0.5e-6, 1.5e-6);
    step(STEP_DN, 1.5e-6, 0.5e-6);
    dip(I_MID);
    $fclose(samples);

    $display("t_wake_model_us = %.4f", t_wake_mid);
    $display("t_wake_zero_model_us = %.4f", t_wake_zero);
    $finish;
  end

endmodule
