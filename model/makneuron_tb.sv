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
    localparam real TOLERANCE  = 1e-3;       // V
    localparam real AWAKE_NS   = 5000.0;
    localparam real SAMPLE_NS  = 4000.0;
    localparam real ASLEEP_NS  = 20000.0;

    real  iin = 0.0;
    logic en  = 1'b0;
    real  vdd = VDD;
    real  vss = 0.0;
    real  out;

    makneuron dut (.VDD(vdd), .VSS(vss), .IN(iin), .EN(en), .OUT(out));

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    bit     awake, asleep;
    real    expected, rise_time, entered;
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
    // Records
    // -------------------------------------------------------------------------

    real worst_error, longest_settle;

    function automatic real level(input int window);
        if (window % 100 == 0) return 0.0;
        if (window % 100 == 1) return FULL_SCALE;
        // a 32-bit linear congruential step (Numerical Recipes constants),
        // so that every simulator draws the same levels
        seed = seed * 32'd1664525 + 32'd1013904223;
        return FULL_SCALE * seed / 4294967295.0;
    endfunction

    task automatic record(input int window);
        real error;

        // wake and sample
        expected  = dut.settled_out(iin);
        entered   = -1.0;
        rise_time = $realtime;
        awake     = 1'b1;
        en        = 1'b1;
        #(SAMPLE_NS);
        error = dut.magnitude(out - expected);
        if (!(error <= TOLERANCE))
            fail($sformatf("window %0d at %g A: OUT %g V, table %g V",
                           window, iin, out, expected));
        if (error > worst_error) worst_error = error;

        // sleep
        #(AWAKE_NS - SAMPLE_NS);
        awake = 1'b0;
        if (entered < 0.0)
            fail($sformatf("window %0d at %g A never settled", window, iin));
        if (entered > longest_settle) longest_settle = entered;
        en = 1'b0;
        #1;
        if (out != 0.0)
            fail($sformatf("window %0d: OUT is %g V after EN fell", window, out));
        asleep = 1'b1;
        #(ASLEEP_NS / 2 - 1);
        iin = level(window + 1);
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
        #(SAMPLE_NS);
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
        worst_error    = 0.0;
        longest_settle = 0.0;
        iin            = level(0);
        #(ASLEEP_NS);

        for (int window = 0; window < WINDOWS; window++)
            record(window);

        apply(1'b1, VDD, I_MID);   expect_settled("IN at 1.1 uA", I_MID);
`ifndef VERILATOR
        // X and Z exist only in a four-state simulator; Verilator has two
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

        $display("makneuron_tb: corner %s, %0d windows of %0.1f us sampled at %0.1f us",
                 dut.CORNER, WINDOWS, AWAKE_NS / 1e3, SAMPLE_NS / 1e3);
        $display("makneuron_tb: worst sample error %0.4f mV, every window settled within %0.3f us",
                 worst_error * 1e3, longest_settle / 1e3);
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
