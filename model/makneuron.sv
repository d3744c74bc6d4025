// -----------------------------------------------------------------------------
// makneuron.sv  real-number model of the transresistance neuron
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module makneuron #(
    parameter real RLOAD     = 100e3,   // Ohm
    parameter real TIME_STEP = 5e-9     // s
) (
    input  real  VDD,                   // V
    input  real  VSS,                   // V
    input  real  IN,                    // A, into IN
    input  logic EN,
    output real  OUT                    // V
);

    // Corner figures, from the model bench
    `include "makneuron_params.svh"

    localparam real I_FULL      = TABLE_LAST * TABLE_STEP;   // A
    localparam real VDD_MIN     = 1.62;                      // V
    localparam real VDD_MAX     = 1.98;                      // V
    localparam real WAKE_BAND   = 0.01;                      // of the target
    localparam real SETTLE_BAND = 1e-6;                      // V
    localparam real NS          = 1e-9;                      // s per time unit
    localparam real TICK        = 1e-12;                     // s, time precision

    typedef enum {OFF, DELAY, WAKE, TRACK, FAULT} phase_t;

    // -------------------------------------------------------------------------
    // Transfer
    // -------------------------------------------------------------------------

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // A NaN by its bits: with the sign cleared, a NaN lies above infinity
    // (all-ones exponent, nonzero fraction). The test x != x reads the same
    // in IEEE 1800, but Verilator folds it to 0.
    function automatic bit is_nan(input real x);
        return ($realtobits(x) & 64'h7fff_ffff_ffff_ffff) > 64'h7ff0_0000_0000_0000;
    endfunction

    // |x|; $abs is not in IEEE 1800, so the model carries its own
    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real clip(input real current);
        if (current > I_FULL) return I_FULL;
        if (current < 0.0)    return 0.0;
        return current;
    endfunction

    function automatic real interpolate(input real current);
        real position;
        int  k;
        position = current / TABLE_STEP;
        k        = $rtoi(position);
        if (k > TABLE_LAST - 1) k = TABLE_LAST - 1;
        return vo_point(k) + (position - k) * (vo_point(k + 1) - vo_point(k));
    endfunction

    function automatic real follower(input real vo);
        return VO_MID + FOLLOWER_OFFSET + FOLLOWER_GAIN * (vo - VO_MID);
    endfunction

    // The follower was characterised into RLOAD_CHAR, so its Thevenin source
    // is recovered from that load before RLOAD is applied.
    function automatic real loaded(input real vf);
        real vth;
        vth = vf * (RLOAD_CHAR + ROUT) / RLOAD_CHAR;
        return vth * RLOAD / (RLOAD + ROUT);
    endfunction

    function automatic real settled_out(input real current);
        if (current != current) return not_a_number();
        return loaded(follower(interpolate(clip(current))));
    endfunction

    // -------------------------------------------------------------------------
    // Wake-up
    // -------------------------------------------------------------------------

    function automatic real mid_fraction(input real current);
        if (clip(current) >= I_MID) return 1.0;
        return clip(current) / I_MID;
    endfunction

    function automatic real wake_delay(input real current);
        return WAKE_DELAY_ZERO + (WAKE_DELAY_MID - WAKE_DELAY_ZERO) * mid_fraction(current);
    endfunction

    function automatic real wake_tau(input real current);
        return WAKE_TAU_ZERO + (WAKE_TAU_MID - WAKE_TAU_ZERO) * mid_fraction(current);
    endfunction

    function automatic real relax(input real start, input real target,
                                  input real elapsed, input real tau);
        return target + (start - target) * $exp(-elapsed / tau);
    endfunction

    // -------------------------------------------------------------------------
    // Input checks
    // -------------------------------------------------------------------------

    int   warning_count = 0;
    logic en_last       = 1'b0;
    bit   above, below, undefined, supply_bad;

    function automatic bit supply_ok(input real supply);
        return supply >= VDD_MIN && supply <= VDD_MAX;
    endfunction

    // Each excursion is reported once, when it begins.
    task check_inputs;
        if (IN > I_FULL && !above) begin
            $warning("makneuron: IN at %g A is above %g A and is clipped", IN, I_FULL);
            warning_count++;
        end
        if (IN < 0.0 && !below) begin
            $warning("makneuron: IN at %g A is negative and is clipped to 0", IN);
            warning_count++;
        end
        if (is_nan(IN) && !undefined) begin
            $warning("makneuron: IN is NaN, OUT is NaN");
            warning_count++;
        end
        if ($isunknown(EN) && EN !== en_last) begin
            $warning("makneuron: EN is %b, OUT is NaN", EN);
            warning_count++;
        end
        if (!supply_ok(VDD - VSS) && !supply_bad) begin
            $warning("makneuron: VDD - VSS at %g V is outside %g to %g V, OUT is NaN",
                     VDD - VSS, VDD_MIN, VDD_MAX);
            warning_count++;
        end

        above      = IN > I_FULL;
        below      = IN < 0.0;
        undefined  = is_nan(IN);
        en_last    = EN;
        supply_bad = !supply_ok(VDD - VSS);
    endtask

    // -------------------------------------------------------------------------
    // Dynamics
    // -------------------------------------------------------------------------

    phase_t phase = OFF;
    real    now, last, level, target, next_target, tau, wake_end;

    task pause(input real duration);
        fork
            #(duration / NS);
            @(IN or EN or VDD or VSS);
        join_any
        disable fork;
    endtask

    // The #0 lets the time-0 assignments of the enclosing bench land first,
    // so undriven start values are not reported.
    initial begin : dynamics
        level = 0.0;
        last  = 0.0;
        #0;

        forever begin
            // in two steps: Verilator 5 drops the fraction of a nanosecond
            // from $realtime * NS taken in one expression
            now = $realtime;
            now = now * NS;
            if (phase == WAKE || phase == TRACK)
                level = relax(level, target, now - last, tau);
            last = now;
            check_inputs;

            // bad inputs and disable
            if ($isunknown(EN) || !supply_ok(VDD - VSS)) begin
                level = not_a_number();
                phase = FAULT;
            end else if (!EN) begin
                level = 0.0;
                phase = OFF;
            end else if (is_nan(IN)) begin
                level = not_a_number();
                phase = FAULT;
            end else begin

                // wake from zero
                if (phase == OFF || phase == FAULT) begin
                    level    = 0.0;
                    phase    = DELAY;
                    wake_end = now + wake_delay(IN);
                    tau      = wake_tau(IN);
                end

                // Delays round to the time precision, so the wake delay ends
                // within half a tick of wake_end.
                if (phase == DELAY && wake_end - now < TICK / 2)
                    phase = WAKE;

                // settling
                next_target = settled_out(IN);
                if (phase == TRACK && next_target != target)
                    tau = STEP_TAU;
                target = next_target;
                if (phase == WAKE && magnitude(level - target) <= WAKE_BAND * magnitude(target))
                    phase = TRACK;
                if (phase == TRACK && magnitude(level - target) <= SETTLE_BAND)
                    level = target;
            end

            OUT = VSS + level;

            // wait
            if (phase == DELAY)
                pause(wake_end - now);
            else if ((phase == WAKE || phase == TRACK) && level != target)
                pause(TIME_STEP);
            else
                @(IN or EN or VDD or VSS);
        end
    end

endmodule
