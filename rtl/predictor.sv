// IIR linear-prediction quantizer
`timescale 1ns / 1ps

module predictor #(
    parameter int LIMIT    = 13,
    parameter int IN_RANGE = 10
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              update,
    input  logic              q,
    output logic signed [4:0] s,
    output logic signed [4:0] d,
    output logic              code_valid,
    output logic              overflow
);

    logic signed [5:0] step;
    logic signed [5:0] sum;
    logic signed [4:0] s_next;

    // Saturate the accumulator at +-LIMIT
    assign step = q ? 6'sd1 : -6'sd1;
    assign sum  = 6'(s) + step;
    always_comb begin
        if (sum > 6'(LIMIT))       s_next = 5'(LIMIT);
        else if (sum < -6'(LIMIT)) s_next = -5'(LIMIT);
        else                       s_next = 5'(sum);
    end

    // Update s and d = s + q once per sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s          <= '0;
            d          <= '0;
            code_valid <= 1'b0;
            overflow   <= 1'b0;
        end else begin
            code_valid <= update;
            if (update) begin
                s        <= s_next;
                d        <= 5'(6'(s_next) + step);
                overflow <= s_next > 5'(IN_RANGE) || s_next < -5'(IN_RANGE);
            end
        end
    end

endmodule
