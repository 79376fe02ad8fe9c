// Reset test of the BLANS sequencer: RSTN from 1 to 0 after power-up must leave no output unknown.
// Prints the number of unknown output bits seen from the fall of RSTN on as "reset_unknowns = N".
`timescale 1ns / 1ps

module sequencer_reset;

    logic       test_en = 1;
    logic       strobe = 0;
    logic       rstn = 1;
    logic [5:1] arm;
    logic [2:0] state;
    int samples = 0;
    int unknowns = 0;
    int before_reset = 0;

    sequencer dut (.test_en, .strobe, .rstn, .arm, .state);

    task automatic sample();
        samples++;
        unknowns += $countbits({arm, state}, 1'bx, 1'bz);
    endtask

    initial begin
        // Power-up: the register holds no value yet
        #100 before_reset = $countbits({arm, state}, 1'bx, 1'bz);

        // RSTN from 1 to 0, then each mode under reset and after release
        rstn = 0;
        #1 sample();
        #99 test_en = 0;
        #1 sample();
        #99 test_en = 1;
        #1 sample();
        #99 rstn = 1;
        #1 sample();
        #99 test_en = 0;
        #1 sample();
        #99 test_en = 1;
        #1 sample();
        #99 strobe = 1;
        #1 sample();

        $display("unknown bits before reset = %0d", before_reset);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
