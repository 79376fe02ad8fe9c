Design review
=============

The plan of BLANS was read against the specification by reviewers who had no part in it, before any circuit existed, a second reading of the plan and specification added one case later, a review of the revised bank added findings 11 to 16, a third round after the drawn core and bank added findings 17 to 26, and a review of the changes planned for them added findings 27 to 29. Findings 1 to 16 were worked by hand arithmetic or small numeric fits, not by simulation. Findings 17 to 29 come from single bench runs and numeric models in the reviewers' own copies of the built design. The plan was corrected for each. The last column says where the covering test or run stands today.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Where it stands
   * - 1
     - Every passive shunt arm moves the source admittance at the core plane into one sector that starts at the through state, so no bank of such arms surrounds Gamma_opt while the through state stays near it.
     - costs NF margin
     - We dropped the rule that the states surround Gamma_opt. The states are chosen by their extraction error at the four corners, and the through state stays within 0.15 of Gamma_opt.
     - The bank's selection table at the four corners; ``noise`` at every corner with the bank in place.
     - Superseded by findings 11 and 12. The states now surround Gamma_opt, with the through state 0.161 to 0.177 from it at the four corners (``extract``, extracted core and bank).
   * - 2
     - Typical tables used at the kit's corners (MIM and rppd 10% off together, switch Ron 1.4 times at ss_hot) moved Gamma_opt by 0.16 to 0.22 in a bank of mixed R and C arms.
     - blocks the Gamma_opt row
     - Mostly lossless MIM arms with at most one mild RC arm, Ron under 10% of each arm, no state below -3 dB of available gain, chosen by the selection script on the kit's corner data.
     - ``tables/bank_select.txt``; the ``extract`` rows at all four corners.
     - Met at the four corners on the extracted core and bank, with a Fmin error of 0.071 dB and a Gamma_opt error of 0.063 at worst (ss_hot). The figures are in the results table of the README.
   * - 3
     - The buffer's Friis term from the typical table grows 2.5 to 4.4 times at ss_hot, where the core's gain falls, and adds up to 0.26 dB to Fmin.
     - costs most of the Fmin limit at ss_hot
     - The buffer is made quiet, under 0.005 in F at the core plane at tt and 0.01 at every corner.
     - ``extract`` prints the buffer term of each state from a .noise run beside the table's value, at each corner.
     - Met. The highest term over the six states is 0.0029 at tt and 0.0076 at ss_hot (``extract``, extracted core and bank), held by the project's rows ``buffer_term_tt`` and ``buffer_term``.
   * - 4
     - Linear F given as dB fits the four-term model with a small residual, because any affine map of F fits it exactly, and gives a wrong Fmin.
     - silent wrong answer
     - The unit is in the column name (nf_db), and a window on the NF step from the through state to the lossiest state is set from the corner runs. The residual bound is set from the corner runs too.
     - Extractor tests with linear values as dB at corner-like values, dB as linear, and correct corner readings that must pass.
     - The window now lies on the reading of state 5 itself, keyed to the die temperature (finding 13). The tests pass (``tests/test_fit.py``, ``tests/test_corners.py``).
   * - 5
     - A wrong die temperature is absorbed with zero residual, and 85 read as kelvin gives a NaN Gopt that a plain ``gopt <= 0`` lets through.
     - a garbled set passes
     - Temperature in kelvin with the unit in the column name, refused outside 243 to 368 K. Every result is refused unless finite, and C/B - Bopt^2 is tested before the root.
     - Extractor tests at 85, 0 and 3000 (refused) and 10 K off (Fmin within 0.05 dB).
     - The tests pass (``tests/test_fit.py``).
   * - 6
     - With Lg near 6 nH for its loss, Gamma_opt at the core plane lies about 0.4 from a 50 ohm through state, which adds about 0.3 in F.
     - costs NF margin
     - W, Lg and Cdc are set as a compromise, with the through state within 0.15 of Gamma_opt and S11 near -10 dB at tt.
     - The 7 by 7 grid on the first-cut core at tt before the bank was sized; ``noise`` and ``sp`` at every corner.
     - Met on the extracted core and bank. The through state lies 0.161 to 0.177 from Gamma_opt, and S11 is -10.95 dB or lower at the four corners.
   * - 7
     - A tank of mostly MIM moves from 2.43 to 2.33 GHz at +10% MIM and leaves the 2.5 GHz edge 5 dB down.
     - costs gain margin, misses the ripple row
     - Ld of 4 to 7 nH with a parallel rppd for a loaded Q near 3, MIM at most half of the tank.
     - ``ac`` at all four corners (gain and ripple).
     - Met on the extracted core and bank with Ld of 4.1 nH, with 0.24 to 0.43 dB of ripple at the four corners (``ac``).
   * - 8
     - A settle transient with the carrier on throughout needs about 1.2 million steps, and one ngspice start a point adds 15 to 45 CPU-minutes.
     - a time-out fails the row
     - The tone is gated to short windows, the grid and the states each run in one ngspice session, and the settle bench sets its time-out.
     - The ``settle`` bench's time at each corner in the sign-off report; the whole sign-off run timed on 8 cores.
     - ``settle`` gates its tone into windows of 22 periods, takes steps of up to 4 ns between them and sets a 10 minute time-out. Each run's time is in its log, and the whole run's time is recorded in the README.
   * - 9
     - The power budget added 4.5 mA and 0.3 mA to 5.8 mA.
     - cosmetic
     - Restated as 4.8 mA and 5.8 mW.
     - ``power`` at tt.
     - Met at tt, 7.45 mW with the core of 60 RF fingers (``power``, extracted core and bank).
   * - 10
     - No sign-off row holds gain, NF, S11 and mu on the extracted circuit. If layout adds capacitance at the tank and cascode nodes and resistance in the bank, S11 or gain can miss at ss_hot while every locked row, judged on the schematic in the models configuration, stays green.
     - a release on the schematic alone
     - Once the core and bank are drawn, each gets a configuration of kind analog, and ``ac``, ``noise`` and ``sp`` run on the whole amplifier with both extracted netlists at every corner against the same limits. Until then the case stands on the pending list.
     - ``signoff/lna_core.toml`` and ``signoff/bank.toml``; every row of ``signoff/blans.toml`` with the ``[[cell]]`` entries of both blocks.
     - Closed. ``signoff/lna_core.toml`` and ``signoff/bank.toml`` pass DRC, LVS and their rows, and every row of ``signoff/blans.toml`` runs on both extracted blocks at every corner.
   * - 11
     - The six states of the first bank sit on one side of Gamma_opt (every Bs above Bopt, 6.0 to 20.7 mS against 1.04 mS at tt), so the fit extrapolates. The first circuit's simulated readings with 0.05 dB RMS of seeded scatter gave RMS errors of 0.22 dB in Fmin and 0.27 in Gamma_opt at tt, and the residual bound refused 41 to 61% of honest readings at the corners.
     - the test mode fails on a production tester
     - The through state is placed 0.15 to 0.25 from Gamma_opt on its inductive side, Gamma_opt lies at least 0.05 inside the hull of the six states at every corner, and the residual bound follows the tester's stated scatter.
     - Project rows on ``extract`` at every corner: RMS errors and the refused share under 0.05 dB of seeded scatter, and the hull margin.
     - Met at the four corners on the extracted core and bank. The worst RMS errors are 0.071 dB in Fmin and 0.077 in Gamma_opt, 0.25% of honest readings are refused, and the hull margin is 0.059 or more. At the crossings the margin falls to 0.046 at ff_hot_low, listed as ``crossing_hull_margin``.
   * - 12
     - Lossless arms behind Cdc reach only a wedge of full angle 2 atan(aG/(1 + aB)) from the through state, 18.5 degrees at 7.26 pF, and shunt capacitance behind the 1 nH bondwire never raises the source resistance above about 55 ohm while Ropt was 59 ohm.
     - the hull and scatter rows can't be met by moving Gamma_opt alone
     - Cdc is sized from the wedge first (about 5 pF or less), Ropt at the core plane is brought to 30 to 40 ohm with M1, and one RC arm at the core plane is allowed with its corner error scored.
     - ``tables/bank_select.txt`` with the wedge, hull margin and scatter figures at the four corners; the ``extract`` rows.
     - Done. Cdc is 3.85 pF, the RC arm opens the states to an 88 degree wedge, and a 1.22 pF gate-source MIM brings Ropt at the core plane to 26 ohm.
   * - 13
     - With far states the NF step from the through state to the lossiest state overlaps the step of linear F typed as dB, so the step window passes the misread and Fmin comes out 0.7 dB low with zero residual.
     - silent wrong answer
     - The extractor refuses on the through state's own reading, in a window keyed to the die temperature and set from the corner runs, including ff at 85 C.
     - Extractor tests with each corner's readings given linear as dB and dB as linear, and as they are.
     - The tests pass. The window lies on state 5, whose honest reading keeps misread input 1.0 dB or more outside it.
   * - 14
     - A switch Ron of 10% of its arm's reactance is a loss that the tables don't see. At 1.4 times Ron at ss_hot it alone moved Fmin by 0.077 dB and Gamma_opt by 0.072.
     - lost margin on a binding row
     - Each switch's Ron is bounded by its scored corner error, 3 to 5% of the reactance for the far arms, and the switches are sized before the through state is placed.
     - The selection table at ss_hot and ff_cold; ``gamma_opt_error`` at every corner.
     - Met. Every arm's Ron is 4.7 to 4.9% of its MIM's reactance, and the Gamma_opt error is 0.063 at worst (ss_hot).
   * - 15
     - A common MIM shift d scales every state's offset from the through state, and the fit reads it as Rn (1 + d)^2, about +21% and -19% at the 10% corners.
     - a budget no bank can meet
     - Rn is held to 5% at tt and 22% at the passive corners, is not used to choose the states, and the datasheet gives the bound.
     - ``extract`` prints Rn against the grid at every corner, with project rows.
     - Met at the four corners, 0.2% at tt and 14.8% at worst (ff_cold). At the crossing ss_bcs it is 24.3%, listed as ``crossing_rn_error``.
   * - 16
     - mu on the RFIN-to-TESTOUT path was 1.0045 at ff_cold at 100 MHz, where TESTOUT was nearly lossless. The transient gain in ``whole`` and ``settle`` read 0.4 to 0.9 dB under ``ac`` because their steps grew to 1 ns.
     - a binding row at risk after extraction, and a bench error
     - A real low-frequency loss at TESTOUT for mu of at least 1.05, and tighter step control while the tone is on.
     - ``sp`` on the extracted circuit with a project row at 1.05; ``whole`` and ``settle`` against ``ac`` at tt.
     - Met. mu is 1.068 or more on the extracted circuit, and at tt ``whole`` reads 0.014 dB under ``ac`` in normal mode, with ``settle`` within 0.05 dB of it (``doc/failures.rst``).
