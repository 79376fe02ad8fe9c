// A failing sequencer for the logic runner's tests: rstn is sampled on strobe, so it does not clear at once.
`timescale 1ns / 1ps

module sequencer (
    input  logic       test_en,
    input  logic       strobe,
    input  logic       rstn,
    output logic [5:1] arm,
    output logic [2:0] state
);

    logic [2:0] count;

    always_ff @(posedge strobe) begin
        if (!rstn)
            count <= 3'd0;
        else if (!test_en || count >= 3'd5)
            count <= 3'd0;
        else
            count <= count + 3'd1;
    end

    // Decode
    assign state = test_en ? count : 3'd0;

    always_comb begin
        for (int k = 1; k <= 5; k++)
            arm[k] = test_en && (count == 3'(k));
    end

endmodule
