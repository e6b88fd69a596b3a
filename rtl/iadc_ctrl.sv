`timescale 1ns/1ps

module iadc_ctrl (
    input  logic               clk,
    input  logic               pd,
    input  logic               dh,
    input  logic               dl,
    output logic               rst_next,
    output logic               hold_next,
    output logic               step2_next,
    output logic               pre_next,
    output logic signed [17:0] code,
    output logic               ready
);

    logic       pd_sync;
    logic       gated_clk;
    logic [6:0] running_index;
    logic       running_valid;

    // only the synchroniser runs in power-down
    iadc_sync sync (
        .clk(clk),
        .pd(pd),
        .pd_sync(pd_sync)
    );

    iadc_clock_gate clock_gate (
        .clk(clk),
        .enable(!pd_sync),
        .gated_clk(gated_clk)
    );

    iadc_sequencer sequencer (
        .clk(gated_clk),
        .pd_sync(pd_sync),
        .rst_next(rst_next),
        .hold_next(hold_next),
        .step2_next(step2_next),
        .pre_next(pre_next),
        .running_index(running_index),
        .running_valid(running_valid)
    );

    // the clock that ends at this edge is the one running before it
    iadc_accumulator accumulator (
        .clk(gated_clk),
        .pd_sync(pd_sync),
        .dh(dh),
        .dl(dl),
        .finished_index(running_index),
        .finished_valid(running_valid),
        .code(code),
        .ready(ready)
    );

endmodule
