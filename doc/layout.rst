Layout
======

The core (``lna_core``) and the source-admittance bank (``bank``) are drawn by two short klayout.db scripts, ``layout/lna_core.py`` and ``layout/bank.py``, from the kit's PCells. ``make layout`` writes ``build/layout/lna_core.gds`` and ``build/layout/bank.gds``, ``make rules`` runs our own rule measurement on both, and ``make pictures`` renews ``doc/lna_core.png`` and ``doc/bank.png``. Each block has an analog configuration (``signoff/lna_core.toml``, ``signoff/bank.toml``) that holds it to zero DRC errors, an LVS match and one row on its extracted netlist at the four locked corners.

The core
--------

Every finger of M1 and M2 is one instance in ``cells/lna_core.sp`` (60 fingers of 20.16 um for M1, 16 of 13.78 um for M2), because the extraction gives every finger of an RF cell its own instance with ``rfmode=1``. M1 is one ``rfnmos`` cell of 62 fingers inside one guard ring, a continuous array at the kit's pitch whose first and last fingers are dummies. M2 is one cell of 18 fingers beside the middle of M1, in the same orientation, with a dummy at each end and its guard ring joined to M1's on Metal1. The fingers run horizontally, so every source and drain strip is 20 um long.

The kit's RF cell joins every gate in one ring, so a dummy's gate is on its device's gate. Each dummy shares its inner strip with the next working finger (the source for M1, the middle node for M2), and its end strip gets no via, so it carries no current. We first tied the end strips to the inner ones. The extraction then gave each dummy whose source and drain were one net the diffusion area of that whole net as well (185 um2 on the source, 210 um2 on the middle node), which is not on silicon and raised the normal-mode NF at tt from 2.648 to 2.823 dB (the ``noise`` deck of that run with those two areas deleted by hand). With the end strips open the dummies cost 0.054 dB of NF at tt against the earlier core with its dummy cells on VSS (2.657 against 2.603 dB, ``noise``, extracted core and bank), for their gate capacitance and the M2 dummies' capacitance on the middle node.

The kit's Metal2 over every strip is left out (``Met2Cont`` off). Sources are taken up at the left ends of the strips and drains at the right ends, by buses of Metal2 to Metal5 over the strips' ends, 7.5 um wide on M1 and 5 um on M2. With the kit's Metal2 strips and Metal3 columns over half of every finger, the middle node had 388 fF to the source, and most of it lay between the strips. Feeding the two nets from opposite ends also gives every finger the same path length from source to drain. M1's gate ring has Metal2 on both upright bars, and the left one is widened into the plate that carries the gate. The nets are:

============  =======  ====================================================================
net           layer    joins
============  =======  ====================================================================
gate          Metal2   the plate on M1's gate ring, the 8 kohm gate feed, the gate-source MIM (on TopMetal2)
source        Metal3   M1's left bus down to a 6 um bus under the array, the gate-source MIM's bottom plate
middle        Metal3   M1's right bus, bridged to M2's left bus
drain         Metal3   M2's right bus up to a bus above M2 that reaches the snubber, damping and tank capacitor
cascode gate  Metal2   a pad on M2's gate ring, the cascode feed and the 2 pF capacitor below M2
============  =======  ====================================================================

The source, middle and drain buses and their bridges run on Metal3 to Metal5. The gate-source MIM sits below left of M1 and the cascode capacitor below M2, with the snubber capacitor on it. The gate plate carries Metal3 and Metal4 over its length and reaches the MIM's top plate through an 8 um square stack and a TopMetal2 strap across the plate, with the gate feed to the left of the stack. The drain bus runs above M2 and clears the snubber resistor, whose drain end is taken along its whole contact head on Metal1 to Metal3 and joined to M2's drain bus on Metal3. The three 73 um supply squares stand in a row right of the circuit, and the four damped halves and two more squares in a row above, each damped pair with its rppd below it (16.5 ohm at tt, 13 ohm of body and two contacts). The squares' bottom plates are joined on Metal5 and reach the guard rings through a 4 um rail of Metal4 to TopMetal1 over M1, which carries the VSS port and runs along the whole top of the first square. VDD runs on TopMetal2 bars across the rows of top plates to a spine on the right. The cell sizes and counts of M1 and M2 are constants at the top of the script.

The bank
--------

Every arm has a slice of the same width, from the bottom: its two-inverter driver on shared VSS and VDD rails, the 20 kohm gate resistor, the switch as rows of at most 16 of its two-finger units sharing their sources, with a substrate tie under each row, and the MIM units. A dummy slice with a shorted switch and MIM stands at each end. The slices run arm 1, 2, 3, 5, 4 from the left, so that the arms with the lowest Ron sit nearest the VSS port in the middle of the bank. Each row's sources rise along the whole row to a VSS strap that runs across the bank, of Metal4 over every switch row and of Metal4 to TopMetal2 below them. Every source strip has four Via1s and every drain strip five. An arm's rows hang down from the top row, whose drains climb along the whole row to Metal5, since the strap's Metal4 stops 0.8 um below them. That Metal5 fills the space up to the MIM's bottom plate across the plate's whole width. The lower rows join the top row's drains on a riser of Metal2 and Metal3 at their left, 4 um wide for each row. Arms on the pad reach a TopMetal2 bus above the MIMs and arms on the core plane one below them. Cdc is at the left, tapped along a whole side on each plate: its bottom plate on a Metal5 and TopMetal2 column on its left that carries the pad port and rises to the pad bus, and its top plate on a TopMetal2 tab over its right side that carries the plane port and joins the plane bus. A lossy arm's series rppd sits above its MIM and reaches its own bus, on the right of the MIM when that is the plane bus. The arms are constants at the top of the script, where a MIM may be given as a number of units, which are drawn on a near-square grid over one bottom plate, and the slices widen to hold the widest grid.

Rule measurement
----------------

``layout/measure_rules.py`` measures two rules of the kit in our own code and prints, for each rule and block, the worst figure and where it lies. For LU.b it finds the largest distance from any point of N+ Activ outside an NWell to the nearest substrate tie, by bisecting on a reach drawn round every tie with a 512-corner circle, to 1 nm. A tie is P+ Activ outside an NWell that carries a contact under Metal1, so an uncontacted P+ island or a sliver does not count. For the wide-line rules it finds the least space between a line wider than the rule's width and any other shape on its metal, over a parallel run above the rule's run (M1.e and M1.f, M2.e to M5.f, TM2.bR). Widths and runs are measured on the merged metal with edge steps of up to 10 nm smoothed away, so that a line whose edge carries 5 nm jogs every 0.4 um still counts as one run, and each space found is read again on the drawn shapes. Both cases are tests that the script before these two changes passed. A missing or unreadable GDS, or a failing rule, ends it with a non-zero status. Its tests in ``tests/test_measure_rules.py`` write small layouts with known answers.

Results
-------

The figures below come from ``signoff run signoff/lna_core.toml -j 2 --out build/layout_h2/lna_core``, ``signoff run signoff/bank.toml -j 2 --out build/layout_h2/bank`` and ``make rules``, with the core of 60 M1 fingers and 16 M2 fingers in single arrays with their end dummies, its 1.22 pF gate-source MIM (28.5 um square) and the 40 pF undamped supply decoupling, and with the bank of 7 um MIM units and 10 um switch units as ``cells/bank.sp`` has it. Both configurations end in SIGNOFF PASS, and the bank's planted resistor-length fault fails its LVS.

=============================  ======================  ======================
figure                         lna_core                bank
=============================  ======================  ======================
area of the bounding box       62926 um2               50904 um2
extracted wiring capacitance   796 fF                  806 fF
DRC errors (kit deck)          0                       0
LVS                            match                   match
LU.b, worst (at most 20 um)    10.868 um, mid-finger   6.240 um, top of arm 1's
                               in M1's array           switch row
M1.e, worst (at least 0.22)    0.360 um                none within 0.44 um
M2.e, worst (at least 0.24)    0.280 um                none within 0.48 um
M3.e and M4.e, worst (0.24)    0.280 um, gate plate    none within 0.48 um
                               beside M1's source bus
M4.f, worst (at least 0.6)     none within 1.2 um      0.800 um, the strap's
                                                       Metal4 below a top row
other wide-line rules          none within twice       none within twice
                               the rule                the rule (TM2.bR 5.000 um)
=============================  ======================  ======================

============================================================  =======  ========  ========  ========
row (extracted layout, capacitance only)                      tt       ss_hot    ss_cold   ff_cold
============================================================  =======  ========  ========  ========
core gain at 2.44 GHz, at least 14 dB (``core_gain``)         18.15    17.86     18.60     18.21
bank through-state available gain, at least -0.3 dB           -0.205   -0.223    -0.218    -0.190
============================================================  =======  ========  ========  ========

The through state's loss adds straight to the normal-mode NF, so its row holds the bank to -0.3 dB rather than the -3 dB that the plan allows every state. The whole amplifier with this core and bank reads, in normal mode at 2.44 GHz and tt, an NF of 2.686 dB, S11 of -11.22 dB and a lowest mu of 1.095 over every path, and each of these rows is met (``signoff sim signoff/blans.toml noise sp --corner tt -j 2``, extracted core and bank with capacitance only, run in ``build/layout_h2/blans_noise_sp_tt``). The earlier layout read 2.657 dB, -11.35 dB and 1.095. The wiring capacitance rose by 41 fF in the core and 29 fF in the bank with the wider wiring, and we did not separate what of the 0.029 dB of NF it makes. With wire resistance the same change of layout lowers the NF, as the next section shows. The other corners were not run on this layout. On the earlier one they read an NF of 3.230, 2.366 and 2.209 dB, S11 of -11.54, -12.24 and -11.19 dB and mu of 1.137, 1.128 and 1.068 at ss_hot, ss_cold and ff_cold.

Wire resistance
---------------

CI extracts capacitance only, so ``make rc-record`` measures the wire resistance of both blocks outside CI. ``layout/rc_record.py`` writes copies of ``signoff/bank.toml``, ``signoff/lna_core.toml`` and ``signoff/blans.toml`` with ``parasitics = "rc"`` for the drawn blocks to ``build/rc_record``. It runs ``bank_through`` at tt and ss_hot and ``core_gain`` at tt through ``signoff sim`` on them, ``core_gain`` at tt on ``signoff/lna_core.toml`` itself, and solves the extracted resistor networks at DC. A path between two sets of device terminals is read with the current shared equally among the terminals of each set, since every MIM unit and switch unit carries the same current. Each arm's Ron comes from an operating point of its switch units from ``cells/bank.sp`` at the corner, on with 1 mA into the drain. The through path from the RFIN pad to the core plane must stay under 0.3 ohm, because each ohm there moves the extracted Fmin by about 0.095 dB at tt. Each arm's return to VSS and its path from the MIM plates to the switch drains, both in series with Ron, must each stay under a fifth of the switch's Ron at tt. The core must lose less than 0.3 dB of gain at tt to its wires.

The block runs leave the RC netlists in ``build/rc_record/bank/netlists/bank.spice`` and ``build/rc_record/lna_core/netlists/lna_core.spice``. The record then runs ``tables/make_tables.py --rc``, which checks that both netlists exist, are newer than their GDS and hold wire resistors, and makes ``tables/rc/typical.csv`` and ``tables/rc/bounds.toml`` from them as ``make tables`` does from the capacitance-only extraction (``make tables-rc`` runs this step alone). Last it runs the whole amplifier's ``noise`` and ``extract`` benches with both blocks RC-extracted at tt, ss_hot, ss_cold and ff_cold with ``--samples 0``, its extract bench reading ``tables/rc`` (``benches/extract.py --tables tables/rc`` in the copy of ``signoff/blans.toml``). It checks that each run carried both blocks with their wire resistors and reads each corner's figures from the bench's log. The extract figures are held to the rows of ``signoff/blans.toml`` and ``signoff/blans.limits.toml`` whose figure the extract bench prints, read from those files, each at the corners that the row names. Stretch rows are printed and gate nothing, and the two mismatch rows are not run, since the record runs no samples. It prints ``rc record: met`` only when the block checks and every extract row hold, and exits non-zero otherwise.

The bank
~~~~~~~~

The run of ``make rc-record`` on this layout printed, in ohm:

====  ========  ==========  =============  ===================  ===========  =====================
arm   Ron tt    Ron ss_hot  return to VSS  MIM plate to switch  Ron/5 at tt  plate path before
====  ========  ==========  =============  ===================  ===========  =====================
1     4.154     5.747       0.619          0.423                0.831        1.130
2     3.278     4.532       0.397          0.386                0.656        1.142
3     1.481     2.045       0.198          0.239                0.296        0.904
4     4.795     6.637       0.748          0.487                0.959        0.979
5     2.394     3.308       0.409          0.320                0.479        0.859
====  ========  ==========  =============  ===================  ===========  =====================

The last column is the earlier layout, whose returns read 0.628, 0.416, 0.191, 0.763 and 0.418 ohm. We split each plate path at the nodes of its resistor network, reading for every node the resistance to the plates and to the drains, whose sum equals the whole path at the nodes on it. On arm 3 the drains' side held 0.28 ohm and the plates' side under 0.02 ohm, and the remaining 0.6 ohm lay in the 4 um riser and its via stack to Metal5. The switch rows now hang from a top row whose drains climb along the whole row to Metal5, and the lower rows join on wider risers, as the section on the bank describes. The through path holds 0.138 ohm (0.103 ohm from the pad port to Cdc's bottom plate and 0.034 ohm from its top plate to the plane port). With wire resistance the bank's through-state available gain reads -0.252 dB at tt and -0.272 dB at ss_hot, against -0.205 and -0.223 dB with capacitance only. The earlier layout read -0.246 and -0.266 dB. On the first drawn bank, whose arms returned through thin Metal1 strips joined to the rail only at the bank's ends and whose Cdc had one small tab on its bottom plate, the same reading was -0.67 dB at tt and -0.70 dB at ss_hot.

The core
~~~~~~~~

The core's gain at tt read 18.154 dB with capacitance only and 17.876 dB with wire resistance, a loss of 0.277 dB, before ``cells/blans.sp`` centred Ld at 3.8 nH. The record's run described under the whole amplifier reads 16.731 and 16.465 dB, a loss of 0.266 dB. On the earlier layout the gain fell from 18.14 to 17.17 dB. To find where, we copied the ``core_gain`` deck of the RC run at tt and set every wire resistor of one net to 0.1 mohm at a time. The gain that each net gives back is:

==================  ===========  ==========  ================================================================
net                 before (dB)  after (dB)  what carried the loss and what we changed
==================  ===========  ==========  ================================================================
vss                 0.364        0.078       1.8 to 2.1 ohm from the port to the MIMs on VSS, most of it along the 2.5 um Metal4 rail, in the return of the decoupling that carries Ld's current. The rail is now 4 um of Metal4 to TopMetal1 along the whole first square, and those paths read 0.27 to 0.61 ohm
source              0.271        0.106       0.38 ohm from M1's fingers to the port, in series with Ls. The buses are 7.5 um wide on Metal2 to Metal5 and the bus under the array is 6 um
drain               0.163        0.034       5.8 ohm from the port to the snubber's 0.3 um contact head, added to its 50 ohm. The head is stacked to Metal3 along its length and joined to M2's drain bus, 0.91 ohm now
gate                0.095        0.026       3.2 ohm to the gate-source MIM's top plate through a 3 um stack and two TopVia2s, now 0.41 ohm through an 8 um stack and a strap across the plate
middle              0.070        0.065       M1's drain strips and the bridge to M2, now on Metal2 to Metal5
snubber             0.054        0.034       1.3 ohm from the snubber's far head to its MIM, which the wider stack and plate contact hardly moved
vdd                 0.008        0.011       the supply bars on TopMetal2
cascode gate        -0.076       -0.081      shorting these wires lowers the gain
==================  ===========  ==========  ================================================================

With every wire resistor shorted the deck reads 18.159 dB, against 18.154 dB from the capacitance-only extraction. M1's gate path from the gate port to its 60 working fingers still reads 0.919 ohm. The extraction joins every finger's gate in one node of the kit's gate ring, and the resistance lies between the Metal2 plate and that ring, so the plate's added Metal3 and Metal4 did not move it. Its source path reads 0.151 ohm, against 0.381 ohm before.

The whole amplifier
~~~~~~~~~~~~~~~~~~~

With both blocks RC-extracted the whole amplifier reads an NF of 2.993 dB at tt and 3.618 dB at ss_hot, the higher of normal and test mode (``make rc-record``, runs in ``build/rc_record/blans``), against 2.703 and 3.283 dB with capacitance only (the datasheet run). In an earlier record on this layout, which read 2.976 dB at tt, we copied the RC ``noise`` deck at tt and set the wire resistors of one net to 0.1 mohm at a time, as for the core's gain. The core's wires made 0.246 dB of the NF, of which M1's gate net made 0.095 dB, the source 0.050 dB, VSS 0.039 dB and the middle node 0.011 dB, and the bank's wires made 0.051 dB. With an 8 by 3 um gate stack the gate net had made 0.144 dB. CI sees none of this, since it extracts capacitance only.

The tables that CI's ``extract`` bench reads come from the capacitance-only circuit. With those tables the RC-extracted amplifier was refused at ss_hot and read an Rn error of 7.24% at tt (``doc/failures.rst``, "Tables without the wires' resistance"). The record therefore makes the tester's tables, ``tables/rc``, from the RC netlists and reads the RC-extracted amplifier with them. Its figures beside CI's, the capacitance-only circuit with ``tables/typical.csv`` from the datasheet run, are:

======================================  =================  =================  =================  =================
figure, RC with tables/rc (CI)          tt                 ss_hot             ss_cold            ff_cold
======================================  =================  =================  =================  =================
NF, normal and test mode (dB)           2.993 (2.703)      3.618 (3.283)      2.683 (2.406)      2.500 (2.250)
Fmin error (dB)                         0.011 (0.014)      0.077 (0.072)      0.036 (0.034)      0.031 (0.021)
Gamma_opt error                         0.001 (0.002)      0.070 (0.065)      0.053 (0.047)      0.052 (0.041)
Rn error (%)                            0.03 (0.12)        8.0 (6.8)          13.0 (11.0)        15.1 (14.3)
RMS Fmin error, 0.05 dB scatter (dB)    0.031 (0.031)      0.074 (0.071)      0.039 (0.037)      0.052 (0.045)
RMS Gamma_opt error, 0.05 dB scatter    0.044 (0.046)      0.084 (0.080)      0.073 (0.071)      0.073 (0.068)
refused, 0.05 dB scatter                0% (0%)            0.25% (0.25%)      0.25% (0.25%)      0% (0%)
hull margin                             0.080 (0.086)      0.057 (0.062)      **0.048** (0.052)  0.066 (0.074)
tables match at tt                      0.0002 (0.0000)
buffer term, highest state              0.0035 (0.0032)    0.0080 (0.0072)    0.0041 (0.0037)    0.0018 (0.0016)
======================================  =================  =================  =================  =================

Every extract row holds on the RC-extracted amplifier with ``tables/rc`` except the hull margin at ss_cold, 0.048 against 0.05. The hull is the states' own, so no table can move it. The wires move Gamma_opt and the states by different amounts, and Gamma_opt lies 0.004 to 0.008 nearer the hull's edge than in CI at every corner. The record therefore ends in ``rc record: MISSED``, and the row stands in ``signoff/pending`` as ``rc_record_extract``, with the banks that we drew to mend it (``doc/failures.rst``, "Hull margin at ss_cold with wire resistance").

Body capacitance of the resistors
---------------------------------

The extraction gives each rppd body a net of its own, tied off by a 1e15 ohm resistor, with the body's capacitance to VSS on it: 16.8 fF for the tank's damping resistor and 5.4 fF for the gate feed. None of it reaches the resistor's ends. The kit's ``rppd`` (``resistors_mod.lib`` under ``libs.tech/ngspice/models``) already holds this capacitance. It is an ``r3_cmc`` resistor whose model carries 90 aF/um2 of area capacitance and 25 aF/um of perimeter capacitance to its third terminal, half of the body at each end, and its ``postsim`` parameter exists to subtract what an extraction adds. The process specification gives no poly-to-substrate figure. An ac run of the kit's model alone at tt and 2.44 GHz reads 8.0 fF at each end of the damping resistor (w 4 um, l 38 um) and 2.2 fF at each end of the gate feed (w 1 um, l 30.6 um). So the drain node keeps 8 fF of the damping resistor's body from the model, and the extraction's floating body net drops only a copy that would otherwise count twice. What the lumped model does not hold is the spread of that capacitance along the body, 2.5 kohm by 16 fF here, or an omega RC of 0.6 at 2.44 GHz. No pending row is needed.

Extracted wiring capacitance
----------------------------

The extraction of the core (``signoff extract signoff/lna_core.toml lna_core``) with its single M1 array and the wider wiring of the wire-resistance changes gives 796 fF of wiring capacitance in all. The nodes that load the input match carry:

============  =========  ==============================================================
node          total      largest terms
============  =========  ==============================================================
gate          119 fF     55 fF to VSS, 36 fF to the source, 21 fF to the middle node
source        263 fF     205 fF to the middle node, 36 fF to the gate, 16 fF to VSS
middle        278 fF     205 fF to the source, 38 fF to the drain, 21 fF to the gate
drain         58 fF      38 fF to the middle node, 10 fF to VSS, 5 fF to the cascode gate
cascode gate  42 fF      25 fF to VSS, 6 fF to the middle node, 5 fF to the drain
============  =========  ==============================================================

Most of the 205 fF from the middle node to the source lies between the interleaved source and drain strips of M1's fingers. M1's stack extracted alone with 1.5 um end buses gave 190 fF, and with the kit's Metal2 strips kept it gave 366 fF.

On the earlier core with three M1 cells the schematic read 17.83 dB of core gain at tt (``signoff sim signoff/lna_core.toml core_gain --corner tt --schematic``), 2 dB under the extracted 19.81 dB. The schematic's transistors take the kit's default ``pre_layout=1``, which adds the model's own estimate of the layout's parasitics, while the extracted netlist sets ``pre_layout=0`` and carries the extracted capacitance instead. This was not taken again on the single arrays. In the ``core_gain`` fixture the tank peaks near 2.8 GHz, because the test buffer and its wiring are not on RFOUT.

Simulation time
---------------

We timed ngspice 45 on one thread at tt on the ``core_gain`` deck with the earlier extracted core (78 MOS instances, 76 RF fingers and two dummies, with the bias, coils and fixture around it). The single arrays have 80 RF fingers, and the timing was not taken again. Over three runs an operating point took 0.30 to 0.42 s of analysis time, a ``.noise`` run of one point, which makes its own operating point first, 0.41 to 0.51 s, and one of 101 points 0.60 to 0.76 s. A ``.noise`` point beyond the operating point therefore takes about 3 ms. Loading the deck and the models adds about 0.5 s a run. Direct Newton iteration does not converge on this deck, so every operating point goes through ngspice's dynamic gmin stepping, on the schematic deck as well.
