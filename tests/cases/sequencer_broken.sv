// A sequencer that does not compile: its register is never declared.
module sequencer (
    input  logic       test_en,
    input  logic       strobe,
    input  logic       rstn,
    output logic [5:1] arm,
    output logic [2:0] state
);
    assign state = count;
endmodule
