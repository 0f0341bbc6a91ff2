// Slot sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic       running,
    output logic [3:0] slot,
    output logic       update,
    output logic       strobe,
    output logic       cmp_rst,
    output logic       int_rst
);

    logic [1:0] release_sync;
    logic       released;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end
    assign released = release_sync[1];

    // Count slots; the first cycle after reset opens at slot 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            slot    <= 4'd15;
            int_rst <= 1'b1;
            cmp_rst <= 1'b1;
        end else if (released) begin
            running <= 1'b1;
            slot    <= slot + 4'd1;
            int_rst <= 1'b0;
            cmp_rst <= 1'b0;
        end
    end

    // A decision is due at every slot 0 after the free first cycle
    assign update = running && slot == 4'd15;

    // Strobe from the falling edge in slot 15 to the falling edge in slot 0, so q is steady at the sampling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strobe <= 1'b0;
        else        strobe <= running && slot == 4'd15;
    end

endmodule
