// -----------------------------------------------------------------------------
// events_tb.sv  wake shapes, supply shift and dips of the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module events_tb;

    localparam real I_MID     = 1.1e-6;   // A
    localparam real TOLERANCE = 1e-4;     // V

    real  iin = 0.0;
    logic en  = 1'b0;
    real  vdd = 1.8;
    real  vss = 0.0;
    real  out;
    real  settled;

    makneuron dut (.VDD(vdd), .VSS(vss), .IN(iin), .EN(en), .OUT(out));

    task automatic fail(input string message);
        $fatal(1, "events_tb: FAIL %s", message);
    endtask

    task automatic expect_out(input string what, input real value);
        if (dut.is_nan(out) || !(dut.magnitude(out - value) <= TOLERANCE))
            fail($sformatf("%s: OUT %g V, expected %g V", what, out, value));
    endtask

    task automatic expect_nan(input string what);
        if (!dut.is_nan(out))
            fail($sformatf("%s: OUT %g V, not NaN", what, out));
    endtask

    initial begin

        // Held through sleep: 1 us delay, then 1 V/us. OUT moves on a 5 ns
        // grid, so a sample 2 ns after a grid point reads that point.
        iin = I_MID;
        #10000;
        en = 1'b1;
        #900;   expect_out("held wake at 0.9 us", 0.0);
        #202;   expect_out("held wake at 1.1 us", 0.1);
        #8898;  settled = out;
        expect_out("held wake settled", dut.settled_out(I_MID));

        // arriving with EN: 0.5 us delay
        en  = 1'b0;
        iin = 0.0;
        #10000;
        iin = I_MID;
        en  = 1'b1;
        #450;   expect_out("arriving wake at 0.45 us", 0.0);
        #152;   expect_out("arriving wake at 0.6 us", 0.1);
        #9398;  expect_out("arriving wake settled", settled);

        // supply shift, linear on each side of VDD_CHAR
        vdd = 1.62;  #5000;  expect_out("at 1.62 V", settled - 0.010);
        vdd = 1.71;  #5000;  expect_out("at 1.71 V", settled - 0.005);
        vdd = 1.98;  #5000;  expect_out("at 1.98 V", settled + 0.020);
        vdd = 1.89;  #5000;  expect_out("at 1.89 V", settled + 0.010);
        vdd = 1.8;   #5000;  expect_out("back at 1.8 V", settled);

        // a dip that the transistors ride through resumes at once
        vdd = 1.5;   #1000;  expect_nan("dip to 1.5 V");
        vdd = 1.8;   #1;     expect_out("back from 1.5 V", settled);

        // a deeper dip wakes from zero
        #5000;
        vdd = 1.0;   #1000;  expect_nan("dip to 1.0 V");
        vdd = 1.8;   #1;     expect_out("back from 1.0 V", 0.0);
        #10000;              expect_out("woken after 1.0 V", settled);

        // a bad supply gives NaN while disabled too
        en  = 1'b0;  #1;     expect_out("disabled", 0.0);
        vdd = 1.5;   #1;     expect_nan("disabled at 1.5 V");
        vdd = 1.8;   #1;     expect_out("disabled, back at 1.8 V", 0.0);

        $display("events_tb: PASS");
        $finish;
    end

endmodule
