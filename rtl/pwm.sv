// Tri-level PWM for the current DAC
`timescale 1ns / 1ps

module pwm (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              running,
    input  logic [3:0]        slot,
    input  logic signed [4:0] d,
    output logic              dac_pos,
    output logic              dac_neg
);

    logic [4:0] next_slot;
    logic [4:0] width;
    logic       active;

    // Left-align the pulse in slots 1 to abs(d)
    assign next_slot = {1'b0, slot} + 5'd1;
    assign width     = d[4] ? 5'(-d) : 5'(d);
    assign active    = running && next_slot != 5'd16 && next_slot <= width;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_pos <= 1'b0;
            dac_neg <= 1'b0;
        end else begin
            dac_pos <= active && !d[4];
            dac_neg <= active && d[4];
        end
    end

endmodule
