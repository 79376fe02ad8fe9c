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

Supply capacitors larger than one MIM device
--------------------------------------------

Each 10 pF supply capacitor of the core is one 81.6 um square MIM in ``cells/lna_core.sp``, which is 6659 um2 against the 5625 um2 that rule MIM.g allows a device. The layout draws each as two 81.6 by 40.8 um halves in parallel, which LVS merges into the schematic's one device.

Core gain bench with a DC path at the gate
------------------------------------------

The first ``core_gain`` bench drove the core plane straight from the 50 ohm port. The port's DC path to ground through Lg pulled M1's gate to 0 V, and the gain read -29 dB at tt on the schematic. The bench now feeds the plane through the 1 nH bondwire and a 7 pF DC block, as Cdc does in the amplifier.

Top plate inset of the MIM PCell
--------------------------------

The first core layout put a via stack 1.6 um from the cascode capacitor's top plate, which failed TM1.b (1.64 um). The kit's cmim draws TopMetal1 0.02 um inside a 36.5 um MIM but 0.48 um inside an 81.6 um one, so a spacing taken from one size does not hold for another. We moved the stack 0.5 um further out, 2.08 um from the plate.

Bank driver rules
-----------------

The first bank layout failed DRC in each driver: the poly bar that joins the two PMOS gates touched their Activ (Gat.d, Cnt.f), the input contact's Metal1 was under the 0.09 um2 minimum area (M1.d), and the NWell tie ran to the NWell's edge at both ends of the bank (NW.e). We moved the bar 0.18 um below the Activ, made the pad 0.4 um tall and let the NWell overhang its tie by 0.5 um.
