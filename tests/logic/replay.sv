// Replay of comparator decisions into the channel logic
`timescale 1ns / 1ps

module replay;

    localparam real HALF_PERIOD = 3125.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       q = 1'b0;
    logic       strobe, cmp_rst, int_rst, dac_pos, dac_neg, code_valid, overflow;
    logic [4:0] code;

    int decisions[$];
    int decision_file, output_file, value, width, cycle;
    string decision_path, output_path;

    camdelta_logic dut (.*);

    always #HALF_PERIOD clk = ~clk;

    // Present the next decision at each strobe
    always @(posedge strobe) begin
        q <= decisions.size() > 0 && decisions.pop_front() > 0;
    end

    // Count DAC slots per cycle; report each cycle at its code
    always @(posedge clk) begin
        if (dac_pos) width++;
        if (dac_neg) width--;
        if (dac_pos && dac_neg) $fdisplay(output_file, "both");
    end

    always @(posedge clk) begin
        if (code_valid) begin
            $fdisplay(output_file, "%0d %0d %0d", $signed(code), overflow, width);
            width = 0;
            cycle++;
        end
    end

    initial begin
        if (!$value$plusargs("decisions=%s", decision_path) || !$value$plusargs("output=%s", output_path)) begin
            $display("replay: need +decisions= and +output=");
            $finish;
        end
        decision_file = $fopen(decision_path, "r");
        while ($fscanf(decision_file, "%d", value) == 1) decisions.push_back(value);
        $fclose(decision_file);
        output_file = $fopen(output_path, "w");
        width = 0;
        cycle = 0;

        // Release the reset between clock edges
        #(10 * HALF_PERIOD + 1000.0) rst_n = 1'b1;
        while (decisions.size() > 0) @(posedge clk);
        @(posedge code_valid);
        repeat (2) @(negedge clk);
        $fclose(output_file);
        $finish;
    end

endmodule
