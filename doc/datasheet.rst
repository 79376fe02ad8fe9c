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

The core and the bank are drawn. Every analog figure in this datasheet is simulated on their extracted layouts with capacitance only, as CI runs them, with the bias, buffer, power-down and coils as schematics, unless it says otherwise. The wires' resistance, which CI does not extract, raises the NF by about 0.3 dB, and the section on wire resistance below gives the figures with it. The coils are lumped models with a Q of 12. The top level is not drawn, so the pad (100 fF to VSS) and the wires between the blocks (10 to 30 fF each) are our estimates in ``cells/blans.sp``.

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
ground return (VSS)            ideal in every bench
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

Every figure below comes from commit 17d14ad. Later commits change only documents, comments, the planted faults, the tester's tables ``tables/rc`` and the ``noise`` bench, whose rows come from a run of their own as described below, so its figures stand for them. The analog rows come from ``signoff sim signoff/blans.toml ac noise sp power extract iip3 model --corner tt,ss_hot,ss_cold,ff_cold -j 5 --out build/datasheet`` after ``make layout``, which took 20 minutes on five cores, and the ``settle`` and ``whole`` rows from the same command with those benches alone, in ``build/datasheet_settle`` and ``build/datasheet_whole`` (16 and 5 minutes on two cores), after ``make rtl``. We call these the datasheet run. The logic and flow rows come from ``signoff sim signoff/blans.toml logic flow --corner tt``. The ``noise`` rows come from a later run of that bench alone at the four corners (``build/noise_open``), after it gained a normal-mode reading with TESTOUT open beside the one at 50 ohm. That reading raises the NF by at most 0.0035 dB. The run simulates the core and the bank from their extracted layouts and the other blocks as schematics, and each row is judged at the corners that it names. The first 22 rows are the specification's (``signoff/blans.limits.toml``) and the rest are the project's own (``signoff/blans.toml``). A row marked "tt only" is judged at tt alone. The datasheet run drew 10 mismatch samples at every corner, since ``signoff sim`` draws them at every corner that it is given.

=============================  =====================================================================================  ================  ====================  ============================
row                            figure (bench)                                                                         limit             tt                    worst
=============================  =====================================================================================  ================  ====================  ============================
``gain``                       gain to RFOUT, lowest in the band (``ac``)                                             at least 14 dB    22.13 dB              21.21 dB at ss_hot
``nf``                         NF at 2.44 GHz, normal mode and test-mode through state (``noise``)                    at most 5.0 dB    2.703 dB              3.284 dB at ss_hot
``s11``                        S11, highest in the band (``sp``)                                                      at most -7 dB     -10.12 dB             -9.840 dB at ff_cold
``mu``                         mu from 0.1 to 10 GHz, lowest over the modes, states, paths and terminations (``sp``)  at least 1        1.116                 1.076 at ff_cold
``power``                      supply power in normal mode (``power``)                                                at most 8.5 mW    7.216 mW              tt only
``fmin_error``                 Fmin error against the reference grid (``extract``)                                    at most 0.3 dB    0.014 dB              0.072 dB at ss_hot
``fmin_error_tt``              the same, at tt                                                                        at most 0.1 dB    0.014 dB              tt only
``gamma_opt_error``            Gamma_opt error against the reference grid (``extract``)                               at most 0.15      0.0015                0.065 at ss_hot
``gamma_opt_error_tt``         the same, at tt                                                                        at most 0.1       0.0015                tt only
``fmin_error_mismatch``        Fmin error, 10 mismatch samples (``extract``)                                          at most 0.1 dB    0.011 dB to 0.015 dB  0.075 dB at ss_hot, sample 6
``gamma_opt_error_mismatch``   Gamma_opt error, 10 mismatch samples (``extract``)                                     at most 0.1       0.0017 to 0.007       0.068 at ss_hot, sample 5
``settle``                     gain error 1 us after each STROBE edge (``settle``)                                    at most 0.1 dB    0.024 dB              0.033 dB at ff_cold
``function_tt``                transient gain of the whole circuit with its sequencer (``whole``)                     at least 14 dB    21.74 dB              tt only
``function``                   the same, at every corner                                                              at least 14 dB    21.74 dB              21.03 dB at ss_hot
``model_nf``                   model against the transistors, NF at 2.44 GHz, through state (``model``)               at most 0.3 dB    0.0039 dB             0.0039 dB at tt
``logic_bench``                failures of the sequencer's self-checking bench (``logic``)                            at most 0         0                     tt only
``logic_reset``                unknown outputs after reset in Icarus (``logic``)                                      at most 0         0                     tt only
``flow_violations``            violations after routing (``flow``)                                                    at most 0         0                     tt only
``flow_setup_slack``           worst setup slack, slow and fast, 5% derate (``flow``)                                 at least 0 ns     98.71 ns              tt only
``flow_hold_slack``            worst hold slack, slow and fast, 5% derate (``flow``)                                  at least 0 ns     0.182 ns              tt only
``iip3``                       IIP3, two tones of -25 dBm (``iip3``), stretch                                         at least -10 dBm  2.436 dBm             tt only
``ripple``                     gain ripple in the band (``ac``), stretch                                              at most 1 dB      0.317 dB              0.598 dB at ff_cold
``state_codes``                STATE codes off the expected sequence (``whole``)                                      at most 0         0                     0, every corner
``mu_margin``                  mu as above, with the project's margin (``sp``)                                        at least 1.05     1.116                 1.076 at ff_cold
``scatter_fmin``               RMS Fmin error, 0.05 dB of scatter (``extract``)                                       at most 0.1 dB    0.031 dB              0.071 dB at ss_hot
``scatter_gamma_opt``          RMS Gamma_opt error, 0.05 dB of scatter (``extract``)                                  at most 0.15      0.046                 0.080 at ss_hot
``scatter_gamma_opt_tt``       the same, at tt                                                                        at most 0.1       0.046                 tt only
``scatter_gamma_opt_stretch``  the same at every corner, stretch                                                      at most 0.1       0.046                 0.080 at ss_hot
``scatter_refused``            honest readings refused, 0.05 dB of scatter (``extract``)                              at most 1%        0.00%                 0.25% at ss_cold and ss_hot
``hull_margin``                Gamma_opt inside the hull of the six states (``extract``)                              at least 0.05     0.086                 0.052 at ss_cold
``rn_error_tt``                Rn error without scatter, at tt (``extract``)                                          at most 5%        0.12%                 tt only
``rn_error``                   Rn error without scatter, passive corners (``extract``)                                at most 22%       not judged            14.3% at ff_cold
``tables_match``               largest Gamma_s difference of the bank from the tables, at tt (``extract``)            at most 0.002     0                     tt only
``buffer_term_tt``             buffer term in F at the core plane, highest state, at tt (``extract``)                 at most 0.005     0.0032                tt only
``buffer_term``                the same, at every corner                                                              at most 0.01      0.0032                0.0072 at ss_hot
``nf_budget``                  NF as above, with the project's margin (``noise``)                                     at most 3.8 dB    2.703 dB              3.284 dB at ss_hot
``s11_budget``                 S11 as above, with the project's margin (``sp``)                                       at most -9 dB     -10.12 dB             -9.840 dB at ff_cold
``gain_budget``                gain as above, with the project's margin (``ac``)                                      at least 18 dB    22.13 dB              21.21 dB at ss_hot
``model_own_nf``               the model's own NF, through state, normal and test mode (``model``)                    at most 5.0 dB    2.699 dB              3.279 dB at ss_hot
``model_nf_budget``            the same, with the project's margin (``model``)                                        at most 3.8 dB    2.699 dB              3.279 dB at ss_hot
``model_nf_2p36``              model against transistors, through-state NF at 2.36 GHz (``model``)                    at most 0.3 dB    0.0044 dB             0.0047 dB at ff_cold
``model_nf_2p5``               the same at 2.5 GHz                                                                    at most 0.3 dB    0.0034 dB             0.0036 dB at ff_cold
``model_nf_2p36_aim``          the same at 2.36 GHz, aim, stretch                                                     at most 0.1 dB    0.0044 dB             0.0047 dB at ff_cold
``model_nf_2p5_aim``           the same at 2.5 GHz, aim, stretch                                                      at most 0.1 dB    0.0034 dB             0.0036 dB at ff_cold
``model_gain_2p36``            model against transistors, through-state gain at 2.36 GHz (``model``)                  at most 0.5 dB    0.0034 dB             0.0043 dB at ff_cold
``model_gain_2p5``             the same at 2.5 GHz                                                                    at most 0.5 dB    0.0021 dB             0.0031 dB at ff_cold
``model_nf_cases``             worst NF error to RFOUT over the seven cases, 2.44 GHz (``model``)                     at most 0.3 dB    0.0097 dB             0.015 dB at ss_hot
``model_nf_cases_2p36``        the same at 2.36 GHz                                                                   at most 0.3 dB    0.0097 dB             0.015 dB at ss_hot
``model_nf_cases_2p5``         the same at 2.5 GHz                                                                    at most 0.3 dB    0.0097 dB             0.015 dB at ss_hot
``model_nf_testout``           worst NF error to TESTOUT over the six states, 2.44 GHz (``model``)                    at most 0.3 dB    0.01 dB               0.015 dB at ss_hot
``model_nf_testout_2p36``      the same at 2.36 GHz                                                                   at most 0.3 dB    0.010 dB              0.015 dB at ss_hot
``model_nf_testout_2p5``       the same at 2.5 GHz                                                                    at most 0.3 dB    0.0099 dB             0.015 dB at ss_hot
``model_nf_between``           worst NF error between the model's frequencies (``model``)                             at most 0.3 dB    0.010 dB              0.016 dB at ss_hot
``model_gain_between``         worst gain error between the model's frequencies (``model``)                           at most 0.5 dB    0.053 dB              0.053 dB at ss_cold
=============================  =====================================================================================  ================  ====================  ============================

Every row is met, and the clean-clone CI run recorded in the README (``.ci/run``, ``signoff run signoff/blans.toml``) gave the same figure in each of the 364 values that it judged. The lowest mu belongs to the path from RFIN to TESTOUT at ff_cold with RFOUT at the mixer alone. Supply power is judged at tt only, and the same bench gives 7.88 mW at ff_cold. Most of the mismatch rows' worst figure is the corner's own error without mismatch (0.072 dB in Fmin and 0.065 in Gamma_opt at ss_hot).

Wire resistance
~~~~~~~~~~~~~~~

CI extracts capacitance only. ``make rc-record`` runs both drawn blocks and the whole amplifier with wire resistance as well, outside CI (``doc/layout.rst``). On commit 17d14ad it reads an NF of 2.993 dB at tt and 3.618 dB at ss_hot in place of 2.703 and 3.283 dB, so the part should be expected about 0.3 dB above the rows above. The through path from the RFIN pad to the core plane holds 0.138 ohm, and the bank's through-state gain reads -0.252 dB at tt and -0.272 dB at ss_hot. The tester's tables, ``tables/rc``, come from this extraction. With them every extraction row holds on the RC-extracted amplifier except the hull margin at ss_cold, 0.048 against the project's 0.05, which stands in ``signoff/pending``.

Test mode
---------

In normal mode (TEST_EN low) every arm of the bank is off, the buffer's sink is off and STATE reads 0. In test mode the sequencer steps the bank through six source states on STROBE, and the tester reads the noise figure at TESTOUT in each of them. The through state 0 is the normal-mode input network, and states 1 to 5 switch one arm each. The six states surround the core's Gamma_opt at the core plane (see the Smith charts under Plots), which is what lets a fit of six readings find it.

In test mode the follower loads the tank less than in normal mode, so the tank peaks near 2.525 GHz at tt in place of 2.445 GHz. In the datasheet run the ``whole`` bench reads the test-mode gain to RFOUT at 2.44 GHz 0.50 to 0.93 dB under normal mode (21.74 against 22.46 dB at tt), and no row judges that difference. The NF in the through state stays within 0.003 dB of normal mode at every corner (``noise``), so the test mode sees the same core.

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

The ``settle`` bench gives STROBE edges every 3 us, 100 ns high, and the ``whole`` bench every 200 ns, 50 ns high. In the datasheet run the gain 1 us after an edge lay within 0.024 dB of its final value at tt and 0.033 dB at ff_cold, the worst corner.

Readings file
~~~~~~~~~~~~~

The tester writes its six readings as a CSV file with the columns ``state,nf_db,temp_k``. ``nf_db`` is the noise figure at TESTOUT in dB as read, with no correction, and ``temp_k`` is the die temperature in kelvin, the same on every row. The file below holds the six simulated readings of the ``extract`` bench at tt in the datasheet run (die at 300.15 K).

::

    state,nf_db,temp_k
    0,2.70984,300.15
    1,2.88906,300.15
    2,2.99817,300.15
    3,3.89056,300.15
    4,2.81614,300.15
    5,4.70056,300.15

Extractor
~~~~~~~~~

A tester reads the part with the tables made from the RC extraction of the drawn core and bank:

::

    python3 -m extractor readings.csv --tables tables/rc/typical.csv --bounds tables/rc/bounds.toml --scatter 0.05

``tables/typical.csv`` and ``tables/bounds.toml`` hold the same figures from the capacitance-only extraction. They belong to the circuit that CI simulates, and the readings above come from that circuit, so we read them here with ``--tables tables/typical.csv --bounds tables/bounds.toml``.

``--scatter`` is the tester's RMS reading scatter in dB, 0.05 by default, which sets the reading window and the residual bound. For each state the extractor removes the bank's loss at die temperature and the buffer's term by Friis, using the bank's tables at typical, fits F = A + B(Gs + Bs^2/Gs) + C/Gs + D(Bs/Gs) by least squares, and prints the noise parameters at the core plane. On the file above it prints

::

    fmin_db = 2.4069
    rn_ohm = 16.8897
    gopt_ms = 16.4465
    bopt_ms = 19.1876
    gamma_opt_mag = 0.4738
    gamma_opt_deg = -107.273
    residual_db = 0.0000

against the reference grid's Fmin of 2.3926 dB and Gamma_opt of 0.4752 at -107.31 deg at tt. The extractor refuses a set of readings with a message on standard error (``extractor: refused: ...``) and exit status 1 when it finds any of these:

- fewer than four states, or a design matrix whose condition number is above the bound in ``tables/bounds.toml``
- garbled or repeated rows, an unknown state, or a column without its unit
- a die temperature outside 243 to 368 K, or a stated scatter outside 0 to 1 dB
- a reading of state 5 outside the window that the corner runs allow at the stated die temperature
- a fit residual above its bound
- a result that is not finite and positive, F at the core plane below 1, or C/B - Bopt^2 not positive

The window on state 5 catches linear F typed as dB and dB read as linear F, because either lands at least 1.0 dB outside it. Garbled input is refused with its line, for example ``'x3.89056' is not a number`` when the reading of state 3 is mistyped.

Accuracy
~~~~~~~~

The ``extract`` bench adds seeded Gaussian scatter (400 draws, seed 1) to the six simulated readings, reads each draw with the typical tables and the default scatter of 0.05 dB, and compares the result with the 7 by 7 reference grid at the same corner. It prints the figures for 0.05 dB of scatter, which the rows judge, and for 0.02 dB, which are printed only. Draws that the extractor refuses count in the refused share and not in the RMS errors. All figures come from the datasheet run on the extracted core and bank.

========================================  ========  ========  ========  ========  ===============================
figure                                    tt        ss_hot    ss_cold   ff_cold   limit
========================================  ========  ========  ========  ========  ===============================
RMS Fmin error, 0.05 dB scatter (dB)      0.031     0.071     0.037     0.045     at most 0.1
RMS Gamma_opt error, 0.05 dB scatter      0.046     0.080     0.071     0.068     at most 0.15, 0.1 at tt
honest readings refused, 0.05 dB scatter  0.00%     0.25%     0.25%     0.00%     at most 1%
RMS Fmin error, 0.02 dB scatter (dB)      0.018     0.072     0.034     0.026
RMS Gamma_opt error, 0.02 dB scatter      0.017     0.067     0.051     0.044
honest readings refused, 0.02 dB scatter  0.00%     0.00%     0.00%     0.00%
Fmin error without scatter (dB)           0.014     0.072     0.034     0.021     at most 0.3, 0.1 at tt
Gamma_opt error without scatter           0.002     0.065     0.047     0.041     at most 0.15, 0.1 at tt
Rn error without scatter                  0.1%      6.8%      11.0%     14.3%     at most 5% at tt, 22% elsewhere
hull margin of Gamma_opt                  0.086     0.062     0.052     0.074     at least 0.05
through state from Gamma_opt              0.144     0.152     0.142     0.139
========================================  ========  ========  ========  ========  ===============================

At tt the tables are exact, so the error comes mostly from the scatter and falls from 0.031 to 0.018 dB when the scatter falls from 0.05 to 0.02 dB. At the other corners the typical tables do not see the corner's MIM, rppd and switch resistance, and that error stays whatever the scatter. At ss_hot it makes almost all of the 0.071 dB. Rn comes out off by up to 14% at the passive corners, because a common MIM shift d scales every state's offset from the through state and reads as Rn (1 + d)^2, which no bank avoids. A tester with 0.02 dB of scatter therefore gains most at tt and least at ss_hot.

The noise parameters of the core at the core plane from the reference grid and from the extractor on the six simulated readings (reference / extracted) are:

=======  =============  =============  =============  =============  =========================================
corner   Fmin (dB)      Rn (ohm)       Gopt (mS)      Bopt (mS)      Gamma_opt
=======  =============  =============  =============  =============  =========================================
tt       2.393 / 2.407  16.87 / 16.89  16.42 / 16.45  19.24 / 19.19  0.475 at -107.3 deg / 0.474 at -107.3 deg
ss_hot   2.903 / 2.975  22.48 / 24.00  15.72 / 16.96  19.98 / 17.57  0.499 at -107.1 deg / 0.436 at -105.6 deg
ss_cold  2.112 / 2.145  15.29 / 16.97  15.45 / 16.51  19.40 / 17.79  0.493 at -105.5 deg / 0.446 at -104.9 deg
ff_cold  1.995 / 1.973  13.15 / 11.27  16.88 / 16.61  18.47 / 20.20  0.454 at -107.0 deg / 0.490 at -109.4 deg
=======  =============  =============  =============  =============  =========================================

Layout rules
------------

Besides the kit's DRC deck, we measure two of the kit's rules on both drawn blocks in our own code (``layout/measure_rules.py``, described in ``doc/layout.rst``). LU.b asks that every part of an N+ area outside a well lies within 20 um of a substrate tie. The wide-line rules ask for 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um. ``make rules`` on the layouts of ``make layout`` at the commit of the datasheet run printed the figures below and ended in ``rule measurement: pass``.

==========================  ===============================  ===============================
rule                        lna_core                         bank
==========================  ===============================  ===============================
LU.b (at most 20 um)        10.868 um at (11.217, 17.520)    6.240 um at (120.200, 35.999)
M1.e (at least 0.22 um)     0.360 um at (0.530, 17.520)      none within 0.44 um
M2.e (at least 0.24 um)     0.280 um at (1.100, 17.520)      none within 0.48 um
M3.e and M4.e (0.24 um)     0.280 um at (1.100, 16.985)      none within 0.48 um
M5.e (at least 0.24 um)     none within 0.48 um              none within 0.48 um
M1.f to M5.f (0.6 um)       none within 1.2 um, or no line   0.800 um beside Metal4 at
                                                             (116.200, 33.600), else none
TM2.bR (at least 5 um)      none within 10 um                none within 10 um
==========================  ===============================  ===============================

Coordinates are in um in the block's own cell. The tightest space is 0.280 um beside wide Metal2 to Metal4 lines in the core, 0.04 um above the rule.

Plots
-----

``make plots`` runs ``signoff sim signoff/blans.toml ac noise sp extract settle --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/datasheet`` and then ``doc/plots.py build/datasheet``, which draws the PNGs below from the run's ``spec/values.csv`` and the curves that the benches write into their run folders. The benches' printed figures are the same with and without these curves. The committed plots were drawn by ``doc/plots.py`` from the datasheet run, its ``ac``, ``noise``, ``sp`` and ``extract`` benches from ``build/datasheet`` and ``settle`` from ``build/datasheet_settle``, and every curve comes from the extracted core and bank with capacitance only.

.. figure:: frequency.png

   Gain from the source's available voltage to RFOUT (``ac``), S11 at the 50 ohm port (``sp``) and NF to RFOUT (``noise``) from 2.3 to 2.6 GHz at the four corners. The band is shaded and the specification's limits are dotted. The NF in the test-mode through state (dashed) lies within 0.003 dB of normal mode, so the two curves overlap.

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

``model/blans.va`` is a Verilog-A model of the whole of BLANS, compiled by OpenVAF, with the pins of the top cell. For normal mode and each of the six test states it holds the input admittance at RFIN, the voltage gains to RFOUT and TESTOUT, the noise parameters at RFIN as a correlated noise pair, and the buffer's own noise at TESTOUT, at 2.36, 2.44 and 2.5 GHz with a quadratic between them. ``model/parameters.py`` composes these figures from runs of the blocks at the bench's corner: the core's noise parameters at the core plane, each state's input network from the RFIN pad to the core plane, and the buffer, with the core and the buffer joined as three-ports at RFOUT and at the supply. No figure comes from a run of the whole chip. The ``model`` bench then runs the model and the whole transistor circuit in the same fixture and compares them. ``doc/model.rst`` gives the equations, the composition and the figures of every case.

The figures below come from the datasheet run, the model against the extracted core and bank.

================================================  ========  ========  ========  ========  =====================
figure                                            tt        ss_hot    ss_cold   ff_cold   limit
================================================  ========  ========  ========  ========  =====================
NF of the model, through state (dB)               2.6993    3.2791    2.4035    2.2459    at most 5.0, 3.8
model against transistors, NF at 2.44 GHz (dB)    0.0039    0.0036    0.0029    0.0038    at most 0.3
the same at 2.36 and 2.5 GHz (dB)                 0.0044    0.0040    0.0031    0.0047    at most 0.3, aim 0.1
gain at 2.36 and 2.5 GHz (dB)                     0.0034    0.0027    0.0028    0.0043    at most 0.5
worst NF error, every case and output (dB)        0.0101    0.0151    0.0106    0.0078    at most 0.3
worst NF error between the frequencies (dB)       0.0102    0.0156    0.0110    0.0077    at most 0.3
worst gain error between the frequencies (dB)     0.053     0.052     0.053     0.046     at most 0.5
================================================  ========  ========  ========  ========  =====================

The model follows the transistors within 0.016 dB on NF and 0.054 dB on gain over the band at every corner. What remains is what the composition leaves out, such as the supply loop in the noise, and the interpolation between the three frequencies. The gains are taken from the voltage at the RFIN pad.

Band record
~~~~~~~~~~~

``make model-record RECORD_CORNERS=tt,ss_hot,ss_cold,ff_cold`` is too long for CI. At each frequency from 2.36 to 2.5 GHz in 10 MHz steps it gives the extractor the model's six readings at TESTOUT and the committed tables of the bank at 2.44 GHz, once without scatter and 400 times with 0.05 dB RMS of seeded scatter (seed 1). The truth is the 7 by 7 grid on the extracted core at the core plane at the same frequency. The run took about 5 minutes on two cores.

=======  ====================  ==================  ===============  ===============  ===============
corner   worst Fmin error      worst Gamma_opt     worst RMS Fmin   worst RMS        worst refused
         without scatter (dB)  error               error (dB)       Gamma_opt error
=======  ====================  ==================  ===============  ===============  ===============
tt       0.025 at 2.5 GHz      0.016 at 2.36 GHz   0.044            0.052            0%
ss_hot   0.094 at 2.5 GHz      0.074 at 2.5 GHz    0.090            0.086            0.25%
ss_cold  0.051 at 2.5 GHz      0.057 at 2.5 GHz    0.050            0.075            0.25%
ff_cold  0.047 at 2.36 GHz     0.056 at 2.36 GHz   0.070            0.089            0%
=======  ====================  ==================  ===============  ===============  ===============

The model's readings follow the transistors within 0.016 dB over the band, so these errors are the extractor's. Fmin rises by 0.09 to 0.14 dB over the band, and the extracted Fmin rises 0.03 to 0.07 dB faster, which we put down mostly to the tables, since they hold each state at 2.44 GHz alone. A tester that reads the part away from 2.44 GHz should expect these errors, and no row judges them there.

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
