BLANS datasheet
===============

BLANS is a 2.4 GHz low-noise amplifier for the radio of a wearable medical patch, on IHP SG13G2. It covers 2.36 to 2.5 GHz from a 50 ohm port into a 250 fF mixer input. A cascode core with inductive source degeneration and a damped LC tank drives RFOUT. A test mode lets a production tester extract the four noise parameters of the core (Fmin, Rn, Gopt and Bopt) without a tuner. An on-chip bank between the pad and the core's input plane presents six known source admittances in turn, a source follower copies RFOUT to TESTOUT, and a Python extractor fits the tester's six noise figures by the multiple source impedance method.

::

     50 ohm port --Lbond--+-- RFIN pad --[ bank: Cdc and five switched arms ]-- core plane --Lg--+
                                                                                                 |
                              lna_core: M1 (Ls to VSS), M2 cascode, tank Ld || MIM || rppd -- RFOUT -- mixer (250 fF)
                                                                                                 |
                                                          test_buffer (source follower) -- Cout -- TESTOUT -- tester 50 ohm
     IBIAS 100 uA --> lna_bias: 1:60 mirror with replica cascode, RC-filtered gate feed, cascode bias, buffer reference
     TEST_EN, STROBE, RSTN --> sequencer (SystemVerilog) --> arm1..arm5 to the bank's drivers, STATE[2:0]
     TEST_EN --> powerdown: buffer sink off and its bias clamped in normal mode

The core and the bank are drawn. Every analog figure in this datasheet outside the model's section is simulated on their extracted layouts (capacitance only), with the bias, buffer, power-down and coils as schematics. The coils are lumped models with a Q of 12. The top level is not drawn, so the pad (100 fF to VSS) and the wires between the blocks (10 to 30 fF each) are our estimates in ``cells/blans.sp``.

Ports
-----

==========  =========  ===========================================================================
pin         direction  function
==========  =========  ===========================================================================
RFIN        in         RF input pad, from the 50 ohm port through the bondwire
RFOUT       out        to the mixer input (250 fF)
TESTOUT     out        buffer output into the tester's 50 ohm port, active in test mode
IBIAS       in         100 uA bias current, sunk by the mirror
TEST_EN     in         high selects test mode
STROBE      in         each rising edge steps the source state while TEST_EN is high
RSTN        in         low returns to the through state at once
STATE[2:0]  out        active state, 0 for the through state and 1 to 5 for the test admittances
VDD, VSS    supply     1.08 to 1.32 V
==========  =========  ===========================================================================

Operating conditions
--------------------

=============================  ===========================================================
condition                      value
=============================  ===========================================================
supply VDD                     1.08 to 1.32 V, 1.2 V typical
temperature                    -20 to 85 C
bias current into IBIAS        100 uA
band                           2.36 to 2.5 GHz
source                         50 ohm through a bondwire of 1 nH and 0.1 ohm
load on RFOUT                  250 fF (mixer input)
load on TESTOUT                50 ohm (tester), in test mode
=============================  ===========================================================

The benches feed VDD through 1 nH and 0.2 ohm, IBIAS from a 100 uA source with 1 Mohm in parallel, and the logic inputs through 50 ohm with 200 ps edges. The rows are judged at four corners of these ranges.

=======  =======  =======  ========  ==========================
corner   process  VDD (V)  temp (C)  resistors, MIM and HBT
=======  =======  =======  ========  ==========================
tt       tt       1.2      27        typical
ss_hot   ss       1.08     85        wcs
ss_cold  ss       1.08     -20       wcs
ff_cold  ff       1.32     -20       bcs
=======  =======  =======  ========  ==========================

The crossings between these corners (fast and hot at low supply, and transistors against passives) are run outside sign-off and described in ``doc/crossings.rst``.

Results
-------

Every figure below comes from one run, ``signoff sim signoff/blans.toml ac noise sp power extract iip3 settle whole --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/datasheet`` after ``make layout`` and ``make rtl``, which took 46 minutes on two cores. We call it the datasheet run. It simulates the core and the bank from their extracted layouts and the other blocks as schematics, and each row is read at the corners that it names. The first 22 rows are the specification's (``signoff/blans.limits.toml``) and the rest are the project's own (``signoff/blans.toml``). A row marked "tt only" is judged at tt alone. The rows of the model, the logic and the flow come from their own runs, named in their sections below. The model's figures are the model's against the extracted core and bank, and the logic's and the flow's are from the RTL and from the routed sequencer.

=============================  =======================================================================  ================  ===================  ===========================
row                            figure (bench)                                                           limit             tt                   worst
=============================  =======================================================================  ================  ===================  ===========================
``gain``                       gain to RFOUT, lowest in the band (``ac``)                               at least 14 dB    22.49 dB             21.48 dB at ss_hot
``nf``                         NF at 2.44 GHz, through state, normal and test mode (``noise``)          at most 5.0 dB    2.60 dB              3.16 dB at ss_hot
``s11``                        S11, highest in the band (``sp``)                                        at most -7 dB     -11.01 dB            -10.95 dB at ff_cold
``mu``                         mu from 0.1 to 10 GHz, lowest over the modes, states and paths (``sp``)  above 1           1.095                1.068 at ff_cold
``power``                      supply power in normal mode (``power``)                                  at most 8.5 mW    7.45 mW              tt only
``fmin_error``                 Fmin error against the reference grid (``extract``)                      at most 0.3 dB    0.006 dB             0.071 dB at ss_hot
``fmin_error_tt``              the same, at tt                                                          at most 0.1 dB    0.006 dB             tt only
``gamma_opt_error``            Gamma_opt error against the reference grid (``extract``)                 at most 0.15      0.002                0.063 at ss_hot
``gamma_opt_error_tt``         the same, at tt                                                          at most 0.1       0.002                tt only
``fmin_error_mismatch``        Fmin error, 10 mismatch samples at tt (``extract``)                      at most 0.1 dB    0.0018 to 0.0069 dB  0.0069 dB, sample 5
``gamma_opt_error_mismatch``   Gamma_opt error, 10 mismatch samples at tt (``extract``)                 at most 0.1       0.0016 to 0.0072     0.0072, sample 7
``settle``                     gain error 1 us after each STROBE edge (``settle``)                      at most 0.1 dB    0.029 dB             0.046 dB at ff_cold
``function_tt``                transient gain of the whole circuit with its sequencer (``whole``)       at least 14 dB    22.71 dB             tt only
``function``                   the same, at every corner                                                at least 14 dB    22.71 dB             21.80 dB at ss_hot
``model_nf``                   model against the transistors on NF at 2.44 GHz (``model``)              at most 0.3 dB    0.00000 dB           0.00000 dB, every corner
``logic_bench``                failures of the sequencer's self-checking bench (``logic``)              0                 0                    tt only
``logic_reset``                unknown outputs after reset in Icarus (``logic``)                        0                 0                    tt only
``flow_violations``            violations after routing (``flow``)                                      0                 0                    tt only
``flow_setup_slack``           worst setup slack, slow and fast, 5% derate (``flow``)                   at least 0 ns     98.71 ns             tt only
``flow_hold_slack``            worst hold slack, slow and fast, 5% derate (``flow``)                    at least 0 ns     0.182 ns             tt only
``iip3``                       IIP3, two tones of -25 dBm (``iip3``), stretch                           at least -10 dBm  3.87 dBm             tt only
``ripple``                     gain ripple in the band (``ac``), stretch                                at most 1 dB      0.24 dB              0.43 dB at ss_cold
``state_codes``                STATE codes off the expected sequence (``whole``)                        0                 0                    0 at every corner
``mu_margin``                  mu as above, with the project's margin (``sp``)                          at least 1.05     1.095                1.068 at ff_cold
``scatter_fmin``               RMS Fmin error, 0.05 dB of scatter (``extract``)                         at most 0.1 dB    0.033 dB             0.071 dB at ss_hot
``scatter_gamma_opt``          RMS Gamma_opt error, 0.05 dB of scatter (``extract``)                    at most 0.15      0.044                0.077 at ss_hot
``scatter_gamma_opt_tt``       the same, at tt                                                          at most 0.1       0.044                tt only
``scatter_gamma_opt_stretch``  the same at every corner, stretch                                        at most 0.1       0.044                0.077 at ss_hot
``scatter_refused``            honest readings refused, 0.05 dB of scatter (``extract``)                at most 1%        0%                   0.25% at ss_hot and ss_cold
``hull_margin``                Gamma_opt inside the hull of the six states (``extract``)                at least 0.05     0.071                0.059 at ff_cold
``rn_error_tt``                Rn error without scatter, at tt (``extract``)                            at most 5%        0.17%                tt only
``rn_error``                   Rn error without scatter, passive corners (``extract``)                  at most 22%       not judged           14.8% at ff_cold
``buffer_term_tt``             buffer term in F at the core plane, highest state, at tt (``extract``)   at most 0.005     0.0029               tt only
``buffer_term``                the same, at every corner                                                at most 0.01      0.0029               0.0076 at ss_hot
``nf_budget``                  NF as above, with the project's margin (``noise``)                       at most 3.8 dB    2.60 dB              3.16 dB at ss_hot
``s11_budget``                 S11 as above, with the project's margin (``sp``)                         at most -9 dB     -11.01 dB            -10.95 dB at ff_cold
``gain_budget``                gain as above, with the project's margin (``ac``)                        at least 18 dB    22.49 dB             21.48 dB at ss_hot
``model_own_nf``               the model's own NF, through state, normal and test mode (``model``)      at most 5.0 dB    2.60 dB              3.16 dB at ss_hot
``model_nf_budget``            the same, with the project's margin (``model``)                          at most 3.8 dB    2.60 dB              3.16 dB at ss_hot
=============================  =======================================================================  ================  ===================  ===========================

These figures equal those of the clean-clone CI run (``.ci/run``, ``signoff run signoff/blans.toml``) in every row. The lowest mu belongs to the path from RFIN to TESTOUT in test mode. Supply power is judged at tt only, and the same bench gives 8.23 mW at ff_cold.

The datasheet run also drew 10 mismatch samples at each of the other three corners, since ``signoff sim`` draws them at every corner that it is given. There the worst Fmin error was 0.075 dB (ss_hot, sample 10) and the worst Gamma_opt error 0.067 (ss_hot, sample 7), both inside the 0.1 that the mismatch rows hold at tt. Most of it is the corner's own error without mismatch (0.071 dB and 0.063 at ss_hot).

Test mode
---------

In normal mode (TEST_EN low) every arm of the bank is off, the buffer's sink is off and STATE reads 0. In test mode the sequencer steps the bank through six source states on STROBE, and the tester reads the noise figure at TESTOUT in each of them. The through state 0 is the normal-mode input network, and states 1 to 5 switch one arm each. The six states surround the core's Gamma_opt at the core plane (see the Smith charts under Plots), which is what lets a fit of six readings find it.

Tester sequence
~~~~~~~~~~~~~~~

1. Power up with RSTN low, then take RSTN high. The state register holds 0, the through state.
2. Take TEST_EN high. This turns on the buffer and its sink, and STATE reads 0.
3. Wait 1 us, check that STATE reads 0 and read the noise figure at TESTOUT at 2.44 GHz. The ``whole`` bench reads its test-mode gain 1 us after TEST_EN rises, so we keep the same wait here.
4. Give one rising edge on STROBE. The sequencer steps to the next state. Wait 1 us, check STATE and read the noise figure.
5. Repeat step 4 until state 5 has been read. The next edge returns the sequencer to 0.
6. Take TEST_EN low for normal mode. Every arm turns off and STATE reads 0 at once.

RSTN low clears the register at any time, and with TEST_EN low the next STROBE edge clears it as well.

==============================================================  ====================================
timing                                                          value
==============================================================  ====================================
TEST_EN and RSTN held steady before and after each STROBE edge  100 ns
wait after each STROBE edge before reading                      1 us
gain at 2.44 GHz 1 us after an edge, against its final value    within 0.1 dB (row ``settle``)
STROBE in the benches                                           200 ps edges through 50 ohm
==============================================================  ====================================

The ``settle`` bench gives STROBE edges every 3 us, 100 ns high, and the ``whole`` bench every 200 ns, 50 ns high. In the datasheet run the gain 1 us after an edge lay within 0.029 dB of its final value at tt and 0.046 dB at ff_cold, the worst corner.

Readings file
~~~~~~~~~~~~~

The tester writes its six readings as a CSV file with the columns ``state,nf_db,temp_k``. ``nf_db`` is the noise figure at TESTOUT in dB as read, with no correction, and ``temp_k`` is the die temperature in kelvin, the same on every row. The file below holds the six simulated readings of the ``extract`` bench at tt in the datasheet run (die at 300.15 K).

::

    state,nf_db,temp_k
    0,2.60585,300.15
    1,2.75797,300.15
    2,2.86066,300.15
    3,3.71055,300.15
    4,2.66503,300.15
    5,4.55240,300.15

Extractor
~~~~~~~~~

We read the file with

::

    python3 -m extractor readings.csv --tables tables/typical.csv --bounds tables/bounds.toml --scatter 0.05

``--scatter`` is the tester's RMS reading scatter in dB, 0.05 by default, which sets the reading window and the residual bound. For each state the extractor removes the bank's loss at die temperature and the buffer's term by Friis, using the bank's tables at typical, fits F = A + B(Gs + Bs^2/Gs) + C/Gs + D(Bs/Gs) by least squares, and prints the noise parameters at the core plane. On the file above it prints

::

    fmin_db = 2.3113
    rn_ohm = 15.6012
    gopt_ms = 17.0944
    bopt_ms = 19.2252
    gamma_opt_mag = 0.4654
    gamma_opt_deg = -108.802
    residual_db = 0.0000

against the reference grid's Fmin of 2.3056 dB and Gamma_opt of 0.4669 at -108.84 deg at tt. The extractor refuses a set of readings with a message on standard error (``extractor: refused: ...``) and exit status 1 when it finds any of these:

- fewer than four states, or a design matrix whose condition number is above the bound in ``tables/bounds.toml``
- garbled or repeated rows, an unknown state, or a column without its unit
- a die temperature outside 243 to 368 K, or a stated scatter outside 0 to 1 dB
- a reading of state 5 outside the window that the corner runs allow at the stated die temperature
- a fit residual above its bound
- a result that is not finite and positive, F at the core plane below 1, or C/B - Bopt^2 not positive

The window on state 5 catches linear F typed as dB and dB read as linear F, because either lands at least 1.0 dB outside it. Garbled input is refused with its line, for example ``'x3.71055' is not a number`` when the reading of state 3 is mistyped.

Accuracy
~~~~~~~~

The ``extract`` bench adds seeded Gaussian scatter (400 draws, seed 1) to the six simulated readings, reads each draw with the typical tables and the default scatter of 0.05 dB, and compares the result with the 7 by 7 reference grid at the same corner. It prints the figures for 0.05 dB of scatter, which the rows judge, and for 0.02 dB, which are printed only. Draws that the extractor refuses count in the refused share and not in the RMS errors. All figures come from the datasheet run on the extracted core and bank.

========================================  ========  ========  ========  ========  ===============================
figure                                    tt        ss_hot    ss_cold   ff_cold   limit
========================================  ========  ========  ========  ========  ===============================
RMS Fmin error, 0.05 dB scatter (dB)      0.033     0.071     0.036     0.054     at most 0.1
RMS Gamma_opt error, 0.05 dB scatter      0.044     0.077     0.069     0.065     at most 0.15, 0.1 at tt
honest readings refused, 0.05 dB scatter  0.00%     0.25%     0.25%     0.00%     at most 1%
RMS Fmin error, 0.02 dB scatter (dB)      0.014     0.071     0.030     0.036
RMS Gamma_opt error, 0.02 dB scatter      0.016     0.065     0.049     0.043
honest readings refused, 0.02 dB scatter  0.00%     0.00%     0.00%     0.00%
Fmin error without scatter (dB)           0.006     0.071     0.029     0.032     at most 0.3, 0.1 at tt
Gamma_opt error without scatter           0.002     0.063     0.045     0.040     at most 0.15, 0.1 at tt
Rn error without scatter                  0.2%      6.7%      10.9%     14.8%     at most 5% at tt, 22% elsewhere
hull margin of Gamma_opt                  0.071     0.080     0.071     0.059     at least 0.05
through state from Gamma_opt              0.170     0.177     0.166     0.161
========================================  ========  ========  ========  ========  ===============================

At tt the tables are exact, so the error comes from the scatter alone and falls from 0.033 to 0.014 dB when the scatter falls from 0.05 to 0.02 dB. At the other corners the typical tables do not see the corner's MIM, rppd and switch resistance, and that error stays whatever the scatter. At ss_hot it makes almost all of the 0.071 dB. Rn comes out off by up to 15% at the passive corners, because a common MIM shift d scales every state's offset from the through state and reads as Rn (1 + d)^2, which no bank avoids. A tester with 0.02 dB of scatter therefore gains most at tt and least at ss_hot.

The noise parameters of the core at the core plane from the reference grid and from the extractor on the six simulated readings (reference / extracted) are:

=======  =============  =============  =============  =============  =========================================
corner   Fmin (dB)      Rn (ohm)       Gopt (mS)      Bopt (mS)      Gamma_opt
=======  =============  =============  =============  =============  =========================================
tt       2.306 / 2.311  15.63 / 15.60  17.07 / 17.09  19.29 / 19.23  0.467 at -108.8 deg / 0.465 at -108.8 deg
ss_hot   2.798 / 2.869  20.88 / 22.28  16.26 / 17.44  20.00 / 17.60  0.491 at -108.3 deg / 0.430 at -106.9 deg
ss_cold  2.026 / 2.055  14.11 / 15.64  16.05 / 17.01  19.38 / 17.75  0.483 at -106.7 deg / 0.439 at -106.1 deg
ff_cold  1.919 / 1.887  12.16 / 10.36  17.59 / 17.50  18.46 / 20.24  0.444 at -108.7 deg / 0.478 at -111.3 deg
=======  =============  =============  =============  =============  =========================================

Layout rules
------------

Besides the kit's DRC deck, we measure two of the kit's rules on both drawn blocks in our own code (``layout/measure_rules.py``, described in ``doc/layout.rst``). LU.b asks that every part of an N+ area outside a well lies within 20 um of a substrate tie. The wide-line rules ask for 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um. ``make rules`` on the layouts of ``make layout`` printed the figures below and ended in ``rule measurement: pass``.

==========================  ===============================  ===============================
rule                        lna_core                         bank
==========================  ===============================  ===============================
LU.b (at most 20 um)        6.250 um at (11.220, 9.540)      6.240 um at (249.140, 28.999)
M1.e (at least 0.22 um)     0.360 um at (0.530, 9.540)       none within 0.44 um
M2.e (at least 0.24 um)     0.250 um at (26.645, 17.935)     none within 0.48 um
M3.e to M5.e (0.24 um)      none within 0.48 um              none within 0.48 um
M1.f to M5.f (0.6 um)       none within 1.2 um, or no line   none within 1.2 um, or no line
TM2.bR (at least 5 um)      none within 10 um                none within 10 um
==========================  ===============================  ===============================

Coordinates are in um in the block's own cell. The tightest space is 0.250 um beside a wide Metal2 line in the core, 0.01 um above the rule.

Plots
-----

``make plots`` runs ``signoff sim signoff/blans.toml ac noise sp extract settle --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/datasheet`` and then ``doc/plots.py build/datasheet``, which draws the PNGs below from the run's ``spec/values.csv`` and the curves that the benches write into their run folders. The benches' printed figures are the same with and without these curves. The committed plots were drawn from the datasheet run, which holds these benches among others (see Results), and every curve comes from the extracted core and bank.

.. figure:: frequency.png

   Gain from the source's available voltage to RFOUT (``ac``), S11 at the 50 ohm port (``sp``) and NF to RFOUT (``noise``) from 2.3 to 2.6 GHz at the four corners. The band is shaded and the specification's limits are dotted. The NF in the test-mode through state (dashed) lies within 0.004 dB of normal mode, so the two curves overlap.

.. figure:: states.png

   The six source states at the core plane (``extract``, from the extracted bank with the estimated pad and wire of ``cells/blans.sp``), the hull that they span, the 49 points of the reference grid, and Gamma_opt from the grid and from the extractor on the six simulated readings. The hull margin is the row ``hull_margin``.

.. figure:: settle.png

   Settling after STROBE at tt (``settle``). The top panel shows STROBE and the STATE code over the six edges. The middle panel shows the kick of the first edge, from the through state to state 1, at TESTOUT and RFOUT against their settled values, while the tone is still off. The bars are the bench's gain errors at 2.44 GHz 1 us after each edge, at TESTOUT and RFOUT, against the row's 0.1 dB. The bench turns its tone on only in a window ending 1 us after each edge and one ending 20 ns before the next edge, because a carrier through the whole run would cost about 100 times the time steps.

.. figure:: lna_core.png

   The core's layout (``make pictures``).

.. figure:: bank.png

   The bank's layout (``make pictures``).

Model
-----

``model/blans.va`` is a Verilog-A model of the whole of BLANS at 2.44 GHz, compiled by OpenVAF, with the pins of the top cell. For normal mode and each of the six test states it holds the input admittance at RFIN, the voltage gains to RFOUT and TESTOUT, the noise parameters at RFIN as a correlated noise pair, and the buffer's own noise at TESTOUT. The ``model`` bench takes these figures from the transistors at the corner it runs at, with the core and the bank extracted, and runs the model on the same fixture. ``doc/model.rst`` gives the equations and the parameters.

The figures below come from ``signoff sim signoff/blans.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 3`` after ``make layout``, the model against the extracted core and bank.

============================================  ========  ========  ========  ========  =====================
figure                                        tt        ss_hot    ss_cold   ff_cold   limit
============================================  ========  ========  ========  ========  =====================
NF of the model, through state (dB)           2.5989    3.1609    2.3019    2.1559    at most 5.0, 3.8
model against transistors, NF to RFOUT (dB)   0.00000   0.00000   0.00000   0.00000   at most 0.3
worst NF error at TESTOUT, six states (dB)    0.00002   0.00002   0.00001   0.00001
worst gain error, RFOUT and TESTOUT (dB)      0.00000   0.00000   0.00000   0.00000
============================================  ========  ========  ========  ========  =====================

At one frequency a linear noisy two-port is described exactly by these figures, so the agreement shows that the bench reads them consistently and that ngspice sees the noise pair as the formula has it. It says nothing about other frequencies or large signals. The gains are taken from the voltage at the RFIN pad. At tt the gain to RFOUT from there is 24.48 dB in normal mode and 27.19 dB in the test-mode through state.

Band record
~~~~~~~~~~~

``make model-record RECORD_CORNERS=tt,ss_hot,ss_cold,ff_cold`` is too long for CI. At each frequency from 2.36 to 2.5 GHz in 10 MHz steps it gives the extractor the model's six readings at TESTOUT, with the corner's figures from 2.44 GHz and the committed tables of the bank at 2.44 GHz, once without scatter and 400 times with 0.05 dB RMS of seeded scatter (seed 1). The truth is the 7 by 7 grid on the extracted core at the core plane at the same frequency. The run took 3 minutes 8 seconds on three cores.

=======  ====================  ==================  ===============  ===============  ===============
corner   worst Fmin error      worst Gamma_opt     worst RMS Fmin   worst RMS        worst refused
         without scatter (dB)  error               error (dB)       Gamma_opt error
=======  ====================  ==================  ===============  ===============  ===============
tt       0.059 at 2.36 GHz     0.036 at 2.36 GHz   0.062            0.060            0%
ss_hot   0.141 at 2.36 GHz     0.079 at 2.5 GHz    0.137            0.089            0.50%
ss_cold  0.084 at 2.36 GHz     0.064 at 2.5 GHz    0.080            0.080            0.25%
ff_cold  0.061 at 2.5 GHz      0.063 at 2.36 GHz   0.077            0.084            0%
=======  ====================  ==================  ===============  ===============  ===============

The model keeps each state's Fmin, Rn and Gopt at their 2.44 GHz values while the truth moves with frequency (Fmin at tt is 2.245 dB at 2.36 GHz and 2.351 dB at 2.5 GHz), so most of the error at the band edges is the model's and not the test mode's. At 2.44 GHz the record gives the ``extract`` bench's own errors.

Logic
-----

The sequencer's two Icarus benches are described in ``doc/logic.rst``. ``signoff sim signoff/blans.toml logic flow --corner tt`` printed the figures of both.

===============================================  ======  =====
figure                                           value   limit
===============================================  ======  =====
checks made by the self-checking bench           255
failed checks (``logic_bench``)                  0       0
samples of the outputs after RSTN falls          7
unknown output bits in them (``logic_reset``)    0       0
===============================================  ======  =====

The self-checking bench covers reset, six STROBE edges twice round, TEST_EN dropped in state 2, RSTN between edges, together with an edge and held over one, and codes 6 and 7 forced through a reset release. It checks STATE and the arms against a reference model after every event, and that at most one arm is on. A sequencer that skips state 2 (``tests/faults/skipped_state.patch``) gives 86 failures.

Flow
----

``flow/run_flow.py`` takes the sequencer through the kit's stock OpenROAD flow and times the routed layout with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5% derate. STROBE is timed as a clock of 1000 ns, because the tester waits 1 us after each edge. ``doc/flow.rst`` gives the settings and the constraints. The figures come from the same run as the logic's, and the flow took under a minute.

=====================================  ========  ========  =========  ==========
figure                                 slow      fast      printed    limit
=====================================  ========  ========  =========  ==========
worst setup slack (ns)                 98.7131   99.4400   98.7131    at least 0
worst hold slack (ns)                  0.4344    0.1821    0.1821     at least 0
violations after routing                                   0          0
=====================================  ========  ========  =========  ==========
