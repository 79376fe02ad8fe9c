Layout
======

The core (``lna_core``) and the source-admittance bank (``bank``) are drawn by two short klayout.db scripts, ``layout/lna_core.py`` and ``layout/bank.py``, from the kit's PCells. ``make layout`` writes ``build/layout/lna_core.gds`` and ``build/layout/bank.gds``, ``make rules`` runs our own rule measurement on both, and ``make pictures`` renews ``doc/lna_core.png`` and ``doc/bank.png``. Each block has an analog configuration (``signoff/lna_core.toml``, ``signoff/bank.toml``) that holds it to zero DRC errors, an LVS match and one row on its extracted netlist at the four locked corners.

The core
--------

Every finger of M1 and M2 is one instance in ``cells/lna_core.sp`` (60 fingers of 20.16 um for M1, 16 of 13.78 um for M2), because the extraction gives every finger of an RF cell its own instance with ``rfmode=1``. M1 is drawn as a stack of three ``rfnmos`` cells of 20 fingers that share their guard bars, with a one-finger dummy cell at each end of the stack whose every terminal is on VSS. M2 is one cell of 16 fingers beside the middle of the stack, in the same orientation, with its guard ring joined to M1's on Metal1. The fingers run horizontally, so every source and drain strip is 20 um long.

The kit's Metal2 over every strip is left out (``Met2Cont`` off). Sources are taken up at the left ends of the strips and drains at the right ends, each by a 5 um Metal2 bus with Metal3 over it. With the kit's Metal2 strips and Metal3 columns over half of every finger, the middle node had 388 fF to the source, and most of it lay between the strips. Feeding the two nets from opposite ends also gives every finger the same path length from source to drain. The gate ring of every M1 cell has Metal2 on both upright bars, and the left bars are joined by a Metal2 plate that carries the gate. The nets are:

============  =======  ====================================================================
net           layer    joins
============  =======  ====================================================================
gate          Metal2   the plate on M1's gate rings, the 8 kohm gate feed, the gate-source MIM (on TopMetal2)
source        Metal3   M1's left buses down to a bus under the stack, the gate-source MIM's bottom plate
middle        Metal3   M1's right buses, bridged to M2's left buses
drain         Metal3   M2's right buses up to a bus that reaches the snubber, damping and tank capacitor
cascode gate  Metal2   a pad on M2's gate ring, the cascode feed and the 2 pF capacitor below M2
============  =======  ====================================================================

The gate-source MIM sits below left of the stack and the cascode capacitor below M2, with the snubber capacitor on it. The three 73 um supply squares stand in a row right of the circuit, and the four damped halves and two more squares in a row above, each damped pair with its 14 ohm rppd below it. The squares' bottom plates are joined on Metal5 and reach the guard rings through a Metal4 rail over the stack. VDD runs on TopMetal2 bars across the rows of top plates to a spine on the right. The cell sizes and counts of M1 and M2 are constants at the top of the script.

The bank
--------

Every arm has a slice of the same width, from the bottom: its two-inverter driver on shared VSS and VDD rails, the 20 kohm gate resistor, the switch as rows of its two-finger units sharing their sources, with a substrate tie under each row, and the MIM units. A dummy slice with a shorted switch and MIM stands at each end. Arms on the pad reach a TopMetal2 bus above the MIMs and arms on the core plane one below them. Cdc is at the left, with its top plate on the plane bus and its bottom plate taken up to the pad bus. A lossy arm's series rppd sits above its MIM and reaches its own bus, on the right of the MIM when that is the plane bus. The arms are constants at the top of the script, where a MIM may be given as a number of units, which are drawn on a near-square grid over one bottom plate, and the slices widen to hold the widest grid.

Rule measurement
----------------

``layout/measure_rules.py`` measures two rules of the kit in our own code and prints, for each rule and block, the worst figure and where it lies. For LU.b it finds the largest distance from any point of N+ Activ outside an NWell to the nearest substrate tie (P+ Activ outside an NWell), by bisecting on a reach drawn round every tie with a 512-corner circle, to 1 nm. For the wide-line rules it finds the least space between a line wider than the rule's width and any other shape on its metal, over a parallel run above the rule's run (M1.e and M1.f, M2.e to M5.f, TM2.bR). A missing or unreadable GDS, or a failing rule, ends it with a non-zero status. Its tests in ``tests/test_measure_rules.py`` write small layouts with known answers.

Results
-------

The figures below come from ``signoff run signoff/lna_core.toml -j 4``, ``signoff run signoff/bank.toml -j 4`` and ``make rules``, with the core of 60 single M1 fingers and 16 single M2 fingers, its 1.22 pF gate-source MIM (28.5 um square) and the 40 pF undamped supply decoupling, and with the bank of 7 um MIM units and 10 um switch units as ``cells/bank.sp`` has it. Both configurations end in SIGNOFF PASS, and the bank's planted resistor-length fault fails its LVS.

=============================  ======================  ======================
figure                         lna_core                bank
=============================  ======================  ======================
area of the bounding box       63190 um2               50231 um2
extracted wiring capacitance   772 fF                  618 fF
DRC errors (kit deck)          0                       0
LVS                            match                   match
LU.b, worst (at most 20 um)    6.250 um, mid-finger    6.240 um, arm 3's upper
                               in M1's lowest cell     switch row
M1.e, worst (at least 0.22)    0.360 um                none within 0.44 um
M2.e, worst (at least 0.24)    0.250 um                none within 0.48 um
other wide-line rules          none within twice       none within twice
                               the rule                the rule
=============================  ======================  ======================

============================================================  =======  ========  ========  ========
row (extracted layout)                                        tt       ss_hot    ss_cold   ff_cold
============================================================  =======  ========  ========  ========
core gain at 2.44 GHz, at least 14 dB (``core_gain``)         19.26    18.88     19.67     19.38
bank through-state available gain, at least -0.3 dB           -0.169   -0.185    -0.181    -0.157
============================================================  =======  ========  ========  ========

The through state's loss adds straight to the normal-mode NF, so its row holds the bank to -0.3 dB rather than the -3 dB that the plan allows every state.

Extracted wiring capacitance
----------------------------

The extraction of the core (``signoff extract signoff/lna_core.toml lna_core``) with its former 18 um gate-source MIM gave 0.76 pF of wiring capacitance in all, and with the 28.5 um MIM it gives 772 fF. The node figures below come from the 18 um core and were not taken again. The nodes that load the input match carried:

============  =========  ==============================================================
node          total      largest terms
============  =========  ==============================================================
gate          121 fF     58 fF to VSS, 41 fF to the source, 21 fF to the middle node
source        250 fF     198 fF to the middle node, 41 fF to the gate, 11 fF to VSS
middle        270 fF     198 fF to the source, 37 fF to the drain, 21 fF to the gate
drain         52 fF      37 fF to the middle node, 7 fF to VSS
cascode gate  41 fF      24 fF to VSS, 10 fF to the middle node
============  =========  ==============================================================

Most of the 198 fF from the middle node to the source lies between the interleaved source and drain strips of M1's fingers. M1's stack extracted alone with 1.5 um end buses gave 190 fF, and with the kit's Metal2 strips kept it gave 366 fF.

On the schematic the core's gain at tt reads 17.83 dB (``signoff sim signoff/lna_core.toml core_gain --corner tt --schematic``), 2 dB under the extracted 19.81 dB. The schematic's transistors take the kit's default ``pre_layout=1``, which adds the model's own estimate of the layout's parasitics, while the extracted netlist sets ``pre_layout=0`` and carries the extracted capacitance instead. The schematic deck of that run with ``pre_layout=0`` on M1 and M2 read 20.06 dB, and the extracted deck with its wiring capacitors deleted read 19.72 dB. In this fixture the tank peaks near 2.8 GHz, because the test buffer and its wiring are not on RFOUT.

Simulation time
---------------

We timed ngspice 45 on one thread at tt on the ``core_gain`` deck with the extracted core (78 MOS instances, 76 RF fingers and two dummies, with the bias, coils and fixture around it). Over three runs an operating point took 0.30 to 0.42 s of analysis time, a ``.noise`` run of one point, which makes its own operating point first, 0.41 to 0.51 s, and one of 101 points 0.60 to 0.76 s. A ``.noise`` point beyond the operating point therefore takes about 3 ms. Loading the deck and the models adds about 0.5 s a run. Direct Newton iteration does not converge on this deck, so every operating point goes through ngspice's dynamic gmin stepping, on the schematic deck as well.
