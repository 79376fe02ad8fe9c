Design failures
===============

Each failure that we met while designing BLANS, with its cause and the fix. Figures name the run that gave them and come from the schematic.

Supply resonance in the core
----------------------------

An undamped 10 pF supply decoupling capacitor in the core resonated with the 1 nH supply bondwire near 1.5 GHz. VDD swung 20.8 dB above the available input voltage and the gain peaked at 1.51 GHz, out of band. The cause was a high-Q LC formed by the decoupling and the package. We split the decoupling into two 10 pF branches, each with 14 ohm of rppd in series, which rings at 1.1 GHz with a Q near 1.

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

Switches sized for an Ron of 7% of their arm's reactance let Ron's rise of about 1.4 times at ss_hot move the extracted Gamma_opt by 0.07. We sized them to 3%, which leaves 0.01 to 0.03 at the corners (``tables/bank_select.py``).

Noisy buffer sink
-----------------

An NMOS sink gated by vref runs about 0.1 V above threshold, at a high gm for its current, and supplied half of the buffer's noise resistance. We replaced it with a 33 ohm rppd switched by a wide NMOS, which roughly halved the buffer's term in an early study. The term is still about twice its target (see the pending list).

Clustered source states
-----------------------

Every passive arm moves the source admittance toward one side of a through state that lies near Gamma_opt, so the six states cluster. Sets that are well conditioned against the corners are sensitive to reading scatter, and sets that resist scatter put the through state beyond 0.15 of Gamma_opt. The bank in ``cells/bank.sp`` is the best of the candidates in ``tables/bank_select.txt`` at the corners. With 0.02 dB of seeded reading scatter at tt it gives 0.092 dB and 0.152 RMS error, which is not yet good enough for a tester that reads with that scatter.

Ripple from the buffer's load
-----------------------------

With the test buffer in place the tank saw about 240 fF more than the 150 fF that the core's first cut assumed, the peak fell below the band centre, and ripple was 1.04 to 1.29 dB across the corners against the 1 dB stretch row (``ac``). We shortened Ld from 4.5 to 4.0 nH, which gives 0.38 to 0.78 dB.

Trapezoidal ringing when the buffer turns off
---------------------------------------------

With trapezoidal integration the ``whole`` bench stopped at ff_cold with "timestep too small" on the supply bondwire, just as TEST_EN fell and the buffer's 14 mA stopped through the 1 nH package. Trapezoidal steps do not damp the ringing of such a step. The ``whole`` bench uses Gear integration again. Gear reads the gain at tt 0.3 to 0.5 dB lower than trapezoidal steps (19.65 against 20.12 dB in normal mode), which the 14 dB row can bear. The ``settle`` bench has no such step and keeps trapezoidal steps.

Transient gain below the ac bench
---------------------------------

The ``whole`` and ``settle`` benches read the 2.44 GHz gain 0.4 to 0.9 dB below the ``ac`` bench. There were two causes. The benches took RFOUT against the supply, while the ``ac`` bench reads RFOUT against ground, and the supply carries part of the carrier. An ac analysis of the same deck at tt gives 20.12 dB for RFOUT against the supply in normal mode, which the trapezoidal transient matched within 0.001 dB, against 20.54 dB for RFOUT against ground. In test mode the two readings differ by 1.6 dB. The second cause was the step. ngspice sizes its step from the truncation error of each charge relative to that charge, and every charge of the amplifier is mostly bias, so the steps grew to about 40 ps in the windows. Trapezoidal steps of that size warp the carrier's frequency by a few percent, which read test mode 0.35 dB high at tt, and Gear damped the carrier by a further 0.3 to 0.5 dB.

Both benches now read RFOUT against ground, less its mean over the window. A 1 pF capacitor driven by the tone's gate times a 9.76 GHz sine (the fourth harmonic) sits beside the tone. Its charge is all signal, so its truncation error holds the step near 9 ps while the tone is on and lets the step grow to 1 ns elsewhere. The ``whole`` bench keeps Gear. The table compares the benches at tt with ac analyses of the same circuit in the same mode and state. The transient figures come from ``signoff sim`` runs on the schematic, and the ac figures from the ``ac`` bench in normal mode and from its deck with test mode and the state's arm set.

===============================================================  ================  ================  ================
reading at 2.44 GHz, tt                                          transient (dB)    ac (dB)           difference (dB)
===============================================================  ================  ================  ================
``whole``, normal mode (``gain_db``)                             20.508            20.535            -0.027
``whole``, test mode, state 0 (``gain_db``)                      18.446            18.432            +0.014
``settle``, RFOUT at the end of each state (``out_gain_db``)     17.583 to 18.446  17.567 to 18.432  +0.012 to +0.016
``settle``, TESTOUT at the end of each state (``test_gain_db``)  12.707 to 13.569  12.690 to 13.555  +0.014 to +0.017
===============================================================  ================  ================  ================

Both benches still run at every corner. ``whole`` took 88 s at tt and 90 to 103 s at the other three corners, and ``settle`` took 283 s at tt, 371 s at ss_cold, 318 s at ss_hot and 308 s at ff_cold, against 10 minutes. The pacer costs ``settle`` about two minutes a corner.

Lossless test port at 100 MHz
-----------------------------

mu of the path from RFIN to TESTOUT fell to 1.0045 at ff_cold at 100 MHz (``sp``). The 5 pF output block of the test buffer is 318 ohm at 100 MHz, so the tester's port saw an almost pure reactance and the buffer's own output resistance stayed hidden behind it. A 1 kohm rppd from TESTOUT to VSS gave mu of 1.108 at ff_cold, but it costs 0.1 dB of signal and adds 0.001 to the buffer's term at the core plane. We raised the block to 30 pF instead, which is 53 ohm at 100 MHz and lets the port see the follower's output resistance. The ``sp`` bench on the schematic now gives a lowest mu of 1.102 at ff_cold over every path and state, and 1.10 to 1.21 over the four corners, against the project's own row of 1.05 (``mu_margin``). The larger block adds 0.4 dB of signal at TESTOUT and leaves the buffer's noise term unchanged.

Buffer noise and the supply at 2.44 GHz
---------------------------------------

The test buffer's added noise referred to the core plane is 0.013 to 0.015 in F at tt and 0.023 to 0.028 at ss_hot (``extract``, schematic), against the plan's 0.005 at tt and 0.01 at every corner. A breakdown of the ``.noise`` contributions at TESTOUT in test mode at tt put half of the buffer's share on the 33 ohm sink and most of the rest on the follower. The cause of the sink's large share is the supply. The supply bondwire and the core's decoupling (two 10 pF MIMs, each damped by 14 ohm) leave VDD at 6.6 ohm at 2.44 GHz. The follower draws its RF current from VDD, so VDD moves against RFOUT, RFOUT reads 2.1 dB less gain in test mode than in normal mode, and the sink's noise current returns through VDD and RFOUT to the follower's gate. The same supply costs the normal-mode gain too. With an ideal supply the ``ac`` deck gives 22.7 to 23.3 dB at 2.36, 2.43 and 2.5 GHz at tt, against 20.2 to 20.8 dB with the 1 nH supply bondwire.

We made four attempts. Each was run as ``.noise`` and ``.ac`` of the whole circuit in test mode (as the ``extract`` bench runs it) with the candidate in place of ``cells/test_buffer.sp``, on the schematic, and the fourth also through the ``extract`` bench at the four corners.

========================================================================  ================  ================  =====================================================================================================================
attempt                                                                   term at tt        term at ss_hot    what stopped it
========================================================================  ================  ================  =====================================================================================================================
follower drain fed through 10 ohm of rppd, with a local 20 pF MIM         0.0086 to 0.0097                    the feed's noise reaches RFOUT through VDD (0.009 in F), which the reference grid does not see
wider follower, 375 um at 18 mA                                           0.0092 to 0.0106                    normal-mode load up from 243 to 353 fF, ripple 1.10 dB at tt over 2.36, 2.43 and 2.5 GHz against the 1 dB stretch row
more current at the same width, 16 ohm sink at 21 mA                      0.0164 to 0.0193                    the larger RF drain current moves VDD further
undamped 40 pF MIM from VDD to VSS, 16 ohm sink, 1 kohm shunt at TESTOUT  0.0037 to 0.0039  0.0076 to 0.0088  meets both targets, but changes the core (see below)
========================================================================  ================  ================  =====================================================================================================================

The fourth attempt gave 0.0038 to 0.0043 at ss_cold and 0.0021 to 0.0023 at ff_cold as well. It moves the supply resonance with the bondwire below 0.8 GHz, with 18 ohm at its peak, and kept mu at 1.097 or more at the four corners (``sp``). It also raised the normal-mode gain at 2.44 GHz from 20.58 to 22.87 dB at tt, lowered the ripple to 0.20 to 0.62 dB and lowered the core's own Fmin at the core plane by 0.085 dB at tt. The reference grid of the ``extract`` bench holds the core alone, without the capacitor, so the extraction at tt read 0.084 dB off with tables made for that buffer. With the same capacitor placed in the grid's deck the error returned to 0.0005 dB at tt and 0.020 dB at ss_hot. The capacitor therefore belongs in the core's supply decoupling, where the reference grid sees it, and not in the test buffer. Until then the buffer keeps its 33 ohm sink, since more current without the capacitor only makes the term worse, and ``buffer_term`` stays pending with 0.013 to 0.015 at tt.

Extraction error under mismatch
-------------------------------

The extracted Fmin under mismatch at tt was 0.073 dB off the reference (``extract``, sample 3 of 10), against the specification's 0.1 dB and our target of 0.05 dB. ``make mismatch`` (``benches/mismatch_study.py``) runs the ``extract`` bench at tt for seeds 1 to 10, with the kit's mismatch sections and the seed set as the sign-off sets them for its samples, and with ``mm_ok=0`` on every kit device outside the named group. Its ``all`` rows equal the sign-off's samples (0.0557, 0.0320 and 0.0726 dB for samples 1 to 3). On the schematic with the committed bank it gave:

=====================  =============  ===============  =============  ===============
mismatch on in         Fmin RMS (dB)  Fmin worst (dB)  Gamma_opt RMS  Gamma_opt worst
=====================  =============  ===============  =============  ===============
every device           0.0450         0.0726           0.0053         0.0070
bank MIMs only         0.0040         0.0043           0.0023         0.0035
bank switches only     0.0039         0.0046           0.0032         0.0057
bank resistors only    0.0038         0.0039           0.0021         0.0022
buffer only            0.0038         0.0040           0.0021         0.0021
core only              0.0045         0.0058           0.0021         0.0023
all but the bank MIMs  0.0585         0.0966           0.0075         0.0148
all but the switches   0.0428         0.0978           0.0050         0.0092
all but the resistors  0.0684         0.1185           0.0095         0.0170
all but the buffer     0.0450         0.0726           0.0053         0.0070
all but the core       0.0038         0.0048           0.0038         0.0060
no device              0.0039         0.0039           0.0021         0.0021
=====================  =============  ===============  =============  ===============

The core is the main contributor, but not through any loss of accuracy in the extraction. No group alone moves the error above 0.006 dB, and the core alone gives 0.0045 dB. The error appears when the core has mismatch and the bank has mismatch too. ngspice draws the kit's ``agauss`` values in the order in which it expands the instances, and a device with ``mm_ok=0`` takes no draw. The readings deck expands the pad and the bank ahead of the core, while the reference grid's deck expands the core first, so with the same seed the two decks give the core different draws. An operating point of the core alone and of the whole circuit with seed 3 gave M1_01 a ``delvto`` of -1.82 mV and -1.01 mV. The reference grid therefore describes another die's core than the one that the readings come from. We fixed it in the top level, where the amplifier now comes ahead of the bank, so that both decks give the core the same draws (see "Reference and readings on different mismatch draws" below).

``make mismatch`` now runs the study on the netlist that ``signoff sim`` writes for the extract bench, with the core and the bank extracted from their layouts, because the tables come from those extractions and the schematic bank's state 5 reads outside the tables' window. On the extracted bank the drivers' devices fall inside ``bank``, so the group of the bank's switches holds the drivers too. The study on the committed core and bank (``python3 benches/mismatch_study.py --seeds 10 -j 6 --netlist`` on the tt ``cells.spice`` of the run in the README, 18 minutes on six cores) gave:

=====================  =============  ===============  =============  ===============
mismatch on in         Fmin RMS (dB)  Fmin worst (dB)  Gamma_opt RMS  Gamma_opt worst
=====================  =============  ===============  =============  ===============
every device           0.0047         0.0069           0.0045         0.0072
bank MIMs only         0.0042         0.0045           0.0037         0.0039
bank switches only     0.0042         0.0044           0.0038         0.0040
bank resistors only    0.0040         0.0065           0.0050         0.0092
buffer only            0.0042         0.0042           0.0037         0.0037
core only              0.0041         0.0045           0.0037         0.0039
all but the bank MIMs  0.0044         0.0074           0.0046         0.0076
all but the switches   0.0042         0.0056           0.0047         0.0100
all but the resistors  0.0040         0.0044           0.0037         0.0039
all but the buffer     0.0047         0.0068           0.0045         0.0072
all but the core       0.0037         0.0065           0.0058         0.0091
no device              0.0042         0.0042           0.0037         0.0037
=====================  =============  ===============  =============  ===============

With the draws aligned no group moves the Fmin error more than 0.003 dB above the tables' own 0.004 dB at tt. The largest single figure comes from the RC arm's rppd, whose mismatch alone gives 0.0065 dB in Fmin and 0.0092 in Gamma_opt in its worst seed, because its resistance sets the conductance of state 5 and the tables take it at its typical value. The Fmin error under mismatch is 0.0069 dB at worst, well under the 0.05 dB target.

To rerun the study, run ``make mismatch``. It leaves each run's decks and logs in ``build/mismatch``.

Gamma_opt on the edge of the states
-----------------------------------

With M1 widened to 42 cells, Ropt at the core plane was 38 ohm at Lg of 2.4 nH, and a search of banks with the lumped bank model found none that held Gamma_opt 0.05 inside the hull of the states at the four corners. To put the through state on Gamma_opt's inductive side, Lg had to grow to 3 to 4 nH, and its loss and the series reactance raised Ropt to 42 to 45 ohm, where Gamma_opt lay on the edge that the pad arms trace. The cause was that Ropt must be low at the working Lg, not at the first one. We added a 0.49 pF gate-source MIM to the core, which brings Ropt to 31 ohm at Lg of 3.13 nH for 0.28 dB of Fmin and 0.75 dB of gain at tt. M1 widened to 56 cells at the same current gave about 0.2 dB more Fmin than the MIM for the same Ropt (`noise_grid.py --corner tt`).

Lossless arms in too narrow a wedge
-----------------------------------

Lossless arms behind Cdc placed the states in a wedge of 42 degrees at the through state, and Gamma_opt lay 0.023 outside their hull at tt (``rc_none`` in ``tables/bank_select.txt``). An RC arm at omega RC of 0.3 opened the wedge to 54 degrees but left a hull margin of 0.009 at ff_cold and Rn off by 32%, because the mild arm moves little conductance and its rppd moves with the corner. The RC arm now has 80 ohm and 1.34 pF (omega RC 1.66), which opens the wedge to 87 degrees and leaves 0.070 or more at every corner, at an available gain of 0.63 in that state.

Source resistor at 317 K
------------------------

The noise benches give their 50 ohm source ``temp=16.85`` to hold it at 290 K. ngspice 45 on this machine reads a resistor's ``temp`` as an offset from 27 C in its noise. A lone 50 ohm resistor with ``temp=16.85`` into a noiseless 50 ohm load made the noise of 317.0 K at a circuit temperature of 27 C and of -20 C, ``temp=0`` made 300.15 K, and ``temp=-10.15`` made 290.0 K at -20, 27 and 85 C. The source's excess adds 0.093 to every F that the benches print, about 0.2 dB of NF at 2 to 2.5 dB, so the ``noise`` figures are pessimistic by that much. The reference grid and the tester readings of the ``extract`` bench carry the same excess, so it largely cancels in the extraction errors. We now make the source noiseless (``noisy=0``) and take F as 1 + inoise^2/(4 k 290 K R), which holds whatever ngspice does with a resistor's temperature. The ``noise`` bench's NF at tt fell from 2.21 to 1.93 dB (``signoff sim signoff/blans.toml noise --corner tt``, schematic, first-cut core).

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

Guard bar shared by cells of different heights
----------------------------------------------

The first layout of the single-finger core let M2's cell share M1's right guard bar, as M1's cells share theirs. The two cells are of different heights, so the contacts of M2's horizontal guard bars landed on the upright bar between M1's contacts and merged with them into contact bars (CntB.a1, CntB.b2). M2's cell now stands 0.4 um clear of M1's, and the two guard rings are joined on Metal1.

Via arrays that meet
--------------------

In the same layout the Via1s on M2's gate ring met those of the pad on its bottom bar (V1.a, V1.b, M2.c1), and the VSS stack over M1's top dummy overlapped the stack of a supply damping resistor, so that their cuts merged (V1.a, V2.a, V3.a). A 10 by 2.5 um Via4 array at 0.22 um spacing failed V4.b1, which asks for 0.29 um in arrays of more than three rows and columns. The strap's vias now stop at the ring's horizontal bars, the pad's vias keep 0.5 um from its ends, the resistor sits clear of the VSS stack, and every larger array uses 0.29 um. The snubber capacitor's top plate also came within 1.64 um of the cascode capacitor's (TM1.b), and it is now placed 2 um above it.

Middle node coupled to the source through the RF cells' strips
--------------------------------------------------------------

With the kit's Metal2 over every source and drain strip and Metal3 columns over half of every finger, the extracted capacitance from the middle node to the source was 388 fF, of which 366 fF remained with 1.5 um buses at the strip ends. The Metal2 strips beside each other over 1.2 mm of finger carry most of it. The cells are now drawn without the kit's Metal2 strips, with sources and drains taken up by 5 um buses at opposite ends of the Metal1 strips, which gave 198 fF. The drain node's capacitance to the middle node fell from 71 to 37 fF in the same step.

Bank LVS with wire estimates in its schematic
---------------------------------------------

``signoff run signoff/bank.toml -j 2`` fails LVS on this branch, because ``cells/bank.sp`` holds six ``cparasitic`` wire estimates (``Xdc_plate`` and ``Xwire1`` to ``Xwire5``), which LVS refuses as ideal elements. With LVS failing on the clean copy, the planted resistor-length fault cannot turn it from pass to fail, so the ``faults`` check fails as well. The estimates have left ``cells/bank.sp``, and the layout's extracted capacitance stands in for them. The bank now passes LVS, and the planted fault turns it from pass to fail (``signoff run signoff/bank.toml``).

Through state moved by the drawn bank's wiring
----------------------------------------------

The first drawn bank's extraction carries 79 fF from the pad to VSS, 49 fF from the core plane to VSS and 27 to 80 fF from each arm's switch-side node to VSS, where the schematic's estimates had 12 fF and 9 to 19 fF. Those loads lowered the through state's resistance at the core plane from 45 to 38 ohm and moved it from +0.034-0.281j to +0.002-0.368j at tt. With the core of the time (0.49 pF gate-source MIM, Lg of 3.13 nH, schematic) Gamma_opt lay only 0.086 from the through state and 0.020 inside the hull of the states (``tables/bank_select.py --extracted bank``). Moving Gamma_opt with Lg alone brings it nearer the through state or out across the edge that the RC arm's state draws, so the through state and the hull margin cannot both be met that way. We lowered Ropt at the core plane with a larger gate-source MIM instead and kept the drawn bank.

Core input tuned on the schematic
---------------------------------

A gate-source MIM of 0.87 pF with Lg of 2.9 nH met every extraction row on the schematic core with the drawn bank, with the through state 0.153 from Gamma_opt and a hull margin of 0.064 or more. The extracted core put Gamma_opt at -0.178-0.312j with the same values, 0.015 inside the hull, and its Fmin was 0.5 dB lower than the schematic's (``benches/noise_grid.py`` on both). The schematic's transistors take the kit's default ``pre_layout=1``, which adds the model's own estimate of the layout's parasitics, while the extraction sets ``pre_layout=0`` and carries its own wiring. We tuned again on the extracted core, with the MIM of the extraction resized in a copy of the netlist, and then on a layout drawn by a copy of the layout script with the 27 um MIM. A 1.1 pF MIM (27 um) with Lg of 3.13 nH put the through state 0.150 to 0.162 from Gamma_opt and Gamma_opt 0.059 or more inside the hull at the four corners (``extract``, extracted core and bank). The through state at ss_cold sat on the edge of its 0.15 to 0.25, so the MIM went to 1.22 pF (28.5 um), which moves Gamma_opt straight down the chart and gives 0.161 to 0.177 with the hull margin at 0.058 or more, for 0.09 dB of Fmin at tt.

Reading window on the through state too close to misread input
--------------------------------------------------------------

On the extracted core the through state reads 2.08 dB at ff_cold, and linear F typed as dB lies only 0.4 dB below an honest reading at that level. After the window's allowance for the spread between parts (0.15 dB) and for the stated scatter (0.155 dB), misread input lay 0.108 dB below the window at -20 C, against the 0.25 dB that the tables need, and ``tables/make_tables.py`` stopped. The extractor now holds the reading of the state named in ``tables/bounds.toml`` to the window, and ``make_tables.py`` chooses the state whose window keeps misread input furthest outside. That is the RC arm's state 5, whose reading of 3.85 dB or more at -20 C puts misread input 1.03 dB outside.

Tank centre on the extracted core
---------------------------------

With Ld of 4.0 nH the gain ripple over the band was 1.16 dB at ff_cold on the extracted core and bank, against the stretch row's 1 dB, and the lowest gain in the band lay at its lower edge. The extracted core's transistors carry less drain capacitance than the schematic's with ``pre_layout=1``, so the tank centred above the band. Ld of 4.3 nH brings the ripple to 0.30 to 0.52 dB at the four corners, with the lowest gain in the band 21.86 dB at ss_hot (``ac``, extracted core and bank).

Tank centre after the larger buffer
-----------------------------------

With the 300 um follower's 285 fF on RFOUT and Ld of 4.3 nH, the ripple over the band was 1.02 dB at ss_cold on the extracted core and bank, against the stretch row's 1 dB, with the highest gain at 2.36 GHz and the lowest at 2.5 GHz (``ac`` at the four corners). The tank had moved below the band. Ld of 4.1 nH gives 0.24 to 0.43 dB of ripple, and 4.2 nH gave 0.25 to 0.71 dB. The tables were made again after the change, since the reference grid carries the amplifier with its load.

Buffer noise with the core's supply decoupling
----------------------------------------------

With the undamped 40 pF in the core, the first circuit's test buffer (255 um follower, 33 ohm sink, 12 mA) gave a term of 0.0059 to 0.0067 in F at tt (``extract``, schematic), still above the plan's 0.005. We ran the buffer alone at tt with an ideal supply and its gate fed from a noiseless 100 ohm. It has 16.6 to 18.5 ohm of input-referred noise for any sink current from 12 to 45 mA. The follower's channel makes 45% of it, the sink resistor 25% and the gate resistance of the RF cells 15%. The sink's share does not fall with more current, because a resistor at a fixed headroom V adds 4kT/(R gm^2), which stays near 4kT/(2 k V) as R falls and gm rises with it (k is the follower's current factor). The follower's own share falls only with the square root of its current, so only width helps both, and width loads RFOUT in normal mode.

In the whole circuit the supply lowers the term. The follower draws its RF current from VDD, and that current returns to RFOUT through the supply's impedance and Ld, which raises test-mode gain at RFOUT (2.2 dB at tt with the committed buffer). The same path rings with the supply bondwire near 1.2 GHz and lowers mu of the RFOUT path in test mode as the follower's current grows.

We made five attempts. The first, third and fifth were run at tt and ss_hot as ``.noise`` and ``.ac`` of the whole circuit in test mode, as the ``extract`` bench runs it, with the candidate in place of ``cells/test_buffer.sp``, and mu was taken from an S-parameter sweep of 10 points a decade at ff_cold. The second and fourth were run through ``signoff sim signoff/blans.toml extract sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0``.

=========================================================================================  ================  ================  ===========================================================================================
attempt                                                                                    term at tt        term at ss_hot    what stopped it
=========================================================================================  ================  ================  ===========================================================================================
255 um follower, 16 ohm sink with 36 switch cells, 21 mA                                   0.0046 to 0.0054  0.0100 to 0.0125  misses both
300 um follower, 6 ohm sink, 41 mA                                                         0.0025 to 0.0030  0.0069 to 0.0090  mu of the RFOUT path in test mode 0.938 at ff_cold and 0.999 at tt, at 1.26 GHz (``sp``)
the same with the follower's drain fed through 8 ohm and 30 pF of local MIM, 1 kohm shunt  0.0074 to 0.0088  0.0147 to 0.0193  mu rose to 1.08, but without the supply's share the buffer's own noise doubled the term
300 um follower, 16 ohm sink, 22 mA (committed)                                            0.0039 to 0.0045  0.0089 to 0.0115  state 3 at ss_hot
300 um follower, 12 ohm sink                                                               0.0034 to 0.0040  0.0081 to 0.0106  state 3 at ss_hot, and mu of 1.055 at ff_cold leaves no room for the extracted layout
=========================================================================================  ================  ================  ===========================================================================================

The committed buffer gives 0.0044 to 0.0057 at ss_cold and 0.0021 to 0.0025 at ff_cold, so only state 3 at ss_hot is over its target. The ``sp`` bench gives a lowest mu of 1.068 at ff_cold and 1.095 at tt over every path and state. The ``ac`` bench gives 20.19 dB or more in band and 0.18 to 0.62 dB of ripple at the four corners, against 20.45 dB and 0.21 to 0.46 dB with the first circuit's buffer on the same core. Normal-mode power at tt stays 7.45 mW (``power``). The follower puts 285 fF on RFOUT in normal mode, 45 fF more than before. ``buffer_term`` stays pending with 0.0115 at ss_hot.

With the core and bank extracted, the core's gain at 2.44 GHz is 2.4 dB higher than on the schematic (``ac`` at tt, 23.68 against 21.26 dB), and the term falls with it. The readings session of the ``extract`` bench on that netlist (``signoff sim`` with ``[[cell]]`` entries for both, at the four corners) gives 0.0022 to 0.0027 at tt, 0.0048 to 0.0066 at ss_hot, 0.0024 to 0.0033 at ss_cold and 0.0012 to 0.0015 at ff_cold, worked out from its log with the typical table's available gains as the bench does. The bench itself printed no term there, because the extractor refused the through-state reading (2.078 dB at tt) against the window that the schematic's tables set (2.379 to 3.041 dB). With the tables made again from the extracted core and bank, the bench prints the term itself. Its highest state gives 0.0031 at tt and 0.0087 at ss_hot (``signoff sim signoff/blans.toml ac noise sp power extract iip3 settle whole -j 8``), and two project rows now hold it to 0.005 at tt and 0.01 at every corner.

Transient benches too slow for the new core
-------------------------------------------

With M1 in 60 single RF fingers, M2 in 16 and the 300 um buffer, the ``settle`` bench did not finish within its 10 minutes at tt on the schematic (``signoff sim signoff/blans.toml settle whole --corner tt``), and ``whole`` took 223 s. A record of the accepted steps of ``settle`` up to 5 us held about 5,000 steps of 6.5 ps in each 33 ns tone window and 1 ns steps elsewhere, at 6.3 ms a step, so the twelve windows cost most of the run. We changed three things and checked each on a copy of the deck run to 5 us at tt, against the first window's readings with the bench's former settings.

==============================================================================  ===============  ==============================
deck, run to 5 us at tt, schematic                                              analysis time    change of the readings
==============================================================================  ===============  ==============================
former settings (Sparse, 25 ns reading windows, 1 ns largest step)              125 s
KLU                                                                             97 s             0.00002 dB
KLU, 4 ns largest step                                                          78 s             0.0008 dB
KLU, 4 ns largest step, 22-period windows (9 ns) read 4 ns after the ramp       48 s             0.001 dB
==============================================================================  ===============  ==============================

A pacer at the tone's third harmonic in place of the fourth saved a further 12% but moved the readings by 0.004 dB, and we kept the fourth. The whole ``settle`` run with a 1 ns largest step gave the same gain errors within 0.0003 dB, so the longer steps between windows cost nothing. ``whole`` read the same gains with KLU and with Sparse within 0.00004 dB, in 74 s against 105 s at tt. Both benches now use KLU, a 4 ns largest step and windows of 22 periods. KLU stays out of every noise deck.

The table gives the analysis time that each run printed. The extracted runs used a configuration outside ``signoff/`` that adds ``[[cell]]`` entries with ``parasitics = "c"`` for the bank alone, and then for the core and the bank, with the layouts that ``make layout`` writes. Two runs shared the two cores in every case.

=============================  ======  ======  =======  =======
bench and netlist              tt      ss_hot  ss_cold  ff_cold
=============================  ======  ======  =======  =======
``settle``, schematic          295 s   285 s   277 s    265 s
``settle``, bank extracted     284 s   322 s   319 s    290 s
``settle``, core and bank      275 s   286 s   288 s    275 s
``whole``, schematic           64 s    66 s    64 s     76 s
``whole``, bank extracted      83 s    76 s    83 s     87 s
``whole``, core and bank       83 s    78 s    86 s     79 s
=============================  ======  ======  =======  =======

At tt the transient gains agree with ac analyses of the same netlist in the same mode and state, from the ``ac`` deck with test mode and each state set.

================================================================  ================  ================
reading at 2.44 GHz, tt, transient less ac                        schematic         core and bank
================================================================  ================  ================
``whole``, normal mode (``gain_db``)                              -0.022 dB         -0.002 dB
``whole``, test mode, state 0 (``gain_db``)                       +0.003 dB         +0.041 dB
``settle``, RFOUT at the end of each state (``out_gain_db``)      -0.010 to +0.014  +0.032 to +0.043
``settle``, TESTOUT at the end of each state (``test_gain_db``)   -0.011 to +0.015  +0.032 to +0.043
================================================================  ================  ================

The ``settle`` row holds, but its gain error now grows with each edge, to 0.022 dB at tt and 0.035 dB at ff_cold on the schematic and to 0.036 and 0.055 dB with the core and bank extracted, in the windows after the fourth, fifth and sixth edges. A record of the bank's nodes at tt on the schematic showed the cause. When an arm's switch turns off, the charge of its channel drives the node between the arm's MIM and the switch to about -30 mV, and with no DC path that node creeps back towards 0 V over tens of microseconds (-30 mV at 1 us, -10 mV at 14 us), which moves the off arm's junction capacitance through each state that follows. Each arm that has turned off adds its own drift. A DC path from each of these nodes to VSS would end it.

Power grid of the sequencer's flow
----------------------------------

The first run of ``flow/run_flow.py`` stopped in the stock power grid with PDN-0185, because the core was sized by utilization to a few microns and the kit's TopMetal1 straps need about 55 um of width. We fixed the die at 95 um with a 60 um core in ``flow/config.mk``.

Pin spacing on the sequencer's east edge
----------------------------------------

With pins on every edge, the detailed router held one Metal3 spacing violation between STROBE's pin on the east edge and a VDD via stack of the ring for 19 iterations before it cleared. The ring has such a stack at every row on the east and west edges. We keep the pins on the north and south edges, and the router ends clean after its second iteration (``make flow``).

Cascode bias PMOS in triode
---------------------------

The PMOS that feeds the cascode bias diode in ``lna_bias`` ran in triode at the slow corner and low supply. At ss, 1.08 V and 85 C it had 0.158 V across it against a Vdsat of 0.279 V, so its branch followed the supply from 94 to 124 uA between 1.08 and 1.32 V (an operating-point sweep of the bias with the extracted core, run by hand, not a committed bench). The cause was a 100 uA copy of the reference through only 20 um of PMOS, under a cascode bias that sits 0.92 V above VSS. Widening the PMOS alone did not help, because the copy's drain then rose and its short channel drew more current. We cut the branch to a quarter copy of the reference (25 uA) with a 40 um PMOS in weak inversion, run the cascode diode at half M2's density and lower the offset to 0.22 V. At ss, 1.08 V and 85 C the PMOS now has 0.227 V against a Vdsat of 0.155 V and M1 has 0.228 V against 0.156 V. The branch moves from 24.6 to 28.7 uA over the supply at that corner. Supply power at tt fell from 7.45 to 7.22 mW, and NF rose by 0.006 dB at tt and 0.019 dB at ss_hot, because M1's lower drain voltage costs it about 1.7% of its current (``signoff sim signoff/blans.toml ac noise power --corner tt,ss_hot``, extracted core and bank, before the tables were made again).

Buffer term that no committed state gives
-----------------------------------------

The docs gave the buffer term's highest state as 0.0031 at tt from one run and 0.0029 from the clean-clone CI run of a later commit. We ran ``signoff sim signoff/blans.toml extract --corner tt --samples 0`` twice on 27ce4dd and once each on be94da4 and a5fbc90, the commit that brought the row. All four runs printed ``buffer_term_max = 0.00285``, and the two runs of one commit agree in every printed figure. The bench is deterministic, and the ten mismatch samples at tt spread the term from 0.00271 to 0.0029 (``--samples 10``, after the cascode bias change). So 0.0031 came from a working tree before a5fbc90 was committed, and its figure was carried into the docs. The docs now give only figures from committed runs.

Wire resistance of the drawn bank
---------------------------------

An RC extraction of the first drawn bank read the through state's available gain as -0.67 dB at tt and -0.70 dB at ss_hot, against the bank row's -0.3 dB, while the capacitance-only extraction that CI runs read -0.17 dB. Each arm's switch sources reached VSS through 0.36 um Metal1 strips joined to the rail only at the ends of the bank (6.8 to 8.7 ohm an arm against Ron of 1.5 to 4.1 ohm), and Cdc's bottom plate was tapped by one 3 um tab. We gave every switch row its own rise to a VSS strap of Metal4 to TopMetal2 under the rows, four Via1s to each strip, wider drain risers, and taps along a whole side of each of Cdc's plates with the ports on them. ``make rc-record`` now reads -0.246 dB at tt and -0.266 dB at ss_hot, 0.138 ohm from the pad to the core plane and each arm's return under a fifth of its Ron (``doc/layout.rst``).

Guard bars through M1's array
-----------------------------

M1 was drawn as three RF cells of 20 fingers stacked on shared guard bars, with a one-finger dummy cell beyond a bar at each end, so six fingers bordered a bar and the dummies did not shield the end fingers. M2 had no dummies. We draw M1 as one cell of 62 fingers inside one guard ring and M2 as one cell of 18, each with a dummy finger at both ends. The taller array first shorted the drain bus to the snubber resistor's far end, which LVS reported as a missing net. The drain bus now runs above M2 and clears that resistor.

False junction area on shorted dummies
--------------------------------------

With each dummy's end strip tied to its inner strip, the extraction gave the dummy whose source and drain were one net the diffusion area of that whole net on top of what every working finger already carried, 185 um2 on M1's source and 210 um2 on the middle node. The normal-mode NF at tt rose from 2.603 to 2.823 dB, and the same ``noise`` deck with the two areas deleted by hand read 2.648 dB. We left the dummies' end strips without a via, so that no device has both its terminals on one net, and the NF at tt reads 2.657 dB.

Rule script blind to jogs and bare P+
-------------------------------------

The rule script passed a 0.5 um Metal1 line whose edge carried 5 nm jogs every 0.4 um at 0.200 um from a neighbour over 5 um, because the jogs cut the edge into runs shorter than the 1 um that M1.e needs. It also counted any P+ Activ outside an NWell as a substrate tie, so an uncontacted island or a 5 nm sliver passed LU.b. Runs are now measured on the merged metal with edge steps up to 10 nm smoothed, with the space read again on the drawn shapes, and a tie must carry a contact under Metal1. Both layouts are tests in ``tests/test_measure_rules.py``, which fail on the earlier script.

Model gain in test mode, composed from the blocks
-------------------------------------------------

The first model composed from block runs, the core's two-port at the core plane cascaded with each state's input network and with the buffer's two-port, agreed with the whole transistor circuit on NF within 0.006 dB, but read the gain to RFOUT and TESTOUT 1.9 to 2.8 dB low in every test state at tt, while normal mode agreed within 0.14 dB (``signoff sim signoff/blans.toml model --corner tt``, extracted core and bank). The transistor fixture with the supply bondwire shortened from 1 nH to 1 pH gave 25.19 dB from the pad in the test-mode through state in place of 27.19 dB, against 24.61 dB from the model, so the cause was the buffer's drain current. It returns through the shared 1 nH bondwire and Ld into the tank, and two two-ports joined at RFOUT alone cannot hold that loop. The core and the buffer are now measured as three-ports, with the supply behind the bondwire as the third port, and joined at RFOUT and at the supply by their admittance matrices. The gains then agree within 0.015 dB at the model's three frequencies and 0.063 dB between them at the four corners. The noise parameters still come from the cascade, since the loop moves them by far less.

Test path unstable on the mixer load
------------------------------------

The ``sp`` bench judged the path from RFIN to TESTOUT with a 50 ohm port on RFOUT, which swamped the tank. With RFOUT at the 250 fF mixer alone, mu of that path was 0.941 at 2.51 GHz at ff_cold, and S11 in normal mode was -9.49 dB there. The follower drew its 14 to 30 mA from VDD, so its drain current moved VDD through the 1 nH supply bondwire and reached RFOUT through Ld. The same feedback lowered RFOUT's conductance in test mode (2.95 mS against 4.11 mS in normal mode at tt on the previous circuit), which is why the test-mode through state read 2.7 dB more gain from the pad than normal mode. The off follower itself cost normal mode only 0.04 mS with TESTOUT open and 0.23 mS with TESTOUT at 50 ohm.

The ``sp`` bench now terminates every port as the chip uses it. S11 and the path to TESTOUT are judged with RFOUT at the mixer alone, the path to RFOUT with TESTOUT at 50 ohm in test mode, and both open and at 50 ohm in normal mode. The ``ac`` and ``noise`` benches run normal mode with TESTOUT open and at 50 ohm. With TESTOUT open the NF rises by at most 0.0035 dB (``signoff sim signoff/blans.toml noise`` at the four corners, in ``build/noise_open``). The follower's drain takes its own supply through 12 ohm of rppd with 80 pF of MIM, and in normal mode a 240 um PMOS ties the follower's source to that supply, so that its gate is a capacitance of 367 fF to AC ground. Ld went from 4.1 to 3.8 nH to centre the tank again, which puts the gain's peak at 2.42 GHz at ss_hot, 2.445 GHz at tt and 2.47 GHz at ff_cold.

The figures below come from ``signoff sim signoff/blans.toml BENCH`` at the four corners, with the core and bank extracted and the other blocks as schematics.

=====================================================  ========  ========  =========  ========
figure                                                 tt        ss_hot    ss_cold    ff_cold
=====================================================  ========  ========  =========  ========
lowest mu, every path, state and termination (``sp``)  1.093     1.131     1.126      1.060
S11, highest in band (``sp``)                          -9.58 dB  -9.80 dB  -10.40 dB  -9.40 dB
normal-mode gain, lowest in band (``ac``)              22.18 dB  21.34 dB  22.14 dB   22.66 dB
normal-mode gain at 2.44 GHz (``whole``)               22.55 dB  21.63 dB  22.44 dB   23.27 dB
test-mode gain at 2.44 GHz, state 0 (``whole``)        22.59 dB  21.73 dB  22.54 dB   23.24 dB
NF at 2.44 GHz, normal and test mode (``noise``)       2.62 dB   3.20 dB   2.34 dB    2.17 dB
buffer term, highest state (``extract``)               0.0044    0.0107    0.0054     0.0021
=====================================================  ========  ========  =========  ========

The lowest mu belongs to the path from RFIN to TESTOUT near 2.24 GHz at ff_cold. Behind the filter it is set by the follower's output, which reflects 0.93 of the tester's wave there, and not by the supply (a 1 pH supply bondwire raises it only to 1.066). Normal mode and test mode now read the same gain within 0.1 dB, so there was no gain to spend on a lower core current, and supply power at tt stays at 7.22 mW.

The buffer term at ss_hot rose from 0.0076 to 0.0107 against the project's 0.01, because the test-mode gain to RFOUT no longer carries the supply's feedback. We tried five changes, each with ``.noise`` of the whole circuit in test mode on the schematic of the buffer, at ss_hot unless stated (the changes are given on the term before the typical table's available gain, 0.0126 for state 3 on this circuit). A series resistor of 3 ohm at the output raised mu at ff_cold to 1.20 but raised the term at tt by 83% (55% at 2 ohm). A sink of 14, 20 or 24 ohm moved the term by less than 2%. A follower of 420 or 490 um with Ld retuned lowered it by 9 to 12% but took mu at ff_cold to 1.044 and 1.031. Ld of 3.7 nH lowered it by 10%, and 160 pF on the follower's supply with Ld of 3.75 nH by 7%, but they pushed the ripple at ff_cold to 1.02 and 0.83 dB, and the second leaves the term at 0.0100, while ten mismatch samples at ss_hot spread the present term from 0.0103 to 0.0110. The row stands in the pending list. The tables still hold the buffer term of the previous circuit (0.0026 to 0.0028 at tt, against 0.0036 to 0.0044 now) until they are made again, and every extraction row holds with them at the four corners.

We then took the sink's own noise away at RF. A 5 nH choke (the lumped ``coil_q12``, 77 ohm at 2.44 GHz) now sits between the follower's source and the sink's rppd, and the rppd went from 2 to 1.115 um in length, so that its 10 ohm and the coil model's 6.4 ohm keep the sink at 16.4 ohm and 22 mA at tt. Since the coil model's resistance does not follow the rppd's corners, test mode's supply current moved from 21.3 to 21.7 mA at ss_hot and from 36.5 to 35.6 mA at ff_cold, and stayed at 28.2 mA at tt (operating point of the extract bench's readings deck). The coil model holds its loss at 2.44 GHz down to DC, and a drawn coil of that size would have nearer 4 ohm at DC, so the rppd is to be trimmed again when the top level is drawn. The choke is about 190 um square as four turns of 6 um TopMetal2 at 2.1 um spacing, which we estimated with the modified Wheeler formula.

On the merged circuit, with main's rebuilt model and layout, ``signoff sim signoff/blans.toml extract --corner ss_hot`` gave a term of 0.0114. We tried the changes below with ``.noise`` of the extract bench's tester readings in state 3, the highest, at ss_hot, and with ``sp``'s deck cut to the state 0 paths at ff_cold, both on the netlists of those signoff runs.

==============================================  ======================  ========================
change                                          term at ss_hot          lowest mu at ff_cold
==============================================  ======================  ========================
none                                            0.0114                  1.060
choke of 5 nH                                   0.0057                  1.034 at 2.37 GHz
choke of 3 nH                                   0.0064                  1.036
choke of 5 nH, 50, 100 or 200 ohm across it     not run                 1.046, 1.041, 1.038
choke of 5 nH, 1 ohm in series at the output    0.0071                  1.077
choke of 5 nH, 2 ohm in series at the output    0.0085                  1.110
==============================================  ======================  ========================

We take it that the sink's resistance had been damping the follower's output below the tank's resonance, where the tank drives the gate from an inductive impedance, since without it mu of the path from RFIN to TESTOUT fell under the project's 1.05 there. Even 50 ohm across the choke, which would let much of the sink's noise back, left mu at 1.046, so we kept the choke and put 1 ohm of rppd (200 by 0.5 um) between the follower's source and the DC block, where it carries no DC.

The figures below come from ``signoff sim signoff/blans.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold -j 2 --samples 0`` with the core and bank extracted and the other blocks as schematics, in ``build/h_buffer2`` for ``extract`` and ``build/h_buffer2_BENCH`` for the others.

=====================================================  =========  =========  =========  =========
figure                                                 tt         ss_hot     ss_cold    ff_cold
=====================================================  =========  =========  =========  =========
buffer term, highest state (``extract``)               0.0031     0.0072     0.0037     0.0016
lowest mu, every path, state and termination (``sp``)  1.115      1.131      1.130      1.075
S11, highest in band (``sp``)                          -10.20 dB  -10.52 dB  -11.14 dB  -9.92 dB
normal-mode gain, lowest in band (``ac``)              22.15 dB   21.29 dB   22.09 dB   22.62 dB
ripple, normal mode (``ac``)                           0.35 dB    0.32 dB    0.33 dB    0.65 dB
NF at 2.44 GHz, normal and test mode (``noise``)       2.68 dB    3.25 dB    2.38 dB    2.23 dB
supply power, normal mode (``power``)                  7.22 mW    6.52 mW    6.36 mW    7.88 mW
normal-mode gain at 2.44 GHz (``whole``)               22.51 dB   21.59 dB   22.40 dB   23.22 dB
test-mode gain at 2.44 GHz, state 0 (``whole``)        21.76 dB   21.06 dB   21.80 dB   22.26 dB
=====================================================  =========  =========  =========  =========

The buffer term now holds at every corner, and the row left the pending list. The ``settle`` rows and, at tt, the ``model`` rows hold as well (``build/h_buffer2_settle`` and ``build/h_buffer2_model``).

Test mode no longer reads the same gain to RFOUT as normal mode. The follower now follows its gate more closely, so less of its gate capacitance loads the tank, and in test mode the tank peaks at 2.525 GHz in place of 2.45 GHz at tt. In ``.ac`` of the extract bench's netlist at tt, the test-mode gain at 2.44 GHz fell from 22.54 to 21.71 dB to RFOUT and rose from 18.04 to 19.08 dB to TESTOUT, and ``whole`` reads test mode 0.75 dB under normal mode. No row judges that difference, and the extraction's errors at tt hold, but the core sees a tank in test mode that is tuned higher than in normal mode.

The tables still hold the buffer term of an earlier circuit and the bank of an earlier layout. In the same ``extract`` run, tables_match reads 0.029 at tt against 0.002, scatter_fmin 0.104 dB at ss_hot against 0.1 dB (0.110 dB before the choke) and scatter_gamma_opt_stretch 0.103 at ss_hot against 0.1 (the same before the choke), so these wait for the tables to be made again.

Bank drain risers under the VSS strap
-------------------------------------

Each arm's path from its MIM plates to its switch drains read 0.86 to 1.14 ohm in the RC extraction, up to 61% of the arm's Ron (arm 3 at tt), and splitting the resistor network at its nodes put two thirds of it in the 4 um riser and its via stack up to Metal5. Our first fix drew the switch rows 12 units long, up to four rows an arm, with 16 um risers of Metal2 and Metal3 under the strap's Metal4 and Metal5 filling up to the plate. The paths fell to 0.21 to 0.46 ohm, but each arm's bottom node gained about 45 fF to VSS, and the through state's available gain fell to -0.335 dB at tt with wire resistance and -0.278 dB with capacitance only (``signoff sim`` of ``bank_through`` at tt on the RC copy of ``signoff/bank.toml`` and on the configuration itself). The strap's Metal4 was also 38 um tall, over the 30 um at which metal needs slits. The rows now hang from a top row whose drains climb straight to Metal5 along the whole row, the strap's Metal4 stops below them, and the lower rows join on risers 4 um wide for each row. The paths read 0.24 to 0.49 ohm and the through gain -0.252 dB at tt (``make rc-record``, ``doc/layout.rst``).

Overlapping cut arrays in the core's wider wiring
-------------------------------------------------

The first drawing of the core's wider wiring failed the kit's DRC in nine rules (``signoff run signoff/lna_core.toml``). Via stacks were drawn over one another where a bus met its column and where the middle bridge crossed M1's and M2's buses, so two Via3 and Via4 arrays on different grids overlapped (V3.a, V3.b, V4.a, V4.b, M4.c1, M5.c1). The 4 um VSS rail had made the Metal1 from M1's guard ring 10.8 um tall, a wide line 0.36 um from the strips (M1.f, which ``make rules`` also reported), and the taller gate stack had pushed the gate feed's top end into the rail (M1.b, M2.b). Metals that a neighbouring stack already joins are now drawn without cuts, the guard ring's Metal1 stops 2.5 um into the rail, and the gate feed keeps its height and moves left of the gate stack, which is now 8 um square.

Amplifier rows marked as schematic
----------------------------------

The first version of the whole-amplifier run in ``make rc-record`` required every row of ``values.csv`` to come from the layout, as the block runs do. ``signoff sim`` marks every row of a run that holds any block from its schematic (here the coils, the bias, the buffer and the power-down switch) as ``schematic``, so the record would have stopped on a run that was correct. We stopped that run before it ended. The record now accepts that mark for the amplifier and instead reads each bench's ``cells.spice`` at each corner, where the core and the bank must be present with their wire resistors.

Tables without the wires' resistance
------------------------------------

The tables held the bank from its capacitance-only extraction, which is what CI simulates, while the part has wire resistance too. ``make rc-record`` runs the whole amplifier with both blocks RC-extracted, and with those tables its extract bench refused the readings at ss_hot, because state 5 read 5.610 dB against a window of 4.655 to 5.547 dB, and at tt it gave an Rn error of 7.24% against the row's 5% and refused 20.5% of the draws with 0.05 dB of scatter. So a tester reading a real part with the committed tables would have refused honest parts and read a biased Rn. The wires between the pad and the core plane shift every state's source admittance and loss, which the tables did not hold. Widening the bank's returns and plate paths and the core's wiring lowered the resistance but could not remove it.

``tables/make_tables.py --rc`` now makes a second set, ``tables/rc``, from the RC netlists that the record leaves, and the record reads the RC-extracted amplifier with it at the four corners. These are the tables for a tester. CI keeps ``tables/typical.csv``, made from the capacitance-only extraction that its own benches simulate, since the RC tables on that circuit give an RMS Fmin error of 0.135 dB at ff_cold under 0.05 dB of scatter against the row's 0.1 dB, and a difference of 0.020 in Gamma_s at tt against the 0.002 of ``tables_match`` (``signoff sim`` of ``extract`` at the four corners with ``--samples 0`` on a copy of ``signoff/blans.toml`` whose extract bench reads ``tables/rc``, run in ``build/rc_tables_on_c_run``).

Gate-feed fault that no longer applied
--------------------------------------

The core's wider wiring moved the gate feed in ``layout/lna_core.py``, and ``tests/faults/feed_resistor.patch`` still held the line that placed it before, so neither ``git apply`` nor ``patch`` could apply it. Its four fault entries would then have failed to run. We found it when we applied the patch to a copy of the project by hand. The patch now moves the feed from its present place, the copy's extraction of the patched core matches its schematic (``signoff extract signoff/lna_core.toml lna_core``), and ``signoff sim signoff/blans.toml noise model --corner tt,ss_hot,ss_cold,ff_cold --samples 0`` on that copy misses ``nf_budget`` and ``model_nf_budget`` at ss_hot with 4.549 and 4.545 dB. The fault raises the NF by 0.78 to 1.27 dB over the four corners.

Hull margin at ss_cold with wire resistance
-------------------------------------------

With the tester's tables made from the RC extraction, ``make rc-record`` holds every extract row on the RC-extracted amplifier but one. Gamma_opt lies 0.048 inside the hull of the states at ss_cold, against the project's 0.05, while CI's capacitance-only run reads 0.052 there. The wires move Gamma_opt and the states by different amounts, and the margin falls by 0.004 to 0.008 at every corner. The row therefore holds in CI only because CI sees no wire resistance.

We drew two other banks on a branch and ran each through ``signoff run signoff/bank.toml`` (DRC, LVS and the bank's rows, all passed) and ``make rc-record``. ``pad_large`` of ``tables/bank_select.txt``, which scored best among the candidates that keep the placement rules, read a margin of 0.046 at ss_cold with wire resistance. A nearer set, Cdc of 3.70 pF with pad arms of 11, 16 and 36 units and their switches scaled with them, read 0.084, 0.062, 0.053 and 0.056 at tt, ss_hot, ss_cold and ff_cold with wire resistance and met the whole record. But on the capacitance-only circuit that CI runs its margin read 0.0485 at ff_cold (``signoff sim signoff/blans.toml extract`` at the four corners), so CI would miss a row that it meets today. Its through state also sat 0.126 from Gamma_opt, under the plan's 0.15, and its through-state gain with wire resistance was -0.299 dB at ss_hot against the bank row's -0.3 dB. A smaller Cdc helps ss_cold and costs ff_cold, and a larger third arm costs the through gain, so no near set kept both circuits over 0.05. Four switch rows in the third arm also made the VSS strap's Metal4 35 um tall, which needs slits (Slt.c.M4), and that bank split it over the second row with bridges.

The committed bank stays, and the record's miss stands in ``signoff/pending`` as ``rc_record_extract``. The selection script scores every candidate but the drawn one from its schematic with wire-load estimates, and the drawn banks sat about 0.025 nearer Gamma_opt than their estimates. A set that holds both circuits needs estimates that match the RC extraction, and it comes with the ESD work, which moves every state again.

Layout builds that shared the temp folder
-----------------------------------------

A clean-clone CI run of commit 4ee07a8 ended in SIGNOFF FAIL for ``blans``. Two fault entries whose patch changes the core, ``feed_resistor`` and ``feed_resistor_nf``, failed in their build with ``FileNotFoundError`` for ``/tmp/bondpad_code_pre.py`` and ``/tmp/rfcmim_code_pre.py``. The kit's PCell library (``sg13g2_pycell_lib/__init__.py``) writes each preprocessed PCell module under a fixed name in the temp folder, loads it and deletes it, so the fault builds, which run ``make layout`` in parallel, removed each other's files. The run before it on the same circuit had passed, so the failure depends on timing. Six parallel klayout runs of ``layout/lna_core.py`` by hand did not repeat it. ``make layout`` and ``make pictures`` now give each klayout run a temp folder of its own through ``TMPDIR``, which the library reads through Python's ``tempfile``.

Settling bench timed out on a slower host
-----------------------------------------

A clean-clone CI run of commit a23faac, which changed documents only, ended in SIGNOFF FAIL for ``blans``, because the ``settle`` bench had not finished within its 10 minutes at any of the four corners. The circuit and bench were those of commit 4d8d975, whose CI run had passed. This host runs ngspice about 2.3 times slower. ``signoff sim signoff/blans.toml whole --corner tt -j 1`` took 202 s here against 88 s in the record above, and the same command for ``settle`` stopped at its time-out, while the bench's deck run by hand to its end took 7 minutes 40 seconds with two threads and read the same gain error, 0.024 dB. A time-out that a bench meets on one host and misses on another makes CI's verdict depend on the host. The ``settle`` bench now has 30 minutes, about twice its slowest corner (371 s at ss_cold in the record above) scaled to this host. No row or figure changed.
