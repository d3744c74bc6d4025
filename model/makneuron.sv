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

    localparam real I_FULL         = TABLE_LAST * TABLE_STEP;   // A
    localparam real VDD_MIN        = 1.62;                      // V
    localparam real VDD_MAX        = 1.98;                      // V
    localparam real SETTLE_BAND    = 1e-6;                      // V
    localparam real ARRIVAL_WINDOW = 100e-9;                    // s
    localparam real NS             = 1e-9;                      // s per time unit
    localparam real TICK           = 1e-12;                     // s, time precision

    // shape tables and their columns
    localparam int HELD     = 0;
    localparam int ARRIVING = 1;
    localparam int RISE     = 2;
    localparam int DELAY_AT   = 0;
    localparam int SLEW_AT    = 1;
    localparam int NATURAL_AT = 2;
    localparam int DAMPING_AT = 3;

    typedef enum {OFF, DELAY, MOVE, HOLD, FAULT} phase_t;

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

    // levels of the shape and supply tables
    function automatic int level_index(input real current);
        int k;
        k = 0;
        while (k < LEVEL_LAST - 1 && current >= level_point(k + 1)) k++;
        return k;
    endfunction

    function automatic real level_weight(input real current, input int k);
        real weight;
        weight = (current - level_point(k)) / (level_point(k + 1) - level_point(k));
        if (weight < 0.0) return 0.0;
        if (weight > 1.0) return 1.0;
        return weight;
    endfunction

    // OUT's shift from VDD_CHAR, linear in the supply on each side
    function automatic real supply_shift(input real current, input real supply);
        int  k;
        real weight, low, high;
        k      = level_index(clip(current));
        weight = level_weight(clip(current), k);
        low    = supply_low_point(k)  + weight * (supply_low_point(k + 1)  - supply_low_point(k));
        high   = supply_high_point(k) + weight * (supply_high_point(k + 1) - supply_high_point(k));
        if (supply < VDD_CHAR && VDD_CHAR > VDD_LOW)
            return low * (VDD_CHAR - supply) / (VDD_CHAR - VDD_LOW);
        if (supply > VDD_CHAR && VDD_HIGH > VDD_CHAR)
            return high * (supply - VDD_CHAR) / (VDD_HIGH - VDD_CHAR);
        return 0.0;
    endfunction

    function automatic real settled_at(input real current, input real supply);
        if (is_nan(current)) return not_a_number();
        return loaded(follower(interpolate(clip(current))) + supply_shift(current, supply));
    endfunction

    // at the present supply
    function automatic real settled_out(input real current);
        return settled_at(current, VDD - VSS);
    endfunction

    // -------------------------------------------------------------------------
    // Response shapes
    // -------------------------------------------------------------------------

    function automatic real shape_point(input int kind, input int k, input int column);
        case (kind)
            HELD:     return held_point(k, column);
            ARRIVING: return arrive_point(k, column);
            default:  return rise_point(k, column);
        endcase
    endfunction

    function automatic real shape_of(input int kind, input real current, input int column);
        int  k;
        real weight;
        k      = level_index(clip(current));
        weight = level_weight(clip(current), k);
        return shape_point(kind, k, column)
               + weight * (shape_point(kind, k + 1, column) - shape_point(kind, k, column));
    endfunction

    function automatic real up_point(input int column);
        case (column)
            DELAY_AT:   return UP_DELAY;
            SLEW_AT:    return UP_SLEW;
            NATURAL_AT: return UP_NATURAL;
            default:    return UP_DAMPING;
        endcase
    endfunction

    function automatic real down_point(input int column);
        case (column)
            DELAY_AT:   return DOWN_DELAY;
            SLEW_AT:    return DOWN_SLEW;
            NATURAL_AT: return DOWN_NATURAL;
            default:    return DOWN_DAMPING;
        endcase
    endfunction

    // A rising step from zero input takes the step-from-zero table at its
    // new input; one from 0.2 uA or more takes the between-level set. The
    // two are blended in between, which no run has measured.
    function automatic real step_shape(input int column, input real from, input real current,
                                       input bit rising);
        real weight;
        if (!rising) return down_point(column);
        weight = clip(from) / level_point(1);
        if (weight > 1.0) weight = 1.0;
        return shape_of(RISE, current, column)
               + weight * (up_point(column) - shape_of(RISE, current, column));
    endfunction

    // Error or velocity of natural^2 e'' + 2 damping natural e' + e = 0
    // after elapsed, from error and velocity.
    function automatic real free_response(input real error, input real velocity,
                                          input real natural, input real damping,
                                          input real elapsed, input bit want_velocity);
        real rate, decay, ringing, sine, envelope, c, s, spread, fast, slow, part, rest;
        rate = 1.0 / natural;
        if (damping < 1.0 - 1e-6) begin
            decay    = damping * rate;
            ringing  = rate * $sqrt(1.0 - damping * damping);
            sine     = (velocity + decay * error) / ringing;
            envelope = $exp(-decay * elapsed);
            c        = $cos(ringing * elapsed);
            s        = $sin(ringing * elapsed);
            if (want_velocity)
                return envelope * ((sine * ringing - decay * error) * c
                                   - (error * ringing + decay * sine) * s);
            return envelope * (error * c + sine * s);
        end
        if (damping <= 1.0 + 1e-6) begin
            envelope = $exp(-rate * elapsed);
            sine     = velocity + rate * error;
            if (want_velocity) return envelope * (velocity - rate * sine * elapsed);
            return envelope * (error + sine * elapsed);
        end
        spread = rate * $sqrt(damping * damping - 1.0);
        fast   = -damping * rate - spread;
        slow   = -damping * rate + spread;
        part   = (velocity - fast * error) / (slow - fast);
        rest   = error - part;
        if (want_velocity) return slow * part * $exp(slow * elapsed) + fast * rest * $exp(fast * elapsed);
        return part * $exp(slow * elapsed) + rest * $exp(fast * elapsed);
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

    // The present move starts at move_time from move_value and move_velocity
    // towards move_target. A step waits for its delay as the pending move.
    phase_t phase = OFF;
    real    now, level, target, wake_end, next_stop;
    int     wake_kind;
    real    sleep_input, input_time;
    real    move_time, move_value, move_velocity, move_target, move_input;
    real    move_slew, move_natural, move_damping;
    bit     pending;
    real    pending_time, pending_target, pending_input;
    real    pending_slew, pending_natural, pending_damping;
    bit     supply_away;
    real    supply_lowest, supply_highest;
    real    value_then, velocity_then, last_target, last_input;
    bit     rising;

    // Beyond 2 damping slew natural from its target a move slews at
    // move_slew, and it settles from there as the second-order system.
    function automatic real move_at(input real t, input bit want_velocity);
        real distance, sign, linear, ramp, elapsed;
        elapsed  = t - move_time;
        if (elapsed < 0.0) elapsed = 0.0;
        distance = move_target - move_value;
        sign     = (distance >= 0.0) ? 1.0 : -1.0;
        linear   = 2.0 * move_damping * move_slew * move_natural;
        if (magnitude(distance) <= linear)
            return (want_velocity ? 0.0 : move_target)
                   + free_response(move_value - move_target, move_velocity, move_natural,
                                   move_damping, elapsed, want_velocity);
        ramp = (magnitude(distance) - linear) / move_slew;
        if (elapsed < ramp)
            return want_velocity ? sign * move_slew : move_value + sign * move_slew * elapsed;
        return (want_velocity ? 0.0 : move_target)
               + free_response(-sign * linear, sign * move_slew, move_natural, move_damping,
                               elapsed - ramp, want_velocity);
    endfunction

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
        level       = 0.0;
        sleep_input = 0.0;
        input_time  = -1.0;
        pending     = 1'b0;
        supply_away = 1'b0;
        #0;

        forever begin
            // in two steps: Verilator 5 drops the fraction of a nanosecond
            // from $realtime * NS taken in one expression
            now = $realtime;
            now = now * NS;
            check_inputs;

            // sleep input, for the choice of wake shape
            if (EN === 1'b0 && IN != sleep_input) begin
                sleep_input = IN;
                input_time  = now;
            end

            // bad inputs, supply and disable
            if ($isunknown(EN)) begin
                level = not_a_number();
                phase = FAULT;
            end else if (!supply_ok(VDD - VSS)) begin
                if (!supply_away) begin
                    supply_lowest  = VDD - VSS;
                    supply_highest = VDD - VSS;
                end
                if (VDD - VSS < supply_lowest)  supply_lowest  = VDD - VSS;
                if (VDD - VSS > supply_highest) supply_highest = VDD - VSS;
                supply_away = EN;
                if (!EN) phase = OFF;
                level = not_a_number();
            end else if (!EN) begin
                level       = 0.0;
                phase       = OFF;
                supply_away = 1'b0;
            end else if (is_nan(IN)) begin
                level = not_a_number();
                phase = FAULT;
            end else begin

                // The transistors carry on through a dip down to
                // SUPPLY_RESUME, so the model resumes its move. A deeper
                // dip, or one above the range, wakes from zero.
                if (supply_away) begin
                    supply_away = 1'b0;
                    if (supply_lowest < SUPPLY_RESUME || supply_highest > VDD_MAX)
                        phase = FAULT;
                end

                // wake from zero
                if (phase == OFF || phase == FAULT) begin
                    wake_kind = (IN != sleep_input || now - input_time < ARRIVAL_WINDOW)
                                ? ARRIVING : HELD;
                    phase     = DELAY;
                    wake_end  = now + shape_of(wake_kind, IN, DELAY_AT);
                    pending   = 1'b0;
                end

                // Delays round to the time precision, so a delay ends
                // within half a tick of its end time.
                if (phase == DELAY && wake_end - now < TICK / 2) begin
                    move_time     = wake_end;
                    move_value    = 0.0;
                    move_velocity = 0.0;
                    move_target   = settled_out(IN);
                    move_input    = IN;
                    move_slew     = shape_of(wake_kind, IN, SLEW_AT);
                    move_natural  = shape_of(wake_kind, IN, NATURAL_AT);
                    move_damping  = shape_of(wake_kind, IN, DAMPING_AT);
                    phase         = MOVE;
                end

                if (phase == MOVE || phase == HOLD) begin

                    // pending step at the end of its delay
                    if (pending && pending_time - now < TICK / 2) begin
                        value_then    = move_at(pending_time, 1'b0);
                        velocity_then = move_at(pending_time, 1'b1);
                        move_time     = pending_time;
                        move_value    = value_then;
                        move_velocity = velocity_then;
                        move_target   = pending_target;
                        move_input    = pending_input;
                        move_slew     = pending_slew;
                        move_natural  = pending_natural;
                        move_damping  = pending_damping;
                        pending       = 1'b0;
                        phase         = MOVE;
                    end

                    // new step
                    target      = settled_out(IN);
                    last_target = pending ? pending_target : move_target;
                    last_input  = pending ? pending_input  : move_input;
                    if (target != last_target) begin
                        rising          = target > last_target;
                        pending_time    = now + step_shape(DELAY_AT, last_input, IN, rising);
                        pending_slew    = step_shape(SLEW_AT,    last_input, IN, rising);
                        pending_natural = step_shape(NATURAL_AT, last_input, IN, rising);
                        pending_damping = step_shape(DAMPING_AT, last_input, IN, rising);
                        pending_target  = target;
                        pending_input   = IN;
                        pending         = 1'b1;
                    end

                    // settling
                    level = move_at(now, 1'b0);
                    if (phase == MOVE && !pending
                        && magnitude(level - move_target) <= SETTLE_BAND
                        && magnitude(move_at(now, 1'b1)) * move_natural <= SETTLE_BAND) begin
                        move_time     = now;
                        move_value    = move_target;
                        move_velocity = 0.0;
                        phase         = HOLD;
                    end
                    if (phase == HOLD) level = move_target;
                end else
                    level = 0.0;
            end

            OUT = VSS + level;

            // Moves advance on a grid of TIME_STEP in absolute time, so
            // that samples taken on the grid see exact values.
            if (is_nan(level) || phase == OFF || phase == FAULT)
                @(IN or EN or VDD or VSS);
            else if (phase == DELAY)
                pause(wake_end - now);
            else if (phase == MOVE || pending) begin
                next_stop = ($floor(now / TIME_STEP + 1e-3) + 1.0) * TIME_STEP;
                if (pending && pending_time < next_stop) next_stop = pending_time;
                pause(next_stop - now);
            end else
                @(IN or EN or VDD or VSS);
        end
    end

endmodule
