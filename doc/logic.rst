Logic benches
=============

The sequencer (``rtl/sequencer.sv``) steps the bank through its six source states on STROBE. Two Icarus benches
check it at the register-transfer level, and ``benches/logic.py`` compiles and runs both, then prints their figures
for the ``logic`` bench of ``signoff/blans.toml`` and for ``make logic``. The runner fails when a bench does not
compile cleanly under ``-Wall``, does not reach ``$finish``, or prints a figure other than exactly once.

Self-checking bench
-------------------

``benches/sequencer_bench.sv`` drives the inputs as the tester does, with STROBE edges 1 us apart and TEST_EN and
RSTN steady for 100 ns around each edge. A reference model inside the bench steps its own code on every edge, and
after every event the bench compares STATE and the five arms with it. It also checks that at most one arm is on.

=============================================  ==========================================================
case                                           what is checked
=============================================  ==========================================================
reset, then an edge in normal mode             STATE 0 and every arm off
test mode, twelve edges                        the states 1 to 5 and the wrap to 0, twice round
TEST_EN dropped in state 2                     arms off at once, the state back when TEST_EN returns
                                               without an edge, cleared by an edge in normal mode
RSTN between edges                             cleared at once and held while low
RSTN low together with an edge                 the clear wins over the edge
an edge while RSTN is held low                 no step
codes 6 and 7 forced through a reset release   STATE shows the code with every arm off, and the next
                                               edge returns to 0, in test mode and in normal mode
=============================================  ==========================================================

The bench prints ``failures``, the number of failed checks, which the ``logic_bench`` row holds to 0.

Reset test
----------

``benches/sequencer_reset.sv`` starts with RSTN high and the register unknown, drives RSTN from 1 to 0, and then
samples the outputs under reset and after its release in both modes and after an edge. It prints
``reset_unknowns``, the number of unknown or floating output bits in those samples, which the ``logic_reset`` row
holds to 0. Before the fall of RSTN the bench sees 8 unknown bits (STATE and arm 5 with TEST_EN high), so it
starts from a register that really is unknown.

Results
-------

``signoff sim signoff/blans.toml logic --corner tt`` printed the following.

=================  ======  =====
figure             value   limit
=================  ======  =====
checks             255
failures           0       0
samples            7
reset_unknowns     0       0
=================  ======  =====

We ran the benches by hand on edited copies of the sequencer to see that they can fail. The planted fault
``tests/faults/skipped_state.patch`` (state 1 steps to state 3) gave 86 failures. A synchronous clear gave 12
failures and 40 reset unknowns, arms left on in normal mode gave 1 failure, STATE not gated by TEST_EN gave 2, and
codes 6 and 7 left to count on gave 3. Only the skipped state is kept as a planted fault, in ``signoff/blans.toml``.
