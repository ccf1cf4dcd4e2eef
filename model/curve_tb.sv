// Counting curve bench
`timescale 1ns/1ps

module curve_tb;

    localparam real ELECTRON = 1.602176634e-19;

    // Packet sizes in CdTe, 15 to 37 keV
    localparam real ELECTRONS_MIN = 3400.0;
    localparam real ELECTRONS_MAX = 8400.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sync = 1'b0;
    logic       event_line;
    logic       az;
    logic       sample;
    logic       slow;
    logic       clr;
    logic       dump_en;
    logic       ready;
    logic [9:0] count;

    int     frames = 30;
    real    current_min = 10e-12;
    real    current_max = 5e-9;
    real    frame = 3e-3;
    real    dark = 1e-9;
    integer packet_seed = 1;

    real deposited;
    int  packets;

    // Charge on Cint at the clock edge before each SYNC, where the
    // controller splits the events between two frames
    localparam real CLOCK_LEAD = 50.0;
    real held_now = 0.0;
    real held_before = 0.0;
    real closed_start;
    real closed_end;

    chargecount_channel dut (
        .clk(clk),
        .rst_n(rst_n),
        .sync(sync),
        .ready(ready),
        .count(count),
        .event_out(event_line),
        .az(az),
        .sample(sample),
        .slow(slow),
        .clr(clr),
        .dump_en(dump_en)
    );

    always #50 clk = ~clk;

    function automatic real uniform();
        logic [31:0] bits;
        bits = $random(packet_seed);
        return (real'(bits) + 0.5) / 4294967296.0;
    endfunction

    function automatic real frame_current(input int index);
        if (frames == 1) return current_min;
        return current_min * (current_max / current_min) ** (real'(index) / real'(frames - 1));
    endfunction

    // Deposit Poisson packets at CURRENT for one frame from now
    task automatic send_packets(input real current);
        real start;
        real gap;
        real charge;
        real rate;
        start = $realtime;
        rate = current / (0.5 * (ELECTRONS_MIN + ELECTRONS_MAX) * ELECTRON) * 1.0e-9;
        deposited = 0.0;
        packets = 0;
        forever begin
            gap = -$ln(uniform()) / rate;
            if ($realtime + gap >= start + frame * 1.0e9) break;
            #(gap);
            charge = (ELECTRONS_MIN + (ELECTRONS_MAX - ELECTRONS_MIN) * uniform()) * ELECTRON;
            dut.model.deposit(charge);
            deposited += charge;
            packets++;
        end
        #(start + frame * 1.0e9 - $realtime);
    endtask

    function automatic real held_charge();
        return dut.model.c_int * dut.model.copier_share() * (dut.model.out_voltage() - dut.model.v_ref);
    endfunction

    task automatic pulse_sync();
        sync = 1'b1;
        #300;
        sync = 1'b0;
    endtask

    initial begin
        real closed_current;
        real closed_charge;
        int  closed_packets;
        int  seed;

        // Read the sweep
        void'($value$plusargs("frames=%d", frames));
        void'($value$plusargs("current_min=%g", current_min));
        void'($value$plusargs("current_max=%g", current_max));
        void'($value$plusargs("frame=%g", frame));
        void'($value$plusargs("dark=%g", dark));
        if ($value$plusargs("packet_seed=%d", seed)) packet_seed = seed;
        if (frames < 1 || current_min <= 0.0 || current_max < current_min || frame < 10e-6)
            $fatal(1, "curve_tb: the sweep needs frames >= 1, 0 < current_min <= current_max, frame >= 10 us");

        // Calibrate at the dark current
        dut.model.set_currents(0.0, dark);
        $display("packet %.9e", dut.model.q_packet + dut.model.q_per_dark * dark);
        #12us rst_n = 1'b1;
        for (int k = 0; ready !== 1'b1; k++) begin
            if (k == 3000) $fatal(1, "curve_tb: ready never rose");
            @(posedge clk);
        end
        $display("ready %.9e", $realtime * 1.0e-9);

        // Start on a whole 10 us, away from the clock edges, and note the
        // charge on Cint at the clock edge before it
        #(10000.0 - $realtime + 10000.0 * $floor($realtime / 10000.0) - CLOCK_LEAD);
        held_now = held_charge();
        #(CLOCK_LEAD);

        // Run the frames; each SYNC closes the frame before it
        for (int index = 0; index <= frames; index++) begin
            closed_current = (index > 0) ? frame_current(index - 1) : 0.0;
            closed_charge = deposited;
            closed_packets = packets;
            closed_start = held_before;
            closed_end = held_now;
            held_before = held_now;
            fork
                pulse_sync();
                if (index > 0) begin
                    #1us;
                    $display("frame %0d %.6e %.6e %.9e %0d %0d %.9e %.9e", index - 1, closed_current,
                             frame, closed_charge, count, closed_packets, closed_start, closed_end);
                end
                if (index < frames) begin
                    #(frame * 1.0e9 - CLOCK_LEAD);
                    held_now = held_charge();
                end
                if (index < frames) send_packets(frame_current(index));
            join
        end
        $display("done");
        $finish;
    end

endmodule
