// Channel model with its controller
`timescale 1ns/1ps

module chargecount_channel (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync,
    output logic       ready,
    output logic [9:0] count,
    output logic       event_out,
    output logic       az,
    output logic       sample,
    output logic       slow,
    output logic       clr,
    output logic       dump_en
);

    chargecount_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .sync(sync),
        .event_in(event_out),
        .az(az),
        .sample(sample),
        .slow(slow),
        .clr(clr),
        .dump_en(dump_en),
        .ready(ready),
        .count(count)
    );

    chargecount_model model (
        .az(az),
        .sample(sample),
        .slow(slow),
        .clr(clr),
        .dump_en(dump_en),
        .event_out(event_out)
    );

endmodule
