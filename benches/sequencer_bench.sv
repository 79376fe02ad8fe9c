// Self-checking bench of the BLANS sequencer against a reference model held in the bench.
// It drives STROBE, TEST_EN and RSTN as a tester does, checks STATE and the arms after every event, and prints
// the number of failed checks as "failures = N".
`timescale 1ns / 1ps

module sequencer_bench;

    logic       test_en = 0;
    logic       strobe = 0;
    logic       rstn = 1;
    logic [5:1] arm;
    logic [2:0] state;

    sequencer dut (.test_en, .strobe, .rstn, .arm, .state);

    // Reference model
    int reference = 0;
    int checks = 0;
    int failures = 0;
    logic [2:0] forced_code;

    function automatic int next_code(int code, logic enable);
        return (!enable || code >= 5) ? 0 : code + 1;
    endfunction

    task automatic check(string step);
        logic [2:0] state_expected;
        logic [5:1] arm_expected;
        int arms_on;
        state_expected = test_en ? 3'(reference) : 3'd0;
        arm_expected = '0;
        if (test_en && reference >= 1 && reference <= 5)
            arm_expected[reference] = 1'b1;
        arms_on = $countones(arm);
        checks += 3;
        if (state !== state_expected) begin
            failures++;
            $display("FAIL %s: state %b, expected %b", step, state, state_expected);
        end
        if (arm !== arm_expected) begin
            failures++;
            $display("FAIL %s: arm %b, expected %b", step, arm, arm_expected);
        end
        // Arms one-hot, or all off
        if ($isunknown(arm) || arms_on > 1) begin
            failures++;
            $display("FAIL %s: arm %b is not one-hot", step, arm);
        end
    endtask

    // Tester timing: inputs steady 100 ns around each edge, 1 us between edges
    task automatic strobe_edge(string step);
        #100 strobe = 1;
        if (rstn)
            reference = next_code(reference, test_en);
        #1 check(step);
        #399 strobe = 0;
        #500 check({step, ", strobe low"});
    endtask

    task automatic reset_pulse(string step);
        #100 rstn = 0;
        reference = 0;
        #1 check({step, ", reset held"});
        #99 rstn = 1;
        #1 check({step, ", reset released"});
    endtask

    // Force an unused code into the register and let it go while reset releases.
    task automatic unused_code(logic [2:0] code);
        string step;
        step = $sformatf("code %0d", code);
        #100 rstn = 0;
        forced_code = code;
        #50 force dut.count = forced_code;
        #50 rstn = 1;
        #1 release dut.count;
        reference = code;
        #1 check({step, " held after release"});
        strobe_edge({step, ", next edge"});
        if (state !== 3'd0) begin
            failures++;
            $display("FAIL %s: the edge after it gives state %b", step, state);
        end
        checks++;
    endtask

    initial begin
        // Reset
        reset_pulse("reset in normal mode");
        strobe_edge("edge in normal mode");

        // Six STROBE edges, twice round
        #100 test_en = 1;
        #1 check("test mode entered");
        for (int round = 0; round < 2; round++)
            for (int k = 1; k <= 6; k++)
                strobe_edge($sformatf("round %0d edge %0d", round, k));

        // TEST_EN dropped mid-sequence
        strobe_edge("edge to state 1");
        strobe_edge("edge to state 2");
        #100 test_en = 0;
        #1 check("test mode left in state 2");
        #100 test_en = 1;
        #1 check("test mode again without an edge");
        #100 test_en = 0;
        strobe_edge("edge in normal mode clears");
        #100 test_en = 1;
        #1 check("test mode after the clearing edge");
        strobe_edge("edge to state 1 again");

        // RSTN between edges
        strobe_edge("edge to state 2 again");
        strobe_edge("edge to state 3");
        reset_pulse("reset in state 3");
        strobe_edge("edge after reset");

        // RSTN together with an edge
        strobe_edge("edge to state 2 before a reset edge");
        #100 rstn = 0;
        strobe = 1;
        reference = 0;
        #1 check("reset with an edge");
        #99 rstn = 1;
        #1 check("reset with an edge released");
        #299 strobe = 0;
        #500 check("reset with an edge, strobe low");
        strobe_edge("edge after the reset edge");

        // Reset held over an edge
        #100 rstn = 0;
        reference = 0;
        strobe_edge("edge under reset");
        #100 rstn = 1;
        #1 check("reset released after an edge");
        strobe_edge("first edge after a held reset");

        // Codes 6 and 7 through a reset release
        unused_code(3'd6);
        unused_code(3'd7);
        #100 test_en = 0;
        unused_code(3'd6);
        #100 test_en = 1;
        #1 check("test mode after unused codes");

        // Every state once more
        reset_pulse("final reset");
        for (int k = 1; k <= 6; k++)
            strobe_edge($sformatf("final edge %0d", k));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
