Crossings
=========

BLANS is signed off at four corners of the specification's ranges (tt, ss_hot, ss_cold and ff_cold), which pair slow transistors with slow passives and fast with fast. The ranges also allow the crossings between them, and we run each block's shortest bench once at those crossings, outside CI. Slow and cold is the locked ss_cold already, so three corners are left.

==========  =======  =======  ========  =========================================
corner      process  VDD (V)  temp (C)  res, cap and hbt
==========  =======  =======  ========  =========================================
ff_hot_low  ff       1.08     85        bcs (fast and hot at low supply)
ss_bcs      ss       1.08     85        bcs (slow transistors with fast passives)
ff_wcs      ff       1.32     -20       wcs (fast transistors with slow passives)
==========  =======  =======  ========  =========================================

``crossings/blans.toml`` includes the sign-off configuration and adds these corners, so every row and bench is the sign-off's own, and it lies outside ``signoff/`` so that CI does not run it. ``make crossings`` runs ``signoff sim`` on it at the three corners with the benches below and leaves the table and the logs in ``build/crossings/spec``. It takes about 4 minutes on two cores.

===========  ======================================================================================
bench        blocks that it exercises
===========  ======================================================================================
``ac``       core and its coils, bias, the buffer's load on RFOUT in normal mode
``noise``    core, bank in the through state, buffer in test mode
``sp``       every path in normal mode and the six source states, so the bank's arms and the buffer
``power``    bias, and the power-down of the buffer in normal mode
``extract``  bank, buffer and extractor against the core's reference grid
``whole``    the whole circuit with the sequencer in Icarus, through reset, test mode and six edges
===========  ======================================================================================

Results
-------

The figures come from ``make crossings`` on commit 9db7ea3, whose circuits are those of the datasheet run, with the core and the bank simulated from their extracted layouts (``make layout``, capacitance only), the other blocks as schematics with the estimated pad and wire loads of ``cells/blans.sp``, and the tables as committed. The run took 7 minutes 21 seconds on two cores, beside other runs. Its ``noise`` bench read normal mode with TESTOUT at 50 ohm only, as it did before it gained the reading with TESTOUT open.

================================================  ===============  ===============  ===============  ==============================
row (bench)                                       ff_hot_low       ss_bcs           ff_wcs           limit
================================================  ===============  ===============  ===============  ==============================
gain, lowest in band (``ac``)                     21.73 dB         21.70 dB         21.82 dB         at least 14 dB, 18 dB budget
NF at 2.44 GHz, normal and test mode (``noise``)  3.07 dB          3.05 dB          2.45 dB          at most 5.0 dB, 3.8 dB budget
S11, highest in band (``sp``)                     -9.24 dB         -9.49 dB         -10.73 dB        at most -7 dB, -9 dB budget
mu, lowest over paths and states (``sp``)         1.108            1.108            1.110            at least 1.05
Fmin error (``extract``)                          0.022 dB         0.038 dB         0.000 dB         at most 0.3 dB
Gamma_opt error (``extract``)                     0.016            0.018            0.016            at most 0.15
RMS Fmin error, 0.05 dB scatter (``extract``)     0.037 dB         0.044 dB         0.030 dB         at most 0.1 dB
RMS Gamma_opt error, 0.05 dB scatter              0.054            0.068            0.042            at most 0.15, 0.1 stretch
honest readings refused, 0.05 dB scatter          0%               0%               0.25%            at most 1%
hull margin of Gamma_opt (``extract``)            0.058            0.063            0.057            at least 0.05
Rn error without scatter (``extract``)            21.1%            **23.9%**        19.9%            at most 22% off typical
buffer term, highest state (``extract``)          0.0038           0.0038           0.0031           at most 0.01
transient gain, normal mode (``whole``)           22.22 dB         22.38 dB         22.21 dB         at least 14 dB
transient gain, test mode (``whole``)             21.41 dB         21.45 dB         21.79 dB         at least 14 dB
STATE code errors (``whole``)                     0                0                0                0
ripple, stretch (``ac``)                          0.49 dB          0.74 dB          0.51 dB          at most 1 dB
supply power in normal mode (``power``)           6.64 mW          6.57 mW          7.87 mW          8.5 mW, at tt only
================================================  ===============  ===============  ===============  ==============================

No block stopped working at a crossing, and every locked row is met at all three. One of the project's own rows for the test mode is missed, and it stands in ``signoff/pending``.

The hull margin at ff_hot_low read 0.046 against 0.05 on an earlier circuit and now reads 0.058. Gamma_opt and the states moved with the core's single M1 array and wider wiring and the redrawn bank, and the margin is now least at ff_wcs (0.057). S11 at ff_hot_low is -9.24 dB, 0.24 dB inside the project's -9 dB budget.

The Rn error at ss_bcs is 23.9% against 22%. The fast passives of this crossing shift every MIM together, which scales every state's offset from the through state and reads as Rn (1 + d)^2, and the slow transistors at 85 C add their own share. No bank avoids the first part. The datasheet gives Rn with this bound.
