// Event period bench
`timescale 1ns/1ps

module period_tb;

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

    real dark;
    real signal;
    real signal_on = 170e-6;
    real stop = 300e-6;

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

    always @(posedge event_line) $display("event %.9e", $realtime * 1.0e-9);
    always @(posedge ready) $display("ready %.9e", $realtime * 1.0e-9);

    initial begin
        // Read the currents and times
        if (!$value$plusargs("dark=%g", dark)) $fatal(1, "period_tb: no +dark=A");
        if (!$value$plusargs("signal=%g", signal)) $fatal(1, "period_tb: no +signal=A");
        void'($value$plusargs("signal_on=%g", signal_on));
        void'($value$plusargs("stop=%g", stop));
        if (!(signal_on >= 0.0 && stop > signal_on))
            $fatal(1, "period_tb: +stop must come after +signal_on");

        // Run dark, then add the signal
        dut.model.set_currents(0.0, dark);
        #12us rst_n = 1'b1;
        if (signal_on * 1.0e9 > $realtime) #(signal_on * 1.0e9 - $realtime);
        dut.model.set_currents(signal, dark);
        #(stop * 1.0e9 - $realtime);
        $display("done");
        $finish;
    end

endmodule
