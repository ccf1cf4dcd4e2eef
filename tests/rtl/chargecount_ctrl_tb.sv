// Frame controller testbench
`timescale 1ns/1ps

module chargecount_ctrl_tb;

    localparam real PERIOD = 100.0;

    // Sequence points in clocks after the first edge that sees rst_n high
    localparam int SAMPLE_START = 50;
    localparam int WRITE_START  = 100;
    localparam int SLOW_START   = 1200;
    localparam int HOLD_START   = 1400;
    localparam int SLOW_END     = 1410;
    localparam int CLEAR_START  = 1450;
    localparam int ACQUIRE      = 1550;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sync = 1'b0;
    logic       event_in = 1'b0;
    logic       az;
    logic       sample;
    logic       slow;
    logic       clr;
    logic       dump_en;
    logic       ready;
    logic [9:0] count;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    bit watch_unknown = 1'b0;
    int edge_index = 0;

    chargecount_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .sync(sync),
        .event_in(event_in),
        .az(az),
        .sample(sample),
        .slow(slow),
        .clr(clr),
        .dump_en(dump_en),
        .ready(ready),
        .count(count)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) edge_index++;

    // Reduce with XOR because Icarus misreads $isunknown of a concatenation
    function automatic bit has_unknown(input logic [15:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    // Count cycles with an unknown output
    always @(negedge clk)
        if (watch_unknown && has_unknown({az, sample, slow, clr, dump_en, ready, count}))
            unknown_outputs++;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Step to a fixed point 30 ns after a rising clock edge
    task automatic after_edges(input int edges);
        repeat (edges) @(posedge clk);
        #30;
    endtask

    task automatic pulse_event(input real high_ns, input real low_ns);
        event_in = 1'b1;
        #(high_ns);
        event_in = 1'b0;
        #(low_ns);
    endtask

    task automatic pulse_sync(input real high_ns);
        sync = 1'b1;
        #(high_ns);
        sync = 1'b0;
    endtask

    // Send events of 300 ns every 600 ns
    task automatic send_events(input int number);
        repeat (number) pulse_event(300, 300);
    endtask

    // Close a frame with a 300 ns sync and wait until count has moved
    task automatic close_frame;
        after_edges(1);
        pulse_sync(300);
        after_edges(4);
    endtask

    // Record the edge of each output transition
    int az_edges[$];
    int sample_edges[$];
    int slow_edges[$];
    int clr_edges[$];
    int dump_edges[$];
    int ready_edges[$];
    logic [5:0] last_phase;
    bit record_phase = 1'b0;

    always @(negedge clk) begin
        if (record_phase) begin
            if (az !== last_phase[5])      az_edges.push_back(edge_index);
            if (sample !== last_phase[4])  sample_edges.push_back(edge_index);
            if (slow !== last_phase[3])    slow_edges.push_back(edge_index);
            if (clr !== last_phase[2])     clr_edges.push_back(edge_index);
            if (dump_en !== last_phase[1]) dump_edges.push_back(edge_index);
            if (ready !== last_phase[0])   ready_edges.push_back(edge_index);
        end
        last_phase = {az, sample, slow, clr, dump_en, ready};
    end

    // List the transition edges of one output against reset release
    function automatic string edges_text(input string name, input int first);
        string text;
        text = {name, " edges at"};
        if (name == "az")
            foreach (az_edges[i]) text = {text, $sformatf(" %0d", az_edges[i] - first)};
        else if (name == "sample")
            foreach (sample_edges[i]) text = {text, $sformatf(" %0d", sample_edges[i] - first)};
        else if (name == "slow")
            foreach (slow_edges[i]) text = {text, $sformatf(" %0d", slow_edges[i] - first)};
        else if (name == "clr")
            foreach (clr_edges[i]) text = {text, $sformatf(" %0d", clr_edges[i] - first)};
        else if (name == "dump_en")
            foreach (dump_edges[i]) text = {text, $sformatf(" %0d", dump_edges[i] - first)};
        else
            foreach (ready_edges[i]) text = {text, $sformatf(" %0d", ready_edges[i] - first)};
        return text;
    endfunction

    // Record the synchronised event and frame edges
    int event_cycles[$];
    int frame_cycles[$];

    always @(negedge clk) begin
        if (dut.event_edge) event_cycles.push_back(edge_index);
        if (dut.frame_edge) frame_cycles.push_back(edge_index);
    end

    task automatic reset_and_acquire(output int first);
        rst_n = 1'b0;
        after_edges(5);
        rst_n = 1'b1;
        first = edge_index + 1;
        wait (ready === 1'b1);
        after_edges(2);
    endtask

    // Run one boundary case, in which the raw event edge leads the raw sync
    // edge by offset clocks
    task automatic boundary_case(input int offset, input string name);
        int before_count;
        int after_count;
        int expect_old;
        int expect_new;
        int event_cycle;
        int frame_cycle;

        before_count = 4;
        after_count = 3;
        close_frame();
        send_events(before_count);
        after_edges(3);

        event_cycles.delete();
        frame_cycles.delete();
        fork
            begin
                if (offset > 0) after_edges(offset);
                pulse_sync(300);
            end
            begin
                if (offset < 0) after_edges(-offset);
                pulse_event(300, 300);
            end
        join
        if (offset < 0) after_edges(1);
        after_edges(4);

        event_cycle = event_cycles.size() == 1 ? event_cycles[0] : -1000;
        frame_cycle = frame_cycles.size() == 1 ? frame_cycles[0] : 1000;
        check(event_cycle - frame_cycle == -offset,
              {name, " stimulus lands as intended"},
              $sformatf("%0d event edges, first in cycle %0d, %0d frame edges, first in cycle %0d",
                        event_cycles.size(), event_cycle, frame_cycles.size(), frame_cycle));

        send_events(after_count);
        after_edges(3);

        expect_old = before_count + (offset > 0 ? 1 : 0);
        expect_new = after_count + (offset > 0 ? 0 : 1);
        check(count == expect_old, {name, " ending frame count"},
              $sformatf("count %0d, expected %0d", count, expect_old));
        close_frame();
        check(count == expect_new, {name, " next frame count"},
              $sformatf("count %0d, expected %0d", count, expect_new));
    endtask

    // Close a frame with a 200 ns sync raised PHASE_NS after a clock edge,
    // then close an empty one after 200 ns low, and count the next frame
    task automatic shortest_sync(input real phase_ns, input string name);
        send_events(5);
        @(posedge clk);
        #(phase_ns);
        frame_cycles.delete();
        pulse_sync(200);
        after_edges(1);
        check(count == 5, {name, ": moves the count"},
              $sformatf("count %0d, expected 5", count));
        #(phase_ns + 200 - 130);
        pulse_sync(200);
        after_edges(4);
        check(frame_cycles.size() == 2, {name, ": two pulses 200 ns apart close two frames"},
              $sformatf("%0d frame edges", frame_cycles.size()));
        check(count == 0, {name, ": the frame between them is empty"},
              $sformatf("count %0d", count));
        send_events(6);
        close_frame();
        check(count == 6, {name, ": frame after it"},
              $sformatf("count %0d", count));
    endtask

    initial begin
        int first;
        int held;
        bit steady;

        rst_n = 1'b0;

        // Check outputs held in reset
        #1;
        check({az, sample, slow, clr, dump_en, ready, count} === {6'b100000, 10'd0},
              "outputs defined before the first clock",
              $sformatf("az %b sample %b slow %b clr %b dump_en %b ready %b count %b",
                        az, sample, slow, clr, dump_en, ready, count));
        after_edges(10);
        check({az, sample, slow, clr, dump_en, ready, count} === {6'b100000, 10'd0},
              "outputs defined in reset with the clock running",
              $sformatf("az %b sample %b slow %b clr %b dump_en %b ready %b count %b",
                        az, sample, slow, clr, dump_en, ready, count));

        // Send events during calibration, none may count
        fork
            begin
                rst_n = 1'b1;
                first = edge_index + 1;
                record_phase = 1'b1;
                @(posedge clk);
                #40;
                check(!has_unknown({az, sample, slow, clr, dump_en, ready, count}),
                      "outputs defined one clock after reset release",
                      $sformatf("az %b sample %b slow %b clr %b dump_en %b ready %b count %b",
                                az, sample, slow, clr, dump_en, ready, count));
                watch_unknown = 1'b1;
            end
            begin
                after_edges(20);
                send_events(40);
                wait (edge_index == first + HOLD_START);
                #30;
                send_events(20);
            end
        join
        wait (ready === 1'b1);
        after_edges(20);
        record_phase = 1'b0;

        // Check the calibration sequence against the clock
        check(sample_edges.size() == 2 && sample_edges[0] - first == SAMPLE_START,
              "sample rises 5 us after reset release",
              edges_text("sample", first));
        check(az_edges.size() == 1 && az_edges[0] - first == WRITE_START,
              "az falls 10 us after reset release, once",
              edges_text("az", first));
        check(sample_edges.size() == 2
              && sample_edges[1] - az_edges[0] == HOLD_START - WRITE_START,
              "dark write lasts 130 us",
              edges_text("sample", first));
        check(slow_edges.size() == 2 && slow_edges[0] - az_edges[0] == SLOW_START - WRITE_START,
              "loop capacitor joins 110 us into the write",
              edges_text("slow", first));
        check(slow_edges.size() == 2 && slow_edges[1] - sample_edges[1] == SLOW_END - HOLD_START,
              "loop capacitor leaves 1 us after the write switch opens",
              edges_text("slow", first));
        check(clr_edges.size() == 2 && clr_edges[0] - sample_edges[1] == CLEAR_START - HOLD_START,
              "hold without clear lasts 5 us",
              edges_text("clr", first));
        check(clr_edges.size() == 2 && clr_edges[1] - clr_edges[0] == ACQUIRE - CLEAR_START,
              "clear lasts 10 us and ends at acquisition",
              edges_text("clr", first));
        check(dump_edges.size() == 1 && dump_edges[0] - first == ACQUIRE,
              "dump_en rises 155 us after reset release",
              edges_text("dump_en", first));
        check(ready_edges.size() == 1 && ready_edges[0] - first == ACQUIRE,
              "ready rises with dump_en",
              edges_text("ready", first));
        check(count == 0, "count clear at acquisition start",
              $sformatf("count %0d", count));

        // Check that calibration events were not counted
        close_frame();
        check(count == 0, "events before ready not counted",
              $sformatf("count %0d", count));

        // Count a burst
        send_events(37);
        close_frame();
        check(count == 37, "burst of 37 events",
              $sformatf("count %0d", count));

        // Count a frame with no events
        after_edges(20);
        close_frame();
        check(count == 0, "empty frame",
              $sformatf("count %0d", count));

        // Saturate the counter with 250 ns pulses
        repeat (1100) pulse_event(250, 250);
        close_frame();
        check(count == 1023, "count saturates at 1023",
              $sformatf("count %0d", count));

        repeat (1023) pulse_event(250, 250);
        close_frame();
        check(count == 1023, "1023 events reach full scale",
              $sformatf("count %0d", count));

        repeat (1022) pulse_event(250, 250);
        close_frame();
        check(count == 1022, "1022 events stop below full scale",
              $sformatf("count %0d", count));

        // Close frames with the shortest sync, 200 ns high and 200 ns low
        shortest_sync(30, "shortest sync 30 ns after a clock edge");
        shortest_sync(80, "shortest sync 80 ns after a clock edge");

        // Hold a long sync while events go on
        send_events(9);
        after_edges(1);
        steady = 1'b1;
        fork
            pulse_sync(300);
            begin
                #10;
                send_events(3);
            end
            begin
                after_edges(4);
                held = count;
                repeat (20) begin
                    @(negedge clk);
                    if (count != held) steady = 1'b0;
                end
            end
        join
        check(held == 9 && steady, "300 ns sync moves the count once",
              $sformatf("count %0d after the edge, steady %0d", held, steady));
        send_events(2);
        check(count == 9, "count held until the next sync",
              $sformatf("count %0d", count));
        close_frame();
        check(count == 5, "frame after a 300 ns sync",
              $sformatf("count %0d", count));

        send_events(4);
        steady = 1'b1;
        after_edges(1);
        fork
            pulse_sync(1000);
            begin
                #10;
                send_events(2);
            end
            begin
                after_edges(4);
                held = count;
                repeat (20) begin
                    @(negedge clk);
                    if (count != held) steady = 1'b0;
                end
            end
        join
        check(held == 4 && steady, "1 us sync moves the count once",
              $sformatf("count %0d after the edge, steady %0d", held, steady));

        // Place an event edge around the frame edge
        boundary_case(1, "event one cycle before the frame edge");
        boundary_case(0, "event in the frame edge cycle");
        boundary_case(-1, "event one cycle after the frame edge");

        // Check asynchronous reset in acquisition
        send_events(7);
        after_edges(1);
        #20;
        watch_unknown = 1'b0;
        rst_n = 1'b0;
        #1;
        check({az, sample, slow, clr, dump_en, ready, count} === {6'b100000, 10'd0},
              "reset in acquisition clears the outputs at once",
              $sformatf("az %b sample %b slow %b clr %b dump_en %b ready %b count %b",
                        az, sample, slow, clr, dump_en, ready, count));
        after_edges(3);
        reset_and_acquire(first);
        watch_unknown = 1'b1;
        send_events(11);
        close_frame();
        check(count == 11, "counting after a second calibration",
              $sformatf("count %0d", count));

        check(unknown_outputs == 0, "no unknown output after reset release",
              $sformatf("%0d cycles with an unknown output", unknown_outputs));

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1);
        $finish(0);
    end

endmodule
