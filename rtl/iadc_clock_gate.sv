`timescale 1ns/1ps

// latch transparent while clk is low, then and, as in a clock-gating cell
module iadc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
