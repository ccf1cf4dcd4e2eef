// Channel reset testbench
`timescale 1ns/1ps

module logic_reset_tb;

    localparam real PERIOD = 100.0;

    // Acquisition start in clocks after the first edge that sees rst_n high
    localparam int ACQUIRE = 1550;

    // Currents (A) and frame length (ns)
    localparam real DARK    = 0.5e-9;
    localparam real NOMINAL = 2e-9;
    localparam real FRAME   = 200e3;

    localparam int RESET_CLOCKS = 5;
    localparam int REPORTED_UNKNOWNS = 20;
    localparam int EDGE_LIMIT = 20000;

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

    initial rst_n = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t %s: %s", $realtime, name, detail);
        end
    endtask

    // Reduce with XOR because Icarus misreads $isunknown of a concatenation
    task automatic sample_output(input string name, input logic [9:0] value);
        checks++;
        if ((^value) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED_UNKNOWNS)
                $display("UNKNOWN %t %s %b", $realtime, name, value);
        end
    endtask

    // Sample every output as a flop would on each clock edge
    int edge_index = 0;

    always @(posedge clk) begin
        edge_index++;
        if (edge_index > EDGE_LIMIT) begin
            $display("FAIL %t watchdog: %0d clocks without an end", $realtime, EDGE_LIMIT);
            $fatal(1, "logic_reset_tb: stopped by the watchdog");
        end
        sample_output("az", {9'd0, az});
        sample_output("sample", {9'd0, sample});
        sample_output("slow", {9'd0, slow});
        sample_output("clr", {9'd0, clr});
        sample_output("dump_en", {9'd0, dump_en});
        sample_output("ready", {9'd0, ready});
        sample_output("count", count);
        sample_output("event_out", {9'd0, event_out});
    end

    // Check the outputs that a reset holds
    task automatic check_held(input string name);
        check({az, sample, slow, clr, dump_en, ready, count} === {6'b100000, 10'd0}, name,
              $sformatf("az %b sample %b slow %b clr %b dump_en %b ready %b count %b",
                        az, sample, slow, clr, dump_en, ready, count));
    endtask

    // Raise SYNC for two clocks from mid-cycle and let count move
    task automatic pulse_sync;
        sync = 1'b1;
        #(2 * PERIOD);
        sync = 1'b0;
        #(2 * PERIOD);
    endtask

    // Count one frame between two SYNC rises at mid-cycle
    task automatic count_frame;
        @(posedge clk);
        #(PERIOD / 2);
        pulse_sync();
        #(FRAME - 4 * PERIOD);
        pulse_sync();
    endtask

    // Release reset 30 ns after a clock edge and wait for acquisition
    task automatic release_and_acquire;
        int first;
        @(posedge clk);
        #30;
        rst_n = 1'b1;
        first = edge_index + 1;
        wait (ready === 1'b1);
        check(edge_index == first + ACQUIRE, "acquisition starts on time",
              $sformatf("ready after %0d clocks", edge_index - first));
        #(PERIOD / 2);
        check(count == 0, "count clear at acquisition start", $sformatf("count %b", count));
    endtask

    initial begin
        int counted;

        $timeformat(-6, 3, " us", 12);

        // Power up in reset with the dark current on
        $display("logic_reset_tb: power-up");
        #10;
        dut.model.set_currents(0.0, DARK);
        repeat (5) @(posedge clk);
        #30;
        check_held("outputs held at power-up");
        release_and_acquire();
        dut.model.set_currents(NOMINAL, DARK);
        count_frame();
        counted = count;
        check(counted > 0, "counting after power-up", $sformatf("count %0d", counted));

        // Reset in the middle of a frame while counting
        $display("logic_reset_tb: reset in a frame");
        #(FRAME / 2);
        @(posedge clk);
        #30;
        rst_n = 1'b0;
        #1;
        check_held("outputs cleared at once by the reset");
        repeat (RESET_CLOCKS) @(posedge clk);
        #30;
        check_held("outputs held in the reset");
        check(event_out === 1'b0, "no EVENT in the reset", $sformatf("event_out %b", event_out));
        release_and_acquire();
        count_frame();
        check(count + 1 >= counted && count <= counted + 1, "frame after the reset",
              $sformatf("count %0d, %0d before the reset", count, counted));

        $display("unknown_outputs %0d", unknown_outputs);
        $display("failures %0d", failures);
        $display("checks %0d", checks);
        $finish(0);
    end

endmodule
