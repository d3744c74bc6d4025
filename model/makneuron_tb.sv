// -----------------------------------------------------------------------------
// makneuron_tb.sv  wake-sample-sleep records of the makneuron model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module makneuron_tb;

    localparam int  WINDOWS    = 1000;
    localparam int  SEED       = 1;
    localparam real FULL_SCALE = 2.0e-6;     // A
    localparam real I_MID      = 1.1e-6;     // A
    localparam real VDD        = 1.8;        // V
    localparam real WAKE_BAND  = 0.01;       // of the table value
    localparam real ACCURACY   = 15e-3;      // V, model against transistors
    localparam real TOLERANCE  = 1e-3;       // V
    localparam real AWAKE_NS   = 5000.0;
    localparam real ASLEEP_NS  = 20000.0;

    // The sample is taken when the slowest of the four wake levels is within
    // 1 % of its final value on the extracted core (wake_levels row of the CI
    // sign-off run at aa4e4e4). There the transistors are only just entering
    // that band, so the model is held to the band widened by its accuracy
    // during the wake (the model_dynamic row's 15 mV).
    localparam real SAMPLE_TT_NS      = 2460.0;
    localparam real SAMPLE_SS_COLD_NS = 3350.0;
    localparam real SAMPLE_FF_HOT_NS  = 1940.0;

    real  iin = 0.0;
    logic en  = 1'b0;
    real  vdd = VDD;
    real  vss = 0.0;
    real  out;

    makneuron dut (.VDD(vdd), .VSS(vss), .IN(iin), .EN(en), .OUT(out));

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    bit        awake, asleep;
    real       expected, rise_time, entered;
    bit [31:0] seed = SEED;

    task automatic fail(input string message);
        $fatal(1, "makneuron_tb: FAIL %s", message);
    endtask

    // entered is the time after EN at which OUT last came within TOLERANCE.
    // The monitor follows OUT's bits: a NaN never equals itself, so a
    // sensitivity on the real itself would fire without end in Verilator.
    wire [63:0] out_bits = $realtobits(out);

    always @(out_bits) begin
        if (awake) begin
            if (dut.is_nan(out))
                fail($sformatf("OUT is NaN while enabled at %0.3f us", $realtime / 1e3));
            if (dut.magnitude(out - expected) <= TOLERANCE) begin
                if (entered < 0.0) entered = $realtime - rise_time;
            end else
                entered = -1.0;
        end
        if (asleep && out != 0.0)
            fail($sformatf("OUT is %g V while disabled at %0.3f us", out, $realtime / 1e3));
    end

    // -------------------------------------------------------------------------
    // Sample time
    // -------------------------------------------------------------------------

    function automatic real sample_time(input string corner);
        if (corner == "tt")      return SAMPLE_TT_NS;
        if (corner == "ss_cold") return SAMPLE_SS_COLD_NS;
        if (corner == "ff_hot")  return SAMPLE_FF_HOT_NS;
        return -1.0;
    endfunction

    // -------------------------------------------------------------------------
    // Records
    // -------------------------------------------------------------------------

    real sample_ns, worst_band, longest_settle;
    int  held_count, arriving_count;
    bit  held_next;
    real level_next;

    // a 32-bit linear congruential step (Numerical Recipes constants), so
    // that every simulator draws the same levels and the same pattern
    function automatic bit [31:0] draw();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return seed;
    endfunction

    // The top bit is taken because the low bits of this generator repeat
    // with short periods.
    function automatic bit held();
        return draw() >= 32'h8000_0000;
    endfunction

    function automatic real level(input int window);
        if (window % 100 == 0) return 0.0;
        if (window % 100 == 1) return FULL_SCALE;
        return FULL_SCALE * draw() / 4294967295.0;
    endfunction

    // A held window has IN at its level from the middle of the sleep before
    // it, as from synapses that drive IN while the neuron sleeps. An arriving
    // window has IN at zero through that sleep and gets its level with EN.
    task automatic plan(input int window);
        held_next  = held();
        level_next = level(window);
        if (held_next) held_count++;
        else           arriving_count++;
    endtask

    task automatic record(input int window);
        real error;

        // wake and sample
        if (!held_next) iin = level_next;
        expected  = dut.settled_out(iin);
        entered   = -1.0;
        rise_time = $realtime;
        awake     = 1'b1;
        en        = 1'b1;
        #(sample_ns);
        error = dut.magnitude(out - expected);
        if (!(error <= WAKE_BAND * dut.magnitude(expected) + ACCURACY))
            fail($sformatf("window %0d at %g A (%s): OUT %g V at the sample, table %g V",
                           window, iin, held_next ? "held" : "arriving", out, expected));
        if (error / dut.magnitude(expected) > worst_band)
            worst_band = error / dut.magnitude(expected);

        // settle
        #(AWAKE_NS - sample_ns);
        awake = 1'b0;
        if (entered < 0.0)
            fail($sformatf("window %0d at %g A (%s) never settled",
                           window, iin, held_next ? "held" : "arriving"));
        if (entered > longest_settle) longest_settle = entered;

        // sleep
        en = 1'b0;
        if (window + 1 < WINDOWS) plan(window + 1);
        if (!held_next) iin = 0.0;
        #1;
        if (out != 0.0)
            fail($sformatf("window %0d: OUT is %g V after EN fell", window, out));
        asleep = 1'b1;
        #(ASLEEP_NS / 2 - 1);
        if (held_next) iin = level_next;
        #(ASLEEP_NS / 2 - 1);
        asleep = 1'b0;
        #1;
    endtask

    // -------------------------------------------------------------------------
    // Bad inputs
    // -------------------------------------------------------------------------

    int warnings_before;

    task automatic apply(input logic enable, input real supply, input real current);
        warnings_before = dut.warning_count;
        en  = enable;
        vdd = supply;
        iin = current;
        #1;
    endtask

    task automatic expect_warning(input string what);
        if (dut.warning_count == warnings_before)
            fail($sformatf("%s gives no warning", what));
    endtask

    task automatic expect_settled(input string what, input real current);
        #(AWAKE_NS);
        if (!(dut.magnitude(out - dut.settled_out(current)) <= TOLERANCE))
            fail($sformatf("%s: OUT %g V, table %g V", what, out, dut.settled_out(current)));
    endtask

    task automatic expect_nan(input string what);
        if (!dut.is_nan(out))
            fail($sformatf("%s gives OUT %g V, not NaN", what, out));
        expect_warning(what);
    endtask

    task automatic expect_wake(input string what);
        if (out != 0.0)
            fail($sformatf("%s: OUT is %g V, not a wake from zero", what, out));
        expect_settled(what, I_MID);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        sample_ns = sample_time(dut.CORNER);
        if (sample_ns < 0.0)
            fail($sformatf("no sample time for corner %s", dut.CORNER));

        worst_band     = 0.0;
        longest_settle = 0.0;
        held_count     = 0;
        arriving_count = 0;
        plan(0);
        if (held_next) iin = level_next;
        #(ASLEEP_NS);

        for (int window = 0; window < WINDOWS; window++)
            record(window);
        if (held_count == 0 || arriving_count == 0)
            fail($sformatf("%0d held and %0d arriving windows, both kinds are needed",
                           held_count, arriving_count));

        apply(1'b1, VDD, I_MID);   expect_settled("IN at 1.1 uA", I_MID);
`ifndef VERILATOR
        // EN at X and Z is checked only in four-state simulators, because
        // Verilator has two states and reads both as 0.
        apply(1'bx, VDD, I_MID);   expect_nan("EN at X");
        apply(1'bz, VDD, I_MID);   expect_nan("EN at Z");
        apply(1'b1, VDD, I_MID);   expect_wake("EN back at 1");
`endif
        apply(1'b1, 1.5, I_MID);   expect_nan("VDD at 1.5 V");
        apply(1'b1, VDD, I_MID);   if (!(dut.magnitude(out - dut.settled_out(I_MID)) <= TOLERANCE))
                                       fail($sformatf("VDD back from 1.5 V: OUT %g V, not resumed at %g V",
                                                      out, dut.settled_out(I_MID)));
        apply(1'b1, 2.1, I_MID);   expect_nan("VDD at 2.1 V");
        apply(1'b1, VDD, I_MID);   expect_wake("VDD back from 2.1 V");
        apply(1'b1, VDD, 2.5e-6);  expect_warning("IN at 2.5 uA");
                                   expect_settled("IN at 2.5 uA", FULL_SCALE);
        apply(1'b1, VDD, -0.1e-6); expect_warning("IN at -0.1 uA");
                                   expect_settled("IN at -0.1 uA", 0.0);
        apply(1'b0, VDD, 0.0);

        $display("makneuron_tb: corner %s, %0d windows of %0.1f us, %0d held and %0d arriving",
                 dut.CORNER, WINDOWS, AWAKE_NS / 1e3, held_count, arriving_count);
        $display("makneuron_tb: worst error at the %0.2f us sample %0.3f %% of the table value",
                 sample_ns / 1e3, worst_band * 100.0);
        $display("makneuron_tb: every window within %0.1f mV of the table value after %0.3f us",
                 TOLERANCE * 1e3, longest_settle / 1e3);
`ifdef VERILATOR
        $display("makneuron_tb: EN at X and Z not run (two-state simulator)");
        $display("makneuron_tb: NaN at VDD 1.5 and 2.1 V, IN clipped at 2.5 and -0.1 uA");
`else
        $display("makneuron_tb: NaN at EN X and Z and at VDD 1.5 and 2.1 V, IN clipped at 2.5 and -0.1 uA");
`endif
        $display("makneuron_tb: PASS");
        $finish;
    end

endmodule
