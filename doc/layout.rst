Layout
======

The core (``lna_core``) and the source-admittance bank (``bank``) are drawn by two short klayout.db scripts, ``layout/lna_core.py`` and ``layout/bank.py``, from the kit's PCells. ``make layout`` writes ``build/layout/lna_core.gds`` and ``build/layout/bank.gds``, ``make rules`` runs our own rule measurement on both, and ``make pictures`` renews ``doc/lna_core.png`` and ``doc/bank.png``. Each block has an analog configuration (``signoff/lna_core.toml``, ``signoff/bank.toml``) that holds it to zero DRC errors, an LVS match and one row on its extracted netlist at the four locked corners.

The core
--------

M1 is one row of the kit's RF cells (``rfnmos``) in one orientation, with neighbouring guard rings shared and a dummy cell at each end whose every terminal is on VSS. M2's cells sit in a second row above it, in the same orientation and centred over M1. In every cell the sources and drains are picked up by two Metal3 columns, sources on the left and drains on the right, and the gate ring by a Metal2 pad. The rows share four buses, from the bottom:

============  =======  ==========================================================
bus           layer    joins
============  =======  ==========================================================
gate          Metal2   M1's gate pads, the 8 kohm gate feed and the gate-source MIM
source        Metal3   M1's source columns, the gate-source MIM's bottom plate
middle        Metal3   M1's drain columns and M2's source columns
drain         Metal3   M2's drain columns, the snubber, damping and tank capacitor
cascode gate  Metal2   M2's gate pads, the cascode feed and the 2 pF capacitor
============  =======  ==========================================================

The snubber sits left of M2 and the damping resistor and tank capacitor right of it. The cascode capacitor is at the far left, and the two supply capacitors, each drawn as two halves because one 81.6 um MIM exceeds MIM.g, lie above everything. Top plates are reached on TopMetal2, VDD runs on a TopMetal2 spine and VSS on a Metal4 spine and rail. The cell size and counts of M1 and M2 are constants at the top of the script.

The bank
--------

Every arm has a slice of the same width, from the bottom: its two-inverter driver on shared VSS and VDD rails, the 20 kohm gate resistor, the switch as rows of its two-finger units sharing their sources, with a substrate tie under each row, and the MIM units. A dummy slice with a shorted switch and MIM stands at each end. Arms on the pad reach a TopMetal2 bus above the MIMs and arms on the core plane one below them. Cdc is at the left, with its top plate on the plane bus and its bottom plate taken up to the pad bus. A lossy arm's series rppd sits above its MIM and reaches its own bus, on the right of the MIM when that is the plane bus. The arms are constants at the top of the script, where a MIM may be given as a number of units, which are drawn on a near-square grid over one bottom plate, and the slices widen to hold the widest grid.

Rule measurement
----------------

``layout/measure_rules.py`` measures two rules of the kit in our own code and prints, for each rule and block, the worst figure and where it lies. For LU.b it finds the largest distance from any point of N+ Activ outside an NWell to the nearest substrate tie (P+ Activ outside an NWell), by bisecting on a reach drawn round every tie with a 512-corner circle, to 1 nm. For the wide-line rules it finds the least space between a line wider than the rule's width and any other shape on its metal, over a parallel run above the rule's run (M1.e and M1.f, M2.e to M5.f, TM2.bR). A missing or unreadable GDS, or a failing rule, ends it with a non-zero status. Its tests in ``tests/test_measure_rules.py`` write small layouts with known answers.

Results
-------

The figures below come from ``signoff run signoff/lna_core.toml -j 2``, ``signoff run signoff/bank.toml -j 2`` and ``make rules``, with the settled ``cells/lna_core.sp`` (M1 in 42 cells of nine fingers, M2 in 9 cells of seven, the 0.49 pF gate-source MIM) and the settled ``cells/bank.sp`` (7 um MIM units and 10 um switch units). The bank was matched with its ``cparasitic`` wire estimates taken out of ``cells/bank.sp``, since LVS refuses them as ideal elements and the layout now stands in for them.

=============================  ======================  ======================
figure                         lna_core                bank
=============================  ======================  ======================
area of the bounding box       42525 um2               50231 um2
DRC errors (kit deck)          0                       0
LVS                            match                   match
LU.b, worst (at most 20 um)    2.540 um, an M2 cell    6.240 um, arm 3's upper
                                                       switch row
M1.e, worst (at least 0.22)    0.360 um                none within 0.44 um
M3.e, worst (at least 0.24)    0.300 um                none within 0.48 um
other wide-line rules          none within twice       none within twice
                               the rule                the rule
=============================  ======================  ======================

============================================================  =======  ========  ========  ========
row (extracted layout)                                        tt       ss_hot    ss_cold   ff_cold
============================================================  =======  ========  ========  ========
core gain at 2.44 GHz, at least 14 dB (``core_gain``)         17.89    17.61     18.38     17.92
bank through-state available gain, at least -3 dB             -0.169   -0.185    -0.181    -0.157
============================================================  =======  ========  ========  ========

On the schematic the core's gain at tt reads 16.95 dB (``signoff sim signoff/lna_core.toml core_gain --corner tt --schematic``). The extraction lists every finger of an RF cell as its own RF instance. The extracted deck of that run with its wiring capacitors deleted by hand reads 18.59 dB, and the 1.29 pF of extracted wiring capacitance brings it back to 17.89 dB. The largest wiring terms are 0.40 pF from the middle node to the source, 0.20 pF from the gate to VSS and 0.12 pF from the gate to the source.
