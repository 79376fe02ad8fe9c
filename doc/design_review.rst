Design review
=============

The plan of BLANS was read against the specification by reviewers who had no part in it, before any circuit existed. A second reading of the plan and specification added one case later, and a review of the revised bank added findings 11 to 16. A third round after the drawn core and bank added findings 17 to 26, a review of the changes planned for them added findings 27 to 29, and a run of the test mode with a tester's port that is not exactly 50 ohm added findings 30 to 33. Findings 1 to 16 were worked by hand arithmetic or small numeric fits, not by simulation. Findings 17 to 33 come from single bench runs and numeric models in the reviewers' own copies of the built design. The plan was corrected for each. The last column says where the covering test or run stands today. Unless a row names another run, its figures come from the datasheet run (``doc/datasheet.rst``) on the extracted core and bank with capacitance only.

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
     - Superseded by findings 11 and 12. The states now surround Gamma_opt, with the through state 0.139 to 0.152 from it at the four corners (``extract``).
   * - 2
     - Typical tables used at the kit's corners (MIM and rppd 10% off together, switch Ron 1.4 times at ss_hot) moved Gamma_opt by 0.16 to 0.22 in a bank of mixed R and C arms.
     - blocks the Gamma_opt row
     - Mostly lossless MIM arms with at most one mild RC arm, Ron under 10% of each arm, no state below -3 dB of available gain, chosen by the selection script on the kit's corner data.
     - ``tables/bank_select.txt``; the ``extract`` rows at all four corners.
     - Met at the four corners on the extracted core and bank, with a Fmin error of 0.072 dB and a Gamma_opt error of 0.065 at worst (ss_hot). The figures are in the results table of the README.
   * - 3
     - The buffer's Friis term from the typical table grows 2.5 to 4.4 times at ss_hot, where the core's gain falls, and adds up to 0.26 dB to Fmin.
     - costs most of the Fmin limit at ss_hot
     - The buffer is made quiet, under 0.005 in F at the core plane at tt and 0.01 at every corner.
     - ``extract`` prints the buffer term of each state from a .noise run beside the table's value, at each corner.
     - Met. The highest term over the six states is 0.0032 at tt and 0.0072 at ss_hot (``extract``), held by the project's rows ``buffer_term_tt`` and ``buffer_term``.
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
     - Met. The through state lies 0.139 to 0.152 from Gamma_opt, and S11 is -9.84 dB or lower at the four corners.
   * - 7
     - A tank of mostly MIM moves from 2.43 to 2.33 GHz at +10% MIM and leaves the 2.5 GHz edge 5 dB down.
     - costs gain margin, misses the ripple row
     - Ld of 4 to 7 nH with a parallel rppd for a loaded Q near 3, MIM at most half of the tank.
     - ``ac`` at all four corners (gain and ripple).
     - Met with Ld of 3.8 nH, with 0.32 to 0.60 dB of ripple at the four corners (``ac``).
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
     - Met at tt, 7.22 mW (``power``).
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
     - Met at the four corners on the extracted core and bank. The worst RMS errors are 0.071 dB in Fmin and 0.080 in Gamma_opt, 0.25% of honest readings are refused, and the hull margin is 0.052 or more. With wire resistance the margin falls to 0.048 at ss_cold (finding 29). At the crossings it is 0.057 or more (``make crossings``, ``doc/crossings.rst``).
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
     - Met. Every arm's Ron is 4.7 to 4.9% of its MIM's reactance, and the Gamma_opt error is 0.065 at worst (ss_hot).
   * - 15
     - A common MIM shift d scales every state's offset from the through state, and the fit reads it as Rn (1 + d)^2, about +21% and -19% at the 10% corners.
     - a budget no bank can meet
     - Rn is held to 5% at tt and 22% at the passive corners, is not used to choose the states, and the datasheet gives the bound.
     - ``extract`` prints Rn against the grid at every corner, with project rows.
     - Met at the four corners, 0.1% at tt and 14.3% at worst (ff_cold). At the crossing ss_bcs it is 23.9% (``make crossings``), listed as ``crossing_rn_error``.
   * - 16
     - mu on the RFIN-to-TESTOUT path was 1.0045 at ff_cold at 100 MHz, where TESTOUT was nearly lossless. The transient gain in ``whole`` and ``settle`` read 0.4 to 0.9 dB under ``ac`` because their steps grew to 1 ns.
     - a binding row at risk after extraction, and a bench error
     - A real low-frequency loss at TESTOUT for mu of at least 1.05, and tighter step control while the tone is on.
     - ``sp`` on the extracted circuit with a project row at 1.05; ``whole`` and ``settle`` against ``ac`` at tt.
     - Met. mu is 1.076 or more, and at tt ``whole`` reads 22.455 dB in normal mode against 22.447 and 22.465 dB from ``ac`` with TESTOUT open and at 50 ohm. ``settle`` reads 0.033 dB at worst (ff_cold).
   * - 17
     - The ``sp`` bench judged the path from RFIN to TESTOUT with a 50 ohm port on RFOUT, which swamped the tank. With RFOUT at the 250 fF mixer alone, mu of that path was 0.941 at 2.51 GHz at ff_cold and under 1 from 2.37 to 2.51 GHz in every state. The follower's drain current moved VDD through the 1 nH supply bondwire and reached the tank through Ld.
     - binding row missed
     - Every port is terminated as the chip uses it, and the follower's drain takes its own supply through 12 ohm of rppd with 80 pF of MIM.
     - ``sp`` at every corner with RFOUT at the mixer alone on the paths that do not end there, TESTOUT at 50 ohm in test mode and both open and at 50 ohm in normal mode, against the project's row of 1.05; ``ac`` and ``noise`` in normal mode with TESTOUT open and at 50 ohm.
     - Met. The lowest mu over every path, state and termination is 1.076 (ff_cold), and S11 is -9.84 dB or lower at the four corners (the datasheet run). The note "Test path unstable on the mixer load" in ``doc/failures.rst`` has the attempts and the follower's headroom.
   * - 18
     - The model's figures came from whole-chip runs in the fixture that judged it, and its compared source was one of the points its noise parameters were fitted to, so its NF agreement read 0.00000 at every corner. At 2.36 GHz it was off by up to 0.114 dB in NF and 0.96 dB in gain.
     - a check that cannot fail
     - ``model/parameters.py`` composes each case from block runs, the core's three-port and noise parameters at the core plane, each state's input network and the buffer, at 2.36, 2.44 and 2.5 GHz, and the Verilog-A interpolates between them. A fault on the model's own path is aimed at ``model_nf``.
     - ``model`` at every corner against the whole transistor circuit at the three frequencies and between them, with project rows at the band edges; the fault ``model_cascade``.
     - Met. ``model_nf`` reads 0.0029 to 0.0039 dB, the band-edge NF rows 0.0047 or less dB and every case, state and port within 0.016 dB (the datasheet run). The fault is caught.
   * - 19
     - Each arm's switch sources returned to VSS through thin Metal1 strips joined to the rail only at the bank's ends (6.8 to 8.7 ohm against Ron of 1.5 to 4.1 ohm), and Cdc's bottom plate had one small tab. The through state's available gain read -0.67 dB at tt with wire resistance against -0.17 dB with capacitance only.
     - lost margin the rows cannot see
     - Every switch row rises to a wide VSS strap under the rows, and Cdc is tapped along a whole side of each plate.
     - ``make rc-record``, outside CI, recorded in ``doc/layout.rst``.
     - Met. The through path holds 0.138 ohm, every arm's return and plate path is under a fifth of its Ron, and the through state's gain reads -0.252 dB at tt and -0.272 dB at ss_hot (``make rc-record`` on the commit of the datasheet run).
   * - 20
     - Guard bars cut M1's finger array every 15 fingers, so the end dummies sat beyond a bar and 6 of the 60 fingers bordered a bar. M2 had no dummies.
     - mismatch and edge effects not as drawn
     - M1 is one cell of 62 fingers with a dummy finger at each end inside one guard ring, and M2 one cell of 18 with its own end dummies.
     - ``signoff/lna_core.toml`` (DRC, LVS and its row); the mismatch rows of ``extract``.
     - Met. The core passes its configuration, and the mismatch rows read 0.075 dB in Fmin and 0.068 in Gamma_opt at worst over ten samples a corner (the datasheet run).
   * - 21
     - The rule script passed a Metal1 line whose edge carried 5 nm jogs at 0.200 um from a neighbour, and counted any P+ Activ outside an NWell as a substrate tie.
     - a rule measured wrongly
     - Runs are measured on merged metal with sub-grid steps smoothed, and a tie must carry a contact under Metal1.
     - Both layouts as tests in ``tests/test_measure_rules.py``, which fail on the earlier script.
     - The tests pass.
   * - 22
     - The off follower loaded the tank in normal mode, so the gain from the pad read 24.48 dB in normal mode against 27.19 dB in the test-mode through state.
     - lost normal-mode gain
     - In normal mode a PMOS ties the follower's source to its filtered supply, and Ld went from 4.1 to 3.8 nH to centre the tank again. Most of the difference was the supply feedback of finding 17, which the filter removed.
     - ``ac``, ``noise`` and ``whole`` in both modes at every corner; ``power`` at tt.
     - Met. Normal mode reads 22.46 dB and the test-mode through state 21.74 dB at 2.44 GHz and tt (``whole``), and supply power at tt is 7.22 mW against 7.45 mW before. In test mode the tank now peaks near 2.525 GHz at tt, which the datasheet states.
   * - 23
     - RFIN and TESTOUT have no ESD device, so Cdc ties the RFIN pad through Lg to M1's thin-oxide gate.
     - the part fails qualification
     - The kit's diodes on both RF pads with a supply clamp, counted in the input network from which the states and tables are made.
     - ``sp``, ``noise`` and ``extract`` with the diodes in place, and their layout.
     - Open, listed as ``esd_pads``.
   * - 24
     - M1 runs at a low current density and Cex adds 20 fF to each finger, so the effective fT is about 5.9 GHz and NF is about 1 dB above what the process reaches near 6 mA.
     - half the NF margin
     - Raise the through state's resistance arm by arm within its ceiling (finding 27) and lower Cex as far as the hull allows.
     - ``noise`` and the ``extract`` rows at every corner.
     - Open, listed as ``nf_geometry``. NF is 2.70 dB at tt and 3.28 dB at ss_hot (the datasheet run).
   * - 25
     - Resistor bodies extract as nets of their own tied off by a very large resistor, so their capacitance (16.8 fF on the tank's damping resistor) seemed to leave the RF nodes.
     - tank centre off by what the body holds
     - Find whether the kit's rppd model holds its body capacitance.
     - Reading the kit's rppd model, recorded in ``doc/layout.rst``.
     - Closed. The kit's rppd model carries its body capacitance, half at each end, so the floating body net that the extraction drops is a copy that would otherwise count twice, and no ``tool:`` row is needed.
   * - 26
     - A bank changed without its tables passed CI, the logic runner's failing paths were never exercised, the buffer term differed between two runs, and the cascode bias PMOS ran in triode at ss_hot.
     - weak checks, and a bias that follows the supply
     - The ``extract`` bench compares the bank's states at tt with the tables, failing sequencers are test cases, the buffer term's spread was found, and the PMOS has headroom.
     - ``tables_match`` at tt with the fault ``bank_mim_tables``; ``tests/test_logic.py`` with ``tests/cases/sequencer_broken.sv`` and ``sequencer_stuck.sv``; two ``extract`` runs of one commit; ``power`` and ``noise`` at ss_hot.
     - Met. ``tables_match`` reads 0.0000 at tt, the runs of one commit agree in every figure and the earlier figure came from an uncommitted tree, and the PMOS has 0.227 V against a Vdsat of 0.155 V at ss, 1.08 V and 85 C (``doc/failures.rst``).
   * - 27
     - Cutting the bank's off capacitance cannot bring the through state near 55 ohm. With the pad, the ESD and the drawn wiring, switches of no capacitance give 50.2 ohm, and Ron at 10% of each arm's reactance costs about 0.11 dB of RMS Fmin error at ss_hot.
     - the NF targets cannot be met this way
     - The ceiling is stated, Ron and off capacitance are budgeted arm by arm, and the NF targets are estimates.
     - The selection table at the four corners; ``noise`` at every corner.
     - Open with finding 24, listed as ``nf_geometry``.
   * - 28
     - A switched series element in the through path costs more NF in its Ron and capacitance than it recovers.
     - the lever fails
     - Dropped from the plan.
     - None needed.
     - Closed.
   * - 29
     - At tt each ohm between the pad and the core plane that the tables do not hold moves Fmin by 0.095 dB, Gamma_opt by 0.027 and Rn by 6.4%, and CI, which extracts capacitance only, cannot see it.
     - a bias CI cannot see
     - The through path holds under 0.3 ohm and each arm's return under a fifth of its Ron. CI stays with capacitance-only extraction, so ``make rc-record`` measures both outside CI after every layout change and its figures are recorded with the run.
     - ``make rc-record``, recorded in ``doc/layout.rst``.
     - Met in the record (``make rc-record`` on the commit of the datasheet run). Wire resistance is measured outside CI because every configuration in ``signoff/`` extracts capacitance only, as the plan sets, so a later layout change that brings resistance back is caught only when the record is run again. The record also makes the tester's tables (``tables/rc``) from the RC extraction and runs the ``extract`` rows on the RC-extracted amplifier with them. With them every extraction row holds on the RC-extracted amplifier except the hull margin at ss_cold, 0.048 against 0.05, which stands in the pending list as ``rc_record_extract``.
   * - 30
     - The extractor takes the tester's port as exactly 50 ohm. A port of 60 ohm (VSWR 1.2) at tt gives an Fmin error of 0.157 dB, Rn 45% off and 4.25% of honest readings refused.
     - the test mode fails on an ordinary production port
     - Tables as two-ports of the input network, with the tester's source reflection an input of the extractor.
     - ``extract`` rows with a VSWR 1.2 port in two phases at every corner; extractor tests with known answers.
     - Open, listed as ``tester_port``.
   * - 31
     - A reading window set from a few port phases refuses honest parts at other phases, about 10% at VSWR 1.2.
     - breaks the 1% refusal budget
     - The window shifts by the change the tables predict for the given reflection, and reflections beyond VSWR 1.3 are refused.
     - Extractor tests at every phase of the circle.
     - Open, listed as ``tester_port``.
   * - 32
     - A mismatched port moves the states off Gamma_opt. The hull margin at tt falls from 0.069 matched to 0.015 at VSWR 1.3.
     - budget missed at VSWR 1.3
     - The selection scores the hull and scatter over the whole VSWR 1.3 circle, and the bench runs the two worst phases at 1.2.
     - The selection table; the ``extract`` rows with a mismatched port.
     - Open, listed as ``tester_port``.
   * - 33
     - The noise source's hot and cold reflections differ, and 0.03 of difference moves Fmin by 0.05 to 0.06 dB at tt.
     - bias near the tt row with scatter
     - The datasheet gives the bias per 0.01 of difference and bounds it at 0.01, and the readings are uncorrected Y-factor figures at the stated reflection.
     - The datasheet's test-mode section.
     - Open, listed as ``tester_port``.
