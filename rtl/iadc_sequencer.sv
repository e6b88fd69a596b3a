`timescale 1ns/1ps

// Mode outputs name the clock that starts at the next rising clk.
// Clock indices: 0 reset, 1 to 64 step 1, 65 transfer, 66 to 97 step 2.
module iadc_sequencer (
    input  logic       clk,
    input  logic       pd_sync,
    output logic       rst_next,
    output logic       hold_next,
    output logic       step2_next,
    output logic       pre_next,
    output logic [6:0] running_index,
    output logic       running_valid
);

    localparam logic [6:0] TRANSFER = 7'd65;
    localparam logic [6:0] LAST_CLOCK = 7'd97;

    logic       started;
    logic [6:0] upcoming_index;
    logic [6:0] following_index;

    // index of the clock after the upcoming one
    always_comb begin
        if (!started || upcoming_index == LAST_CLOCK)
            following_index = 7'd0;
        else
            following_index = upcoming_index + 7'd1;
    end

    always_ff @(posedge clk or posedge pd_sync) begin
        if (pd_sync) begin
            started <= 1'b0;
            upcoming_index <= 7'd0;
            running_index <= 7'd0;
            running_valid <= 1'b0;
            rst_next <= 1'b0;
            hold_next <= 1'b0;
            step2_next <= 1'b0;
            pre_next <= 1'b1;
        end else begin
            started <= 1'b1;
            upcoming_index <= following_index;
            running_index <= upcoming_index;
            running_valid <= started;
            rst_next <= following_index == 7'd0;
            hold_next <= following_index >= TRANSFER;
            step2_next <= following_index > TRANSFER;
            pre_next <= 1'b0;
        end
    end

endmodule
