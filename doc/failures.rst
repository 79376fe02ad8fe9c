Design failures
===============

Each failure that we met while designing BLANS, with its cause and the fix. Figures name the run that gave them and come from the schematic.

Supply resonance in the core
----------------------------

An undamped 10 pF supply decoupling capacitor in the core resonated with the 1 nH supply lead near 1.5 GHz. VDD swung 20.8 dB above the available input voltage and the gain peaked at 1.51 GHz, out of band. The cause was a high-Q LC formed by the decoupling and the package. We split the decoupling into two 10 pF branches, each with 14 ohm of rppd in series, which rings at 1.1 GHz with a Q near 1.

Gate resistance of the RF transistor model
------------------------------------------

With M1 built of nine RF cells, Fmin was 0.2 dB worse than expected. The kit's RF model (``rfmode=1``) puts about 40 ohm of gate resistance on each instance, whatever its finger count, so nine cells left 4.5 ohm at the gate. We split M1 into 25 cells and M2 into 9, which brings M1's gate resistance to 1.6 ohm.

Gamma_opt far from the through state
------------------------------------

The first M1, 315 um wide with Lg of 6 nH, put Gamma_opt at 0.46 at 7 degrees, 0.46 from the 50 ohm through state seen at the core plane (design review finding 6 predicted about 0.4). A narrow device has a high optimum source resistance. We widened M1 to 720 um and shortened Lg to 3.5 nH, which brought Gamma_opt to within 0.09 of the through state at tt (``benches/noise_grid.py --corner tt``).

Stability at 10 GHz
-------------------

mu fell to 1.09 at 10 GHz because the output is almost purely capacitive there (the 250 fF load and M2's drain), which leaves S22 near 0.87. We added a snubber of 50 ohm and 0.29 pF at the drain. It costs under 1 dB of gain at 2.44 GHz, and its MIM counts as part of the tank.

Slow bias pole
--------------

A 20 kohm and 2 pF gate-bias filter with a 10 kohm feed gave a slowest pole near 156 ns by hand arithmetic, against the 100 ns that the settling row needs. We moved to 10 kohm and 1 pF with an 8 kohm feed, and measured a slowest time constant near 85 ns after a 20 pC kick on the core plane.

ngspice crash after an S-parameter sweep
----------------------------------------

ngspice 45 stopped with a segmentation fault on ``meas sp ... when`` and on ``find re(...)`` after ``.sp``. We put the real and imaginary parts into vectors with ``let`` first and use only ``find`` and ``min`` on them.

Case of the co-simulation path
------------------------------

ngspice lowers the case of the d_cosim ``sim_args`` path even inside quotes. With a project root holding capitals, Icarus could not open the compiled sequencer, yet ngspice exited 0 with every output held at 0, and with a missing file it once hung. The sign-off tool links the compiled file into each run folder under a lower-case name, so the benches reach it whatever the root. Every bench that uses the sequencer checks that the state codes move.

Reset test without a falling edge
---------------------------------

A testbench that started with RSTN already low never reset the register, since the clear acts on the falling edge in simulation, and every output stayed unknown. A reset test must drive RSTN from 1 to 0.

Redirection in ngspice's control language
-----------------------------------------

The ``whole`` bench first compared the state bits with ``>`` inside ``let``. ngspice read the sign as a redirection of output to a file, printed "No such file or directory" and left the code vector empty. We use the operators ``gt`` and ``ne`` instead.

Gain that wandered between transient windows
--------------------------------------------

The first ``settle`` and ``whole`` benches took the gain as the rms of RFOUT less its mean, with Gear integration. In windows of one settled state the gain moved between 19.07 and 19.56 dB, and RFOUT's reading in one window differed from TESTOUT's by up to 1.6 dB. The rms also counted the slow shift of RFOUT's bias while the tone was on, and Gear damped the carrier by an amount that followed the steps that each window inherited. Both benches now integrate the tone and the outputs against the carrier's cosine and sine over exactly 61 periods (25 ns), with RFOUT taken against the supply, and integrate by the trapezoidal rule. The twelve windows of ``settle`` at ss_cold then agree within 0.004 dB. The transient gain at 2.44 GHz still reads about 0.4 dB below the ``ac`` bench, and we have not found why, so the settling row compares each window with the same run's final window only.

Third-order products near the numerical floor
---------------------------------------------

With two tones of -35 dBm, the ``iip3`` bench gave 7.2 dBm, and with -25 dBm it gave 5.1 dBm. The products at -35 dBm lay about 84 dB below the tones, where the transient's own error counts. The bench now drives -25 dBm, 30 dB below the intercept, so the products stand well clear of that error and still follow the third-order slope.

Signal lost into the bank's drivers
-----------------------------------

With each switch gate tied straight to its driver, the through state's available gain was 0.896 (0.48 dB of loss), because the off switch's Cgd coupled the signal into the driver's low output impedance. We put a 20 kohm rppd between each driver and its switch gate, so the gate floats at RF, and the available gain rose to 0.979. The gate still settles in about 30 ns.

Switch resistance at the slow corner
------------------------------------

Switches sized for an Ron of 7% of their arm's reactance let Ron's rise of about 1.4 times at ss_hot move the extracted Gamma_opt by 0.07. We sized them to 3%, which leaves 0.01 to 0.03 at the corners (``cells/bank_select.py``).

Noisy buffer sink
-----------------

An NMOS sink gated by vref runs about 0.1 V above threshold, at a high gm for its current, and supplied half of the buffer's noise resistance. We replaced it with a 33 ohm rppd switched by a wide NMOS, which roughly halved the buffer's term in an early study. The term is still about twice its target (see the pending list).

Clustered source states
-----------------------

Every passive arm moves the source admittance toward one side of a through state that lies near Gamma_opt, so the six states cluster. Sets that are well conditioned against the corners are sensitive to reading scatter, and sets that resist scatter put the through state beyond 0.15 of Gamma_opt. The bank in ``cells/bank.sp`` is the best of the candidates in ``cells/bank_select.txt`` at the corners. With 0.02 dB of seeded reading scatter at tt it gives 0.092 dB and 0.152 RMS error, which is not yet good enough for a tester that reads with that scatter.

Ripple from the buffer's load
-----------------------------

With the test buffer in place the tank saw about 240 fF more than the 150 fF that the core's first cut assumed, the peak fell below the band centre, and ripple was 1.04 to 1.29 dB across the corners against the 1 dB stretch row (``ac``). We shortened Ld from 4.5 to 4.0 nH, which gives 0.38 to 0.78 dB.

Trapezoidal ringing when the buffer turns off
---------------------------------------------

With trapezoidal integration the ``whole`` bench stopped at ff_cold with "timestep too small" on the supply lead, just as TEST_EN fell and the buffer's 14 mA stopped through the 1 nH package. Trapezoidal steps do not damp the ringing of such a step. The ``whole`` bench uses Gear integration again. Gear reads the gain at tt 0.3 to 0.5 dB lower than trapezoidal steps (19.65 against 20.12 dB in normal mode), which the 14 dB row can bear. The ``settle`` bench has no such step and keeps trapezoidal steps.

Gamma_opt on the edge of the states
-----------------------------------

With M1 widened to 42 cells, Ropt at the core plane was 38 ohm at Lg of 2.4 nH, and a search of banks with the lumped bank model found none that held Gamma_opt 0.05 inside the hull of the states at the four corners. To put the through state on Gamma_opt's inductive side, Lg had to grow to 3 to 4 nH, and its loss and the series reactance raised Ropt to 42 to 45 ohm, where Gamma_opt lay on the edge that the pad arms trace. The cause was that Ropt must be low at the working Lg, not at the first one. We added a 0.49 pF gate-source MIM to the core, which brings Ropt to 31 ohm at Lg of 3.13 nH for 0.28 dB of Fmin and 0.75 dB of gain at tt. M1 widened to 56 cells at the same current gave about 0.2 dB more Fmin than the MIM for the same Ropt (`noise_grid.py --corner tt`).

Lossless arms in too narrow a wedge
-----------------------------------

Lossless arms behind Cdc placed the states in a wedge of 42 degrees at the through state, and Gamma_opt lay 0.023 outside their hull at tt (``rc_none`` in ``cells/bank_select.txt``). An RC arm at omega RC of 0.3 opened the wedge to 54 degrees but left a hull margin of 0.009 at ff_cold and Rn off by 32%, because the mild arm moves little conductance and its rppd moves with the corner. The RC arm now has 80 ohm and 1.34 pF (omega RC 1.66), which opens the wedge to 87 degrees and leaves 0.070 or more at every corner, at an available gain of 0.63 in that state.

Source resistor at 317 K
------------------------

With the source resistor at ``temp=16.85``, the extract bench gave 0.043 dB of Fmin error and 9% of Rn error at tt, where the typical tables are exact. ngspice 45 reads a resistor's temp as an offset from 27 C, so the source's noise was that of 317 K at every corner. The grid and the readings both carried the extra source noise, but the extractor's Friis step scales it by each state's available gain, so the lossy state read 0.08 dB low against the tables. The noise grid, the extract bench and the selection script now use a noiseless source and add its 290 K noise in F, and the tt errors fell to 0.002 dB and 0.3%. The ``noise`` bench still carries ``temp=16.85`` (see the pending list).

Reference and readings on different mismatch draws
--------------------------------------------------

With ten mismatch samples at tt the Fmin error reached 0.151 dB in sample 2, against 0.1 dB. The grid session and the readings session took the core's mismatch draws in a different order, because the bank's 230 or so devices came first in the top level, so the reference described another die than the readings. The amplifier now comes first in ``blans``, and the extract bench fails unless the core's DC voltage on Ls agrees within 0.2% between the two sessions (it agrees within 0.02%, and another draw moves it by 0.8% or more). The worst sample's Fmin error is then 0.0075 dB.

Through-state window in place of the NF step
--------------------------------------------

With states far from each other, the step from the through state to the lossiest state no longer separates linear F typed as dB from honest readings. The extractor now holds the through state's own reading to a window keyed to the die temperature, from slow and fast runs at both temperatures and supplies (``tables/make_tables.py``). Misread input lands at least 0.29 dB outside it with 0.05 dB of stated scatter.

Refused share near its limit
----------------------------

With each statistical refusal designed to turn away 0.5% of honest parts, the extract bench refused 3 of 400 draws (0.75%) at ss_hot against the 1% row, while 4000 draws gave 0.2%. The design share is now 0.2% for the residual bound and for the through-state window, and the bench refuses 0.25% or less at every corner.
