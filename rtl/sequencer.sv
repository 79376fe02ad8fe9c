// Source-state sequencer of the BLANS test mode.
// A 3-bit state register steps 0, 1, 2, 3, 4, 5 and back to 0 on each rising strobe edge while test_en is
// high, and rstn low clears it asynchronously. Codes 6 and 7 return to 0 on the next edge. With test_en low
// the arms are off, state reads 0 and the next strobe edge clears the register. Arm k is high in state k only.
`timescale 1ns / 1ps

module sequencer (
    input  logic       test_en,
    input  logic       strobe,
    input  logic       rstn,
    output logic [5:1] arm,
    output logic [2:0] state
);

    logic [2:0] count;

    always_ff @(posedge strobe or negedge rstn) begin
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
