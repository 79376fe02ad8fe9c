Design review
=============

The plan of BLANS was read against the specification by reviewers who had no part in it, before any circuit existed, and a second reading of the plan and specification added one case later. Each finding below was worked by hand arithmetic or small numeric fits, not by simulation, and the plan was corrected for it. The last column says where the covering test or run stands today.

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
     - The through state lies 0.142 from Gamma_opt at tt (``cells/bank_select.txt``). ``noise`` meets its row at the four corners on the schematic.
   * - 2
     - Typical tables used at the kit's corners (MIM and rppd 10% off together, switch Ron 1.4 times at ss_hot) moved Gamma_opt by 0.16 to 0.22 in a bank of mixed R and C arms.
     - blocks the Gamma_opt row
     - Mostly lossless MIM arms with at most one mild RC arm, Ron under 10% of each arm, no state below -3 dB of available gain, chosen by the selection script on the kit's corner data.
     - ``cells/bank_select.txt``; the ``extract`` rows at all four corners.
     - Met on the schematic at the four corners. The extraction errors are in the results table of the README.
   * - 3
     - The buffer's Friis term from the typical table grows 2.5 to 4.4 times at ss_hot, where the core's gain falls, and adds up to 0.26 dB to Fmin.
     - costs most of the Fmin limit at ss_hot
     - The buffer is made quiet, under 0.005 in F at the core plane at tt and 0.01 at every corner.
     - ``extract`` prints the buffer term of each state from a .noise run beside the table's value, at each corner.
     - The buffer's term is about 0.013 at tt and up to 0.028 at ss_hot, over the plan's target (listed as ``buffer_term``). The extraction rows are met because the table carries the term.
   * - 4
     - Linear F given as dB fits the four-term model with a small residual, because any affine map of F fits it exactly, and gives a wrong Fmin.
     - silent wrong answer
     - The unit is in the column name (nf_db), and a window on the NF step from the through state to the lossiest state is set from the corner runs. The residual bound is set from the corner runs too.
     - Extractor tests with linear values as dB at corner-like values, dB as linear, and correct corner readings that must pass.
     - The tests pass (``tests/test_fit.py``).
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
     - Met on the schematic. Gamma_opt is 0.09 from the 50 ohm through state with an ideal Cdc, and the bank's Cdc leaves 0.142.
   * - 7
     - A tank of mostly MIM moves from 2.43 to 2.33 GHz at +10% MIM and leaves the 2.5 GHz edge 5 dB down.
     - costs gain margin, misses the ripple row
     - Ld of 4 to 7 nH with a parallel rppd for a loaded Q near 3, MIM at most half of the tank.
     - ``ac`` at all four corners (gain and ripple).
     - Met on the schematic with Ld of 4.0 nH, after the buffer's load moved the tank (``doc/failures.rst``).
   * - 8
     - A settle transient with the carrier on throughout needs about 1.2 million steps, and one ngspice start a point adds 15 to 45 CPU-minutes.
     - a time-out fails the row
     - The tone is gated to short windows, the grid and the states each run in one ngspice session, and the settle bench sets its time-out.
     - The ``settle`` bench's time at each corner in the sign-off report; the whole sign-off run timed on 8 cores.
     - ``settle`` gates its tone into 25 ns windows and sets a 10 minute time-out. Each run's time is in its log (``rusage``), and the whole run's time is recorded in the README.
   * - 9
     - The power budget added 4.5 mA and 0.3 mA to 5.8 mA.
     - cosmetic
     - Restated as 4.8 mA and 5.8 mW.
     - ``power`` at tt.
     - Met at tt, 5.6 mW.
   * - 10
     - No sign-off row holds gain, NF, S11 and mu on the extracted circuit. If layout adds capacitance at the tank and cascode nodes and resistance in the bank, S11 or gain can miss at ss_hot while every locked row, judged on the schematic in the models configuration, stays green.
     - a release on the schematic alone
     - Once the core and bank are drawn, each gets a configuration of kind analog, and ``ac``, ``noise`` and ``sp`` run on the whole amplifier with both extracted netlists at every corner against the same limits. Until then the case stands on the pending list.
     - Not built yet: the layouts do not exist.
     - Open, listed in ``signoff/pending`` as ``extracted_rows``.
