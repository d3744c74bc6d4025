// -----------------------------------------------------------------------------
// sweep.sv  model transfer sweep and wake-up times
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sweep;

  localparam real SWEEP_STEP = 10e-9;   // A
  localparam int  SWEEP_LAST = 200;
  localparam real I_MID      = 1.1e-6;  // A
  localparam int  HOLD_NS    = 20000;
  localparam int  RECORD_NS  = 20000;
  localparam real BAND       = 0.01;

  // The supply starts legal and the neuron disabled, so time zero raises no
  // warning before +vdd= is read.
  real  iin = 0.0;
  real  vdd = 1.8;
  real  vss = 0.0;
  real  out;
  logic en  = 1'b0;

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
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    real t_wake_mid;
    real t_wake_zero;
    integer file;

    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "sweep: no +vdd= given");

    wake(I_MID, t_wake_mid);
    wake(0.0, t_wake_zero);

    // transfer, enabled throughout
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

    $display("t_wake_model_us = %.4f", t_wake_mid);
    $display("t_wake_zero_model_us = %.4f", t_wake_zero);
    $finish;
  end

endmodule
