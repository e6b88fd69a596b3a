`timescale 1ns/1ps

// asserts with pd at once, releases on the second rising clk
module iadc_sync (
    input  logic clk,
    input  logic pd,
    output logic pd_sync
);

    logic pd_meta;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

endmodule
