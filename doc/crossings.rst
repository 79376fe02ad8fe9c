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

The figures come from ``make crossings`` on the schematic, with the estimated pad and wire loads of ``cells/blans.sp``, the test buffer with its 30 pF output block and the bank and tables as committed. Every row that the sign-off holds at every corner is met at the three crossings.

================================================  ===============  ===============  ===============  ==================
row (bench)                                       ff_hot_low       ss_bcs           ff_wcs           limit
================================================  ===============  ===============  ===============  ==================
gain, lowest in band (``ac``)                     19.84 dB         20.29 dB         19.99 dB         at least 14 dB
NF at 2.44 GHz, normal and test mode (``noise``)  2.52 to 2.53 dB  2.48 to 2.50 dB  1.91 to 1.92 dB  at most 5.0 dB
S11, highest in band (``sp``)                     -11.96 dB        -11.60 dB        -12.92 dB        at most -7 dB
mu, lowest over paths and states (``sp``)         1.132            1.151            1.141            at least 1.05
Fmin error (``extract``)                          0.0029 dB        0.0102 dB        0.0085 dB        at most 0.3 dB
Gamma_opt error (``extract``)                     0.030            0.064            0.026            at most 0.15
transient gain, normal mode (``whole``)           20.06 dB         20.48 dB         20.37 dB         at least 14 dB
transient gain, test mode (``whole``)             18.23 dB         18.58 dB         18.42 dB         at least 14 dB
STATE code errors (``whole``)                     0                0                0                0
ripple, stretch (``ac``)                          0.41 dB          0.30 dB          0.83 dB          at most 1 dB
supply power in normal mode (``power``)           5.10 mW          4.98 mW          6.16 mW          8.5 mW, at tt only
================================================  ===============  ===============  ===============  ==================

Two figures stand out against the locked corners. The Gamma_opt error at ss_bcs is 0.064, more than twice the 0.026 of ss_hot. This corner pairs fast MIMs, which move every source state, with slow transistors, which move Gamma_opt, and the typical tables follow neither. It stays well inside 0.15. The buffer's added noise at the core plane is 0.019 to 0.021 in F at ff_hot_low and 0.021 to 0.024 at ss_bcs (``extract``), near the 0.028 of ss_hot and above the plan's 0.01. That is the open ``buffer_term`` item of ``signoff/pending``. The extraction rows still hold there, with an Fmin error of 0.010 dB or less. The extractor accepted the readings at all three crossings, fast silicon at 85 C included.

No block stopped working at a crossing, and no row was missed.
