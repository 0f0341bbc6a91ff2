// camdelta channel logic
`timescale 1ns / 1ps

module camdelta_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    output logic       strobe,
    output logic       cmp_rst,
    output logic       int_rst,
    output logic       dac_pos,
    output logic       dac_neg,
    output logic [4:0] code,
    output logic       code_valid,
    output logic       overflow
);

    logic              running;
    logic [3:0]        slot;
    logic              update;
    logic signed [4:0] s;
    logic signed [4:0] d;

    sequencer sequencer (
        .clk, .rst_n, .running, .slot, .update, .strobe, .cmp_rst, .int_rst
    );

    predictor predictor (
        .clk, .rst_n, .update, .q, .s, .d, .code_valid, .overflow
    );

    pwm pwm (
        .clk, .rst_n, .running, .slot, .d, .dac_pos, .dac_neg
    );

    assign code = s;

endmodule
