// Channel logic testbench
`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 100.0;

    // Sequence points in clocks after the first edge that sees rst_n high
    localparam int SAMPLE_START = 50;
    localparam int WRITE_START  = 100;
    localparam int SLOW_START   = 1200;
    localparam int HOLD_START   = 1400;
    localparam int SLOW_END     = 1410;
    localparam int CLEAR_START  = 1450;
    localparam int ACQUIRE      = 1550;

    localparam int COUNT_FULL = 1023;

    // SYNC widths in clocks
    localparam int SYNC_WIDE   = 10;
    localparam int SYNC_NARROW = 2;

    // Currents (A) and frame length (ns)
    localparam real DARK     = 0.5e-9;
    localparam real NOMINAL  = 2e-9;
    localparam real PROBE    = 10e-9;
    localparam real HIGH     = 15e-9;
    localparam real OVERLOAD = 50e-9;
    localparam real FRAME    = 200e3;

    // Shortest EVENT high and low times (ns)
    localparam real EVENT_HIGH_MIN = 250.0;
    localparam real EVENT_LOW_MIN  = 200.0;

    localparam int EDGE_LIMIT = 120000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sync = 1'b0;
    logic       az;
    logic       sample;
    logic       slow;
    logic       clr;
    logic       dump_en;
    logic       ready;
    logic [9:0] count;
    logic       event_out;

    chargecount_channel dut (
        .clk(clk),
        .rst_n(rst_n),
        .sync(sync),
        .ready(ready),
        .count(count),
        .event_out(event_out),
        .az(az),
        .sample(sample),
        .slow(slow),
        .clr(clr),
        .dump_en(dump_en)
    );

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t %s: %s", $realtime, name, detail);
        end
    endtask

    // Model parameters that the expectations need, times in ns
    real c_int;
    real v_ref;
    real v_th;
    real v_out_max;
    real q_packet;
    real q_per_signal;
    real q_per_dark;
    real residual_per_dark;
    real t_comp_rise;
    real t_pulse;
    real t_recovery;
    real in_sag;
    real u_t;

    // Read the figures from the model's own parameter file
    task automatic read_parameters;
        string path;
        string line;
        string name;
        real value;
        int file;
        int fields;
        int found;
        int noise;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "logic_tb: +params=FILE is missing");
        if (!$value$plusargs("noise=%d", noise) || noise != 0)
            $fatal(1, "logic_tb: the event placement needs +noise=0");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_tb: cannot open %s", path);
        found = 0;
        while (!$feof(file)) begin
            line = "";
            fields = $fgets(line, file);
            fields = $sscanf(line, "%s %f", name, value);
            if (fields < 1 || name[0] == "#")
                continue;
            if (fields != 2)
                $fatal(1, "logic_tb: unparsed parameter line '%s'", line);
            found++;
            if (name == "c_int")                  c_int = value;
            else if (name == "v_ref")             v_ref = value;
            else if (name == "v_th")              v_th = value;
            else if (name == "v_out_max")         v_out_max = value;
            else if (name == "q_packet")          q_packet = value;
            else if (name == "q_per_signal")      q_per_signal = value;
            else if (name == "q_per_dark")        q_per_dark = value;
            else if (name == "residual_per_dark") residual_per_dark = value;
            else if (name == "t_comp_rise")       t_comp_rise = value * 1e9;
            else if (name == "t_pulse")           t_pulse = value * 1e9;
            else if (name == "t_recovery")        t_recovery = value * 1e9;
            else if (name == "in_sag")            in_sag = value;
            else if (name == "u_t")               u_t = value;
            else                                  found--;
        end
        $fclose(file);
        if (found != 13)
            $fatal(1, "logic_tb: %s holds %0d of the 13 figures the bench needs", path, found);
    endtask

    // Packet charge and net current at a signal current over the dark current
    function automatic real packet(input real signal);
        return q_packet + q_per_signal * signal + q_per_dark * DARK;
    endfunction

    // The copier answers IN's sag with a share of every input current
    function automatic real net_current(input real signal);
        return (signal + residual_per_dark * DARK)
               / (1.0 + DARK * (1.0 - residual_per_dark) * in_sag / u_t);
    endfunction

    // Mean events in LENGTH ns at a DC signal current
    function automatic real expected_events(input real signal, input real length);
        return length * 1e-9 * net_current(signal) / packet(signal);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Reference count: an EVENT or SYNC rise belongs to the clock edge that
    // first sees it high, and an event seen with the SYNC rise opens the new frame
    int edge_index = 0;
    int sync_edge = -1000;
    bit event_seen = 1'b0;
    bit sync_seen = 1'b0;
    int open_events = 0;
    int closed_events = 0;
    int dumps_last_edge = 0;
    int dumps_at_open = 0;
    int closed_dumps = 0;
    real charge_last_edge = 0.0;
    real charge_at_open = 0.0;
    real closed_charge = 0.0;
    logic [9:0] count_seen;
    bit ready_seen = 1'b0;
    int count_moves = 0;

    always @(posedge clk) begin
        edge_index++;
        if (edge_index > EDGE_LIMIT) begin
            $display("FAIL %t watchdog: %0d clocks without an end", $realtime, EDGE_LIMIT);
            $fatal(1, "logic_tb: stopped by the watchdog");
        end

        // Close the reference frame
        if (sync === 1'b1 && !sync_seen) begin
            closed_events = open_events;
            open_events = 0;
            sync_edge = edge_index;
            count_moves = 0;
            closed_dumps = dumps_last_edge - dumps_at_open;
            dumps_at_open = dumps_last_edge;
            closed_charge = charge_last_edge - charge_at_open;
            charge_at_open = charge_last_edge;
        end
        if (event_out === 1'b1 && !event_seen)
            open_events++;
        event_seen = (event_out === 1'b1);
        sync_seen = (sync === 1'b1);
        dumps_last_edge = dut.model.dump_count();
        charge_last_edge = dut.model.dumped_charge();

        // Check that count moves once, right after a SYNC rise
        if (ready_seen && ready === 1'b1 && count !== count_seen) begin
            count_moves++;
            check(edge_index - sync_edge <= 4 && count_moves == 1, "count moves only at a frame edge",
                  $sformatf("count %0d to %0d, %0d clocks after SYNC, move %0d of the frame",
                            count_seen, count, edge_index - sync_edge, count_moves));
        end
        count_seen = count;
        ready_seen = (ready === 1'b1);
    end

    // Check every EVENT pulse against the synchroniser
    real event_rise = -1.0e9;
    real event_fall = -1.0e9;
    int event_pulses = 0;
    int events_before_ready = 0;

    always @(event_out) begin
        if (event_out === 1'b1) begin
            event_pulses++;
            if (ready !== 1'b1)
                events_before_ready++;
            if (event_pulses > 1)
                check($realtime - event_fall >= EVENT_LOW_MIN, "EVENT low long enough",
                      $sformatf("low for %0.1f ns", $realtime - event_fall));
            event_rise = $realtime;
        end else if (event_out === 1'b0 && event_pulses > 0) begin
            check($realtime - event_rise >= EVENT_HIGH_MIN, "EVENT high long enough",
                  $sformatf("high for %0.1f ns", $realtime - event_rise));
            event_fall = $realtime;
        end
    end

    // Record the controller's synchronised edges for the boundary cases
    int event_cycles[$];
    int frame_cycles[$];

    always @(negedge clk) begin
        if (dut.ctrl.event_edge === 1'b1) event_cycles.push_back(edge_index);
        if (dut.ctrl.frame_edge === 1'b1) frame_cycles.push_back(edge_index);
    end

    // Record output transitions against reset release
    int first = 0;
    bit record_phase = 1'b0;
    logic [5:0] last_phase;
    string phase_text[6];
    string phase_names[6] = '{"az", "sample", "slow", "clr", "dump_en", "ready"};

    always @(negedge clk) begin
        logic [5:0] phase;
        phase = {az, sample, slow, clr, dump_en, ready};
        if (record_phase)
            for (int i = 0; i < 6; i++)
                if (phase[5 - i] !== last_phase[5 - i])
                    phase_text[i] = {phase_text[i], $sformatf(" %0d", edge_index - first)};
        last_phase = phase;
    end

    // Frame results
    real sync_time = 0.0;
    bit reference_valid = 1'b0;
    int counted;
    int reference;

    // Set the signal current over the dark current
    task automatic apply(input real signal);
        dut.model.set_currents(signal, DARK);
    endtask

    // Raise SYNC for WIDTH clocks, LENGTH ns after its last rise or at the
    // next mid-cycle if that has passed, and switch to the frame's SIGNAL
    // current with it. Then read count once it has moved.
    task automatic close_frame(input real length, input int width, input real signal);
        int expected;

        if (sync_time + length > $realtime) begin
            #(sync_time + length - $realtime);
        end else begin
            @(posedge clk);
            #(PERIOD / 2);
        end
        sync_time = $realtime;
        sync = 1'b1;
        apply(signal);
        fork
            begin
                #(width * PERIOD);
                sync = 1'b0;
            end
            #(4 * PERIOD);
        join
        counted = count;
        reference = closed_events;
        if (reference_valid) begin
            expected = reference > COUNT_FULL ? COUNT_FULL : reference;
            check(counted == expected, "count holds the frame's EVENT edges",
                  $sformatf("count %0d, %0d EVENT edges in the frame", counted, reference));
        end
        reference_valid = (ready === 1'b1);
    endtask

    // Check a frame against the mean of a DC current
    task automatic check_rate(input string name, input real signal, input real length);
        real expected;
        expected = expected_events(signal, length);
        check(magnitude(counted - expected) <= 1.0, name,
              $sformatf("count %0d, expected %0.2f", counted, expected));
    endtask

    // Sums over a stretch of frames
    int stretch_events;
    int stretch_dumps;
    real stretch_charge;
    real stretch_length;

    task automatic start_stretch;
        stretch_events = 0;
        stretch_dumps = 0;
        stretch_charge = 0.0;
        stretch_length = 0.0;
    endtask

    task automatic add_frame(input real length);
        stretch_events += reference;
        stretch_dumps += closed_dumps;
        stretch_charge += closed_charge;
        stretch_length += length;
    endtask

    // Compare a stretch's counts with the dumps and charge the model reports
    task automatic check_stretch(input string name, input real signal);
        real charge;
        real integrated;
        charge = packet(signal);
        integrated = net_current(signal) * stretch_length * 1e-9;
        check(stretch_events - stretch_dumps <= 1 && stretch_dumps - stretch_events <= 1,
              {name, ": EVENT edges match the model's dumps"},
              $sformatf("%0d EVENT edges, %0d dumps", stretch_events, stretch_dumps));
        check(stretch_dumps > 0
              && magnitude(stretch_charge / stretch_dumps - charge) <= 1e-3 * charge,
              {name, ": charge per dump is the packet"},
              $sformatf("%0.4g C in %0d dumps, packet %0.4g C", stretch_charge, stretch_dumps, charge));
        check(magnitude(stretch_charge - integrated) <= 1.1 * charge,
              {name, ": dumped charge is the integrated current"},
              $sformatf("dumped %0.4g C, integrated %0.4g C", stretch_charge, integrated));
    endtask

    // Fire one event from rest: a packet that lifts OUT a little over VTH
    task automatic fire;
        real charge;
        charge = (v_th + 0.3 * packet(0.0) / c_int - dut.model.out_voltage()) * c_int;
        if (charge < 0.0)
            charge = 0.0;
        dut.model.deposit(charge);
    endtask

    // Fire events 2 us apart
    task automatic place_events(input int number);
        repeat (number) begin
            fire();
            #2000;
        end
    endtask

    real latency;

    // Place one event edge OFFSET clock edges after the SYNC rise's edge
    task automatic boundary_case(input int offset, input int width, input string name);
        localparam int EARLY = 3;
        localparam int LATE = 2;
        real planned;
        int event_cycle;
        int frame_cycle;

        close_frame(0.0, width, 0.0);
        place_events(EARLY);

        // Plan SYNC and EVENT at mid-cycle, far enough ahead for the packet.
        // Rising clock edges fall at odd multiples of PERIOD / 2, so every
        // multiple of PERIOD lies mid-cycle.
        planned = ($floor($realtime / PERIOD) + 6.0 + $ceil(latency / PERIOD)) * PERIOD;
        event_cycles.delete();
        frame_cycles.delete();
        fork
            close_frame(planned - sync_time, width, 0.0);
            begin
                #(planned + offset * PERIOD - latency - $realtime);
                fire();
            end
        join
        check(counted == EARLY + (offset < 0 ? 1 : 0), {name, ": ending frame"},
              $sformatf("count %0d, expected %0d", counted, EARLY + (offset < 0 ? 1 : 0)));
        #3000;
        event_cycle = event_cycles.size() == 1 ? event_cycles[0] : -1000;
        frame_cycle = frame_cycles.size() == 1 ? frame_cycles[0] : 1000;
        check(event_cycle - frame_cycle == offset, {name, ": event lands as planned"},
              $sformatf("%0d event edges, first in cycle %0d, %0d frame edges, first in cycle %0d",
                        event_cycles.size(), event_cycle, frame_cycles.size(), frame_cycle));

        place_events(LATE);
        close_frame(0.0, width, 0.0);
        check(counted == LATE + (offset >= 0 ? 1 : 0), {name, ": next frame"},
              $sformatf("count %0d, expected %0d", counted, LATE + (offset >= 0 ? 1 : 0)));
    endtask

    initial begin
        real length;
        real highest;
        real excess;
        real expected;
        string expected_text[6];

        $timeformat(-6, 3, " us", 12);
        read_parameters();
        rst_n = 1'b0;

        // Power up with the dark current on
        #10;
        apply(0.0);
        repeat (10) @(posedge clk);
        #30;

        $display("logic_tb: calibration");
        rst_n = 1'b1;
        first = edge_index + 1;
        last_phase = {az, sample, slow, clr, dump_en, ready};
        record_phase = 1'b1;

        // Drive OUT over VTH in the hold, where dumps are off
        wait (edge_index == first + HOLD_START + 1);
        #30;
        apply(PROBE);
        wait (edge_index == first + CLEAR_START - 2);
        #30;
        check(dut.model.out_voltage() > v_th, "OUT passes VTH in the hold",
              $sformatf("OUT %0.3f V", dut.model.out_voltage()));
        wait (edge_index == first + CLEAR_START + 2);
        #30;
        apply(0.0);
        wait (ready === 1'b1);
        repeat (5) @(posedge clk);
        #30;
        record_phase = 1'b0;

        // Check the sequence points against the clock
        expected_text = '{$sformatf(" %0d", WRITE_START),
                          $sformatf(" %0d %0d", SAMPLE_START, HOLD_START),
                          $sformatf(" %0d %0d", SLOW_START, SLOW_END),
                          $sformatf(" %0d %0d", CLEAR_START, ACQUIRE),
                          $sformatf(" %0d", ACQUIRE),
                          $sformatf(" %0d", ACQUIRE)};
        for (int i = 0; i < 6; i++)
            check(phase_text[i] == expected_text[i], {phase_names[i], " moves at its sequence points"},
                  $sformatf("edges at%s, expected%s", phase_text[i], expected_text[i]));
        check(events_before_ready == 0, "no EVENT before acquisition",
              $sformatf("%0d EVENT pulses", events_before_ready));
        check(magnitude(dut.model.out_voltage() - v_ref) < 1e-3, "OUT at VREF when acquisition starts",
              $sformatf("OUT %0.4f V", dut.model.out_voltage()));
        check(count == 0, "count clear at acquisition start", $sformatf("count %0d", count));

        // Count frames at the nominal current
        $display("logic_tb: frames at 2 nA");
        close_frame(0.0, SYNC_WIDE, NOMINAL);
        close_frame(FRAME, SYNC_WIDE, NOMINAL);
        start_stretch();
        repeat (5) begin
            close_frame(FRAME, SYNC_WIDE, NOMINAL);
            check_rate("frame at 2 nA, wide SYNC", NOMINAL, FRAME);
            add_frame(FRAME);
        end
        repeat (5) begin
            close_frame(FRAME, SYNC_NARROW, NOMINAL);
            check_rate("frame at 2 nA, narrow SYNC", NOMINAL, FRAME);
            add_frame(FRAME);
        end
        check_stretch("frames at 2 nA", NOMINAL);

        // Measure the packet-to-EVENT delay at rest
        $display("logic_tb: events around the frame edge");
        close_frame(FRAME, SYNC_NARROW, 0.0);
        #20000;
        latency = -1.0;
        length = $realtime;
        fire();
        #2000;
        if (event_rise > length)
            latency = event_rise - length;
        check(latency >= 0.0 && magnitude(latency - t_comp_rise) <= 6.0,
              "EVENT follows a packet by the comparator delay",
              $sformatf("delay %0.1f ns, t_comp_rise %0.1f ns", latency, t_comp_rise));
        if (latency < 0.0)
            latency = t_comp_rise;

        // Place one event before, in and after the SYNC cycle
        boundary_case(-1, SYNC_WIDE, "wide SYNC, event one cycle before");
        boundary_case(0, SYNC_WIDE, "wide SYNC, event in the SYNC cycle");
        boundary_case(1, SYNC_WIDE, "wide SYNC, event one cycle after");
        boundary_case(-1, SYNC_NARROW, "narrow SYNC, event one cycle before");
        boundary_case(0, SYNC_NARROW, "narrow SYNC, event in the SYNC cycle");
        boundary_case(1, SYNC_NARROW, "narrow SYNC, event one cycle after");

        // Fill frames near and past full scale
        $display("logic_tb: saturation at 15 nA");
        close_frame(0.0, SYNC_NARROW, HIGH);
        close_frame(50e3, SYNC_NARROW, HIGH);
        start_stretch();
        length = $ceil(1000.0 * packet(HIGH) / net_current(HIGH) * 1e9 / PERIOD) * PERIOD;
        close_frame(length, SYNC_NARROW, HIGH);
        check(counted < COUNT_FULL && reference < COUNT_FULL, "frame of 1000 events stays below full scale",
              $sformatf("count %0d, %0d EVENT edges", counted, reference));
        check_rate("frame of 1000 events at 15 nA", HIGH, length);
        add_frame(length);
        length = $ceil(1100.0 * packet(HIGH) / net_current(HIGH) * 1e9 / PERIOD) * PERIOD;
        close_frame(length, SYNC_NARROW, HIGH);
        check(counted == COUNT_FULL && reference > COUNT_FULL, "frame of 1100 events saturates",
              $sformatf("count %0d, %0d EVENT edges", counted, reference));
        add_frame(length);
        check_stretch("frames at 15 nA", HIGH);
        close_frame(20e3, SYNC_NARROW, HIGH);
        check(counted < COUNT_FULL, "counter restarts after a full frame",
              $sformatf("count %0d", counted));

        // Overload the channel, then return to the nominal current
        $display("logic_tb: overload at 50 nA and recovery");
        close_frame(0.0, SYNC_WIDE, OVERLOAD);
        #(FRAME / 2);
        highest = 0.0;
        repeat (200) begin
            if (dut.model.out_voltage() > highest)
                highest = dut.model.out_voltage();
            #10;
        end
        check(magnitude(highest - v_out_max) < 1e-3, "OUT clamps in the overload",
              $sformatf("highest OUT %0.4f V", highest));
        close_frame(FRAME, SYNC_WIDE, NOMINAL);
        expected = FRAME / (t_pulse + t_recovery);
        check(magnitude(counted - expected) <= 0.02 * expected, "overload counts at the monostable's rate",
              $sformatf("count %0d, expected %0.1f", counted, expected));

        // Allow the first frame the charge above VTH that the clamp kept.
        // One more packet covers OUT's swing below VTH at the frame's end, and
        // one more an event that shares the SYNC rise's clock edge.
        excess = (v_out_max - v_th) * c_int / packet(NOMINAL);
        expected = expected_events(NOMINAL, FRAME);
        close_frame(FRAME, SYNC_WIDE, NOMINAL);
        check(counted >= expected - 1.0 && counted <= expected + excess + 2.0,
              "first frame after the overload",
              $sformatf("count %0d, expected %0.2f plus up to %0.2f", counted, expected, excess));
        start_stretch();
        repeat (3) begin
            close_frame(FRAME, SYNC_WIDE, NOMINAL);
            check_rate("frame after the overload", NOMINAL, FRAME);
            add_frame(FRAME);
        end
        check_stretch("frames after the overload", NOMINAL);

        // Compare the model's dumps with the EVENT pulses
        apply(0.0);
        #5000;
        check(dut.model.dump_count() == event_pulses, "one dump per EVENT pulse",
              $sformatf("%0d dumps, %0d EVENT pulses", dut.model.dump_count(), event_pulses));

        $display("failures %0d", failures);
        $display("checks %0d", checks);
        $finish(0);
    end

endmodule
