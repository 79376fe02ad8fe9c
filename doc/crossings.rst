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

The figures come from ``make crossings`` with the core and the bank simulated from their extracted layouts (``make layout``, capacitance only), the other blocks as schematics with the estimated pad and wire loads of ``cells/blans.sp``, and the tables as committed. The run took 4 minutes 21 seconds on two cores.

================================================  ===============  ===============  ===============  ==============================
row (bench)                                       ff_hot_low       ss_bcs           ff_wcs           limit
================================================  ===============  ===============  ===============  ==============================
gain, lowest in band (``ac``)                     22.22 dB         22.31 dB         21.99 dB         at least 14 dB, 18 dB budget
NF at 2.44 GHz, normal and test mode (``noise``)  2.92 dB          2.90 dB          2.36 dB          at most 5.0 dB, 3.8 dB budget
S11, highest in band (``sp``)                     -10.27 dB        -10.54 dB        -11.45 dB        at most -7 dB, -9 dB budget
mu, lowest over paths and states (``sp``)         1.087            1.100            1.093            at least 1.05
Fmin error (``extract``)                          0.009 dB         0.026 dB         0.009 dB         at most 0.3 dB
Gamma_opt error (``extract``)                     0.021            0.024            0.014            at most 0.15
RMS Fmin error, 0.05 dB scatter (``extract``)     0.038 dB         0.040 dB         0.035 dB         at most 0.1 dB
RMS Gamma_opt error, 0.05 dB scatter              0.056            0.069            0.040            at most 0.15, 0.1 stretch
honest readings refused, 0.05 dB scatter          0%               0%               0.25%            at most 1%
hull margin of Gamma_opt (``extract``)            **0.046**        0.051            0.078            at least 0.05
Rn error without scatter (``extract``)            21.7%            **24.3%**        19.7%            at most 22% off typical
buffer term, highest state (``extract``)          0.0037           0.0041           0.0025           at most 0.01
transient gain, normal mode (``whole``)           22.56 dB         22.83 dB         22.40 dB         at least 14 dB
transient gain, test mode (``whole``)             24.86 dB         24.89 dB         24.83 dB         at least 14 dB
STATE code errors (``whole``)                     0                0                0                0
ripple, stretch (``ac``)                          0.35 dB          0.57 dB          0.58 dB          at most 1 dB
supply power in normal mode (``power``)           6.89 mW          6.68 mW          8.31 mW          8.5 mW, at tt only
================================================  ===============  ===============  ===============  ==============================

No block stopped working at a crossing, and every locked row is met at all three. Two of the project's own rows for the test mode are missed, and both stand in ``signoff/pending``.

The hull margin at ff_hot_low is 0.046 against 0.05. Fast transistors at 85 C and 1.08 V move Gamma_opt towards the edge of the hull that the RC arm's state draws, while fast passives move the states the other way. The extraction itself holds there, with 0.038 dB of RMS Fmin error under 0.05 dB of scatter and no refused reading, so we have not moved the states for it. A later bank would place Gamma_opt nearer the middle of the hull at this crossing.

The Rn error at ss_bcs is 24.3% against 22%. The fast passives of this crossing shift every MIM together, which scales every state's offset from the through state and reads as Rn (1 + d)^2, and the slow transistors at 85 C add their own share. No bank avoids the first part. The datasheet gives Rn with this bound.
