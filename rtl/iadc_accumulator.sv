`timescale 1ns/1ps

// S1 = sum of (64 - j) D1[j] over j = 1 .. 63 by two cascaded sums, S2 = sum of D2,
// code = 32 S1 + S2 once the last step-2 decision is in
module iadc_accumulator (
    input  logic               clk,
    input  logic               pd_sync,
    input  logic               dh,
    input  logic               dl,
    input  logic [6:0]         finished_index,
    input  logic               finished_valid,
    output logic signed [17:0] code,
    output logic               ready
);

    localparam logic [6:0] LAST_WEIGHTED = 7'd63;
    localparam logic [6:0] FIRST_STEP2 = 7'd66;
    localparam logic [6:0] LAST_CLOCK = 7'd97;

    logic signed [1:0]  decision;
    logic signed [7:0]  first_sum;
    logic signed [12:0] second_sum;
    logic signed [6:0]  step2_sum;
    logic signed [7:0]  first_sum_next;
    logic signed [6:0]  step2_sum_next;

    // both comparators high is not a valid decision and counts as zero
    always_comb begin
        if (dh && !dl)
            decision = 2'sd1;
        else if (dl && !dh)
            decision = -2'sd1;
        else
            decision = 2'sd0;
    end

    assign first_sum_next = first_sum + 8'(decision);
    assign step2_sum_next = step2_sum + 7'(decision);

    always_ff @(posedge clk or posedge pd_sync) begin
        if (pd_sync) begin
            first_sum <= '0;
            second_sum <= '0;
            step2_sum <= '0;
            code <= '0;
            ready <= 1'b0;
        end else if (finished_valid) begin
            if (finished_index == 7'd0) begin
                first_sum <= '0;
                second_sum <= '0;
                step2_sum <= '0;
            end else if (finished_index <= LAST_WEIGHTED) begin
                first_sum <= first_sum_next;
                second_sum <= second_sum + 13'(first_sum_next);
            end else if (finished_index >= FIRST_STEP2) begin
                step2_sum <= step2_sum_next;
            end

            if (finished_index == LAST_CLOCK) begin
                code <= 18'(second_sum) * 18'sd32 + 18'(step2_sum_next);
                ready <= 1'b1;
            end
        end
    end

endmodule
