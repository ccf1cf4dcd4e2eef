// Charge-counting channel model
`timescale 1ns/1ps

module chargecount_model (
    input  logic az,
    input  logic sample,
    input  logic slow,
    input  logic clr,
    input  logic dump_en,
    output logic event_out
);

    // Parameters from the +params file
    real c_int;
    real v_ref;
    real v_th;
    real v_out_min;
    real v_out_max;
    real q_packet;
    real q_per_signal;
    real q_per_dark;
    real t_comp_rise;
    real t_comp_fall;
    real t_pulse;
    real t_recovery;
    real tau_settle;
    real residual_per_dark;
    real noise_dark;
    real dark_noise_at;
    real noise_packet;
    real noise_threshold;
    real in_sag;
    real u_t;

    localparam int PARAMETER_COUNT = 20;
    localparam real NEVER = -1.0;

    bit     loaded = 1'b0;
    bit     noise_on = 1'b1;
    integer noise_seed = 1;

    // Integrator state at state_time: OUT, the part of the dumps still to
    // settle, and the slope of OUT
    typedef enum {FREE, RESET, CLAMP_HIGH, CLAMP_LOW} mode_t;
    mode_t mode = FREE;
    real state_time = 0.0;
    real out = 0.0;
    real settling = 0.0;
    real slope = 0.0;

    // Currents
    real i_signal = 0.0;
    real i_dark = 0.0;
    real i_copy = 0.0;

    // Mean current of the charge packets. The packet grows linearly with the
    // input current, so with packets their mean current over a few dump
    // periods stands in for a DC signal.
    localparam real PACKET_AVERAGE_TIME = 20.0e-6;
    real packet_current = 0.0;
    real packet_time = 0.0;

    // Comparator
    bit  above = 1'b0;
    bit  comparator = 1'b0;
    bit  comparator_target = 1'b0;
    real comparator_due = NEVER;
    real threshold_offset = 0.0;

    // Monostable
    typedef enum {IDLE, PULSE, RECOVERY} monostable_t;
    monostable_t monostable = IDLE;
    real pulse_due = NEVER;
    real recovery_due = NEVER;

    // Dump record
    int  dumps = 0;
    real dumped = 0.0;

    // Wake-up plan
    int plan_token = 0;
    int wake_token = 0;

    // Sample as last seen
    logic sample_seen = 1'b0;

    initial event_out = 1'b0;

    // Random draws
    function automatic real uniform();
        logic [31:0] bits;
        bits = $random(noise_seed);
        return (real'(bits) + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal(input real sigma);
        real radius;
        if (!noise_on || sigma == 0.0)
            return 0.0;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return sigma * radius * $cos(6.283185307179586 * uniform());
    endfunction

    function automatic string parameter_name(input int index);
        string names[PARAMETER_COUNT] = '{
            "c_int", "v_ref", "v_th", "v_out_min", "v_out_max", "q_packet",
            "q_per_signal", "q_per_dark", "t_comp_rise", "t_comp_fall", "t_pulse",
            "t_recovery", "tau_settle", "residual_per_dark", "noise_dark",
            "dark_noise_at", "noise_packet", "noise_threshold", "in_sag", "u_t"};
        return names[index];
    endfunction

    // Store one parameter, returning its index or -1 for an unknown name
    function automatic int store(input string name, input real value);
        int index;
        index = -1;
        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (name == parameter_name(k)) index = k;
        case (index)
            0:  c_int = value;
            1:  v_ref = value;
            2:  v_th = value;
            3:  v_out_min = value;
            4:  v_out_max = value;
            5:  q_packet = value;
            6:  q_per_signal = value;
            7:  q_per_dark = value;
            8:  t_comp_rise = value;
            9:  t_comp_fall = value;
            10: t_pulse = value;
            11: t_recovery = value;
            12: tau_settle = value;
            13: residual_per_dark = value;
            14: noise_dark = value;
            15: dark_noise_at = value;
            16: noise_packet = value;
            17: noise_threshold = value;
            18: in_sag = value;
            19: u_t = value;
            default: ;
        endcase
        return index;
    endfunction

    // Skip blanks after a value; true at the end of its line or file
    function automatic bit line_ends(input int file);
        int character;
        do character = $fgetc(file);
        while (character == " " || character == "\t");
        return character == "\n" || character == "\r" || character == -1;
    endfunction

    // Read the parameter file and the seeds
    task automatic load();
        string path;
        string line;
        string name;
        bit    seen[PARAMETER_COUNT];
        real   value;
        int    file;
        int    index;
        int    seed;
        int    noise;

        if (loaded) return;
        loaded = 1'b1;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "chargecount_model: no +params=FILE");
        if ($value$plusargs("seed=%d", seed))
            noise_seed = seed;
        if ($value$plusargs("noise=%d", noise))
            noise_on = (noise != 0);

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "chargecount_model: cannot open parameter file %s", path);

        // Read "name value" lines; a line that starts with # is a comment
        foreach (seen[k]) seen[k] = 1'b0;
        while ($fscanf(file, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                void'($fgets(line, file));
                continue;
            end
            if ($fscanf(file, "%g", value) != 1 || !line_ends(file))
                $fatal(1, "chargecount_model: %s: the line of %s is not 'name value'", path, name);
            index = store(name, value);
            if (index < 0)
                $fatal(1, "chargecount_model: %s: unknown name %s", path, name);
            if (seen[index])
                $fatal(1, "chargecount_model: %s: %s given twice", path, name);
            seen[index] = 1'b1;
        end
        $fclose(file);

        // Check every name and the ranges
        foreach (seen[k])
            if (!seen[k])
                $fatal(1, "chargecount_model: %s has no %s", path, parameter_name(k));
        if (c_int <= 0.0 || dark_noise_at <= 0.0 || t_pulse <= 0.0 || u_t <= 0.0)
            $fatal(1, "chargecount_model: c_int, dark_noise_at, t_pulse and u_t must be positive");
        if (!(v_out_min < v_ref && v_ref < v_th && v_th < v_out_max))
            $fatal(1, "chargecount_model: levels must rise as v_out_min, v_ref, v_th, v_out_max");
        if (t_comp_rise < 0.0 || t_comp_fall < 0.0 || t_recovery < 0.0 || tau_settle < 0.0)
            $fatal(1, "chargecount_model: delays and tau_settle must not be negative");
        if (noise_dark < 0.0 || noise_packet < 0.0 || noise_threshold < 0.0)
            $fatal(1, "chargecount_model: noise terms must not be negative");

        out = v_ref;
        threshold_offset = normal(noise_threshold);
    endtask

    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    // Rate at which unsettled dumps pull OUT down, DT after state_time
    function automatic real pull(input real dt);
        if (tau_settle <= 0.0 || settling == 0.0) return 0.0;
        return settling / tau_settle * $exp(-dt / tau_settle);
    endfunction

    // OUT DT after state_time on the free trajectory
    function automatic real trajectory(input real dt);
        if (tau_settle <= 0.0 || settling == 0.0) return out + slope * dt;
        return out + slope * dt - settling * (1.0 - $exp(-dt / tau_settle));
    endfunction

    // Bring the state to the present time
    task automatic advance();
        real dt;
        real decay;
        dt = now() - state_time;
        if (dt <= 0.0) return;
        decay = (tau_settle > 0.0) ? $exp(-dt / tau_settle) : 0.0;
        case (mode)
            FREE: out = trajectory(dt);
            RESET: out = v_ref;
            default: ;
        endcase
        settling = settling * decay;
        if (settling < 1.0e-12 && settling > -1.0e-12) settling = 0.0;
        state_time = now();
        clamp();
    endtask

    // Hold OUT inside its swing; charge beyond it is lost
    task automatic clamp();
        real rate;
        if (mode == RESET) return;
        rate = slope - pull(0.0);
        if (out >= v_out_max && (mode == CLAMP_HIGH || rate > 0.0 || out > v_out_max)) begin
            out = v_out_max;
            mode = (rate > 0.0) ? CLAMP_HIGH : FREE;
        end else if (out <= v_out_min && (mode == CLAMP_LOW || rate < 0.0 || out < v_out_min)) begin
            out = v_out_min;
            mode = (rate < 0.0) ? CLAMP_LOW : FREE;
        end else begin
            mode = FREE;
        end
    endtask

    // Time from state_time until the free trajectory reaches LEVEL going
    // up (RISING) or down, or NEVER
    function automatic real crossing(input real level, input bit rising);
        real sign;
        real turn;
        real low;
        real high;
        real x;
        real step;
        real height;
        bit  bracketed;
        sign = rising ? 1.0 : -1.0;
        if (sign * (out - level) > 0.0) return 0.0;

        // Leave OUT resting on the level alone, or the plan would wake it every picosecond
        if (out == level && sign * (slope - pull(0.0)) > 0.0) return 0.0;

        // Solve a straight ramp directly
        if (tau_settle <= 0.0 || settling == 0.0) begin
            if (sign * slope <= 0.0) return NEVER;
            return (level - out) / slope;
        end

        // Look for a crossing before the one turning point of OUT
        low = 0.0;
        bracketed = 1'b0;
        if (slope != 0.0 && settling / (tau_settle * slope) > 1.0) begin
            turn = tau_settle * $ln(settling / (tau_settle * slope));
            if (sign * (trajectory(turn) - level) >= 0.0) begin
                high = turn;
                bracketed = 1'b1;
            end else begin
                low = turn;
            end
        end

        // Otherwise bracket one on the monotonic stretch after it
        if (!bracketed) begin
            if (slope == 0.0 ? sign * (out - settling - level) <= 0.0 : sign * slope <= 0.0)
                return NEVER;
            step = tau_settle;
            if (slope != 0.0 && (level - out + settling) / slope > step)
                step = (level - out + settling) / slope;
            high = low + step;
            for (int k = 0; sign * (trajectory(high) - level) < 0.0; k++) begin
                if (k == 200) return NEVER;
                step = 2.0 * step;
                high = low + step;
            end
        end

        // Refine by Newton's method kept inside the bracket
        x = high;
        for (int k = 0; k < 100; k++) begin
            height = sign * (trajectory(x) - level);
            if (height >= 0.0) high = x; else low = x;
            step = height / (sign * (slope - pull(x)));
            if (step < 1.0e-15 && step > -1.0e-15) break;
            x = x - step;
            if (!(x > low && x < high)) x = 0.5 * (low + high);
            if (high - low < 1.0e-15) break;
        end
        return x;
    endfunction

    // Time from state_time until a clamp lets OUT go, or NEVER
    function automatic real release_time();
        real rate;
        rate = slope - pull(0.0);
        if (tau_settle <= 0.0 || settling == 0.0 || slope == 0.0) return NEVER;
        if ((mode == CLAMP_HIGH && rate > 0.0 && slope < 0.0)
                || (mode == CLAMP_LOW && rate < 0.0 && slope > 0.0))
            return tau_settle * $ln(settling / (tau_settle * slope));
        return NEVER;
    endfunction

    // Schedule a wake-up at the next change the model makes by itself
    task automatic replan();
        real next;
        real candidate;
        real delay;
        next = NEVER;
        plan_token++;

        // Timers
        if (comparator_due != NEVER) next = comparator_due;
        if (pulse_due != NEVER && (next == NEVER || pulse_due < next)) next = pulse_due;
        if (recovery_due != NEVER && (next == NEVER || recovery_due < next)) next = recovery_due;

        // Crossings of the threshold and the swing
        if (mode == FREE) begin
            candidate = crossing(v_th + threshold_offset, !above);
            if (candidate != NEVER && (next == NEVER || state_time + candidate < next))
                next = state_time + candidate;
            candidate = crossing(v_out_max, 1'b1);
            if (candidate != NEVER && (next == NEVER || state_time + candidate < next))
                next = state_time + candidate;
            candidate = crossing(v_out_min, 1'b0);
            if (candidate != NEVER && (next == NEVER || state_time + candidate < next))
                next = state_time + candidate;
        end else if (mode != RESET) begin
            candidate = release_time();
            if (candidate != NEVER && (next == NEVER || state_time + candidate < next))
                next = state_time + candidate;
        end
        if (next == NEVER) return;

        // Round up to the 1 ps grid so that the change has happened on waking
        delay = $ceil((next - now()) * 1.0e12 - 1.0e-3);
        if (delay < 1.0) delay = 1.0;
        wake_token <= #(delay * 1.0e-3) plan_token;
    endtask

    function automatic bit due(input real time_due);
        return time_due != NEVER && time_due <= now() + 1.0e-13;
    endfunction

    // Follow OUT with the comparator's input and schedule its output
    function automatic bit compare();
        bit next_above;
        next_above = (mode != RESET) && (out >= v_th + threshold_offset);
        if (next_above == above) return 1'b0;
        above = next_above;
        if (!above) threshold_offset = normal(noise_threshold);

        // Swallow an input pulse shorter than the delay
        if (comparator_due != NEVER && comparator_target != above)
            comparator_due = NEVER;
        else if (comparator != above) begin
            comparator_target = above;
            comparator_due = now() + (above ? t_comp_rise : t_comp_fall);
        end
        return 1'b1;
    endfunction

    // Age the packets' mean current to now
    function automatic void age_packets();
        packet_current *= $exp(-(now() - packet_time) / PACKET_AVERAGE_TIME);
        packet_time = now();
    endfunction

    // Fire the monostable and start the dump
    task automatic fire();
        real charge;
        age_packets();
        charge = q_packet + q_per_signal * (i_signal + packet_current) + q_per_dark * i_dark
                 + normal(noise_packet);
        dumps++;
        dumped += charge;
        event_out = 1'b1;
        monostable = PULSE;
        pulse_due = now() + t_pulse;
        if (tau_settle > 0.0)
            settling += charge / c_int;
        else
            out -= charge / c_int;
        clamp();
    endtask

    // Settle every change due now, then plan the next
    task automatic update();
        bit changed;
        load();
        advance();
        for (int pass = 0; pass < 16; pass++) begin
            changed = 1'b0;
            if (due(comparator_due)) begin
                comparator = comparator_target;
                comparator_due = NEVER;
                changed = 1'b1;
            end
            if (due(pulse_due)) begin
                event_out = 1'b0;
                monostable = RECOVERY;
                recovery_due = pulse_due + t_recovery;
                pulse_due = NEVER;
                changed = 1'b1;
            end
            if (due(recovery_due)) begin
                monostable = IDLE;
                recovery_due = NEVER;
                changed = 1'b1;
            end
            if (compare()) changed = 1'b1;
            if (comparator && monostable == IDLE && dump_en === 1'b1 && mode != RESET) begin
                fire();
                changed = 1'b1;
            end
            if (!changed) break;
        end
        replan();
    endtask

    // IN sags by in_sag per ampere that the CTIA integrates, and the copier's
    // source follows it at 1/UT, so the copier answers every input current
    // with a share of its own and the integrated current is divided by this.
    function automatic real copier_share();
        return 1.0 + i_copy * in_sag / u_t;
    endfunction

    function automatic void set_slope();
        slope = (i_signal + i_dark - i_copy) / (c_int * copier_share());
    endfunction

    // Currents out of IN, in amperes
    task set_currents(input real signal, input real dark);
        load();
        advance();
        i_signal = signal;
        i_dark = dark;
        if (sample_seen === 1'b1) i_copy = i_dark;
        set_slope();
        clamp();
        update();
    endtask

    // Detector charge packet, in coulombs
    task deposit(input real charge);
        load();
        advance();
        age_packets();
        packet_current += charge / PACKET_AVERAGE_TIME;
        if (mode != RESET) begin
            out += charge / (c_int * copier_share());
            clamp();
        end
        update();
    endtask

    function real out_voltage();
        real value;
        real dt;
        dt = now() - state_time;
        case (mode)
            RESET: return v_ref;
            FREE: value = trajectory(dt);
            default: value = out;
        endcase
        if (value > v_out_max) return v_out_max;
        if (value < v_out_min) return v_out_min;
        return value;
    endfunction

    function int dump_count();
        return dumps;
    endfunction

    function real dumped_charge();
        return dumped;
    endfunction

    // Apply the control inputs
    task automatic control();
        load();
        advance();

        // Freeze the copied dark current at the end of the write
        if (sample_seen === 1'b1 && sample !== 1'b1)
            i_copy = i_dark * (1.0 - residual_per_dark)
                     + normal(noise_dark * $sqrt((i_dark < 0.0 ? -i_dark : i_dark) / dark_noise_at));
        if (sample === 1'b1) i_copy = i_dark;
        sample_seen = sample;
        set_slope();

        // Short Cint while az or clr is high
        if (az === 1'b1 || clr === 1'b1) begin
            mode = RESET;
            out = v_ref;
            settling = 0.0;
        end else if (mode == RESET) begin
            mode = FREE;
            out = v_ref;
        end
        clamp();
        update();
    endtask

    initial load();

    always @(az, sample, clr, dump_en) control();

    always @(wake_token)
        if (wake_token == plan_token) update();

endmodule
