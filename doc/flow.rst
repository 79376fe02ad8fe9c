Flow
====

The sequencer (``rtl/sequencer.sv``) is a 3-bit state register on STROBE with an asynchronous clear on RSTN, and a decoder that drives the five arms of the bank and the STATE output. We take it through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ihp-sg13g2) with one script, ``flow/run_flow.py``, and judge what it prints with the locked rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``.

==========  =========  ===========================================================
port        direction  function
==========  =========  ===========================================================
strobe      in         the clock, each rising edge steps the state in test mode
rstn        in         low clears the state register at once
test_en     in         high selects test mode, low turns every arm off
arm[5:1]    out        arm k is high in state k only
state[2:0]  out        the active state, 0 outside test mode
==========  =========  ===========================================================

Running it
----------

``make flow`` runs ``python3 flow/run_flow.py``. The script empties ``build/flow``, runs the flow's ``finish`` target there with ``WORK_HOME`` and two cores, then times the final ODB with the flow's own extracted SPEF in OpenSTA, once with the slow Liberty and once with the fast one (``flow/timing.tcl``). It prints three figures.

==================  ==============================================================================
figure              source
==================  ==============================================================================
route_violations    the last violation count in the detailed router's log, which must say the routing completed
setup_slack_ns      the worse of the two corners' ``report_worst_slack -max``, with recovery checks
hold_slack_ns       the worse of the two corners' ``report_worst_slack -min``, with removal checks
==================  ==============================================================================

The script exits non-zero without printing a figure when the flow fails, when the router's log has no count or no completion, when OpenSTA fails or prints no slack, when a slack is not finite, and when ``check_setup`` counts unclocked registers or unconstrained endpoints. Under signoff the same script is the command bench ``flow`` in ``signoff/blans.toml`` and works in the run's own folder under ``build/``. Nothing of the kit or the flow is copied into the repository, and the flow's ``make lvs`` is never called because it fails as installed. ``tests/test_flow_figures.py`` checks the readers on logs in ``tests/cases``.

Constraints
-----------

``flow/sequencer.sdc`` is read by the flow and again by the timing script. The tester waits 1 us after each STROBE edge, so STROBE never comes faster than once a microsecond and we time it at that rate, a period of 1000 ns. The tester holds TEST_EN and RSTN steady from 100 ns before to 100 ns after each edge, so they get a largest input delay of 900 ns and a smallest one of 100 ns. The outputs must settle within 100 ns of an edge, which leaves the bank and the core 900 ns of the 1 us wait. TEST_EN and RSTN reach the outputs without a clock edge, so those paths get one more period, which again asks for settling by 100 ns after the edge that follows the change. Inputs have 200 ps edges as in the benches, and each output drives 20 fF. Every path is derated by 5% (``set_timing_derate -early 0.95``, ``-late 1.05``).

Settings
--------

The settings live in ``flow/config.mk``, with the track and routing layer scripts beside it.

=============================================  ========================================================================
setting                                        why
=============================================  ========================================================================
``CORNERS = slow fast``                        the stock flow repairs one corner otherwise, and we judge the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
``HOLD_SLACK_MARGIN = 0.1``                    the flow repairs hold paths under 0.1 ns, and found none here
``CTS_CLUSTER_SIZE = 8``                       Liberty's fanout limit of 8 binds the clock tree's leaves
``CTS_BUF_DISTANCE = 100``                     the root needs a buffer distance, and 50 to 200 served on this kit
``MAKE_TRACKS`` (``flow/tracks.tcl``)          tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 match the cells' grid
``FASTROUTE_TCL`` (``flow/fastroute.tcl``)     a layer adjustment of 0.3 on Metal2 to Metal5
``FILL_CELLS``                                 filler cells only, without decap cells
``DIE_AREA``, ``CORE_AREA``                    a 95 um die with a 60 um core, since the kit's TopMetal1 straps need about 55 um
``PLACE_PINS_ARGS``                            pins on the north and south edges only
``SYNTH_HDL_FRONTEND = slang``                 Yosys's built-in SystemVerilog reader (read_slang)
=============================================  ========================================================================

The stock power grid stopped the first run with PDN-0185 on a core sized by utilization, because its TopMetal1 straps need about 55 um of width. With pins on every edge the router held one Metal3 spacing violation between STROBE's pin on the east edge and a VDD via stack of the ring for 19 iterations before it cleared, so we keep the pins off the east and west edges, where the ring has a via stack at every row. The router then ends clean after its second iteration.

Results
-------

The figures come from ``make flow``, which took 43 s of wall time on two cores, and agree with ``signoff sim signoff/blans.toml flow --corner tt --out build/sim`` (48 s), which met all three rows. Timing is on the routed layout with the SPEF of the flow's own extraction (OpenRCX, ``6_final.spef``).

=======================  ========  ========  =========
figure                   slow      fast      printed
=======================  ========  ========  =========
worst setup slack (ns)   98.7131   99.4400   98.7131
worst hold slack (ns)    0.4344    0.1821    0.1821
route violations                             0
=======================  ========  ========  =========

The worst setup path runs from a state register to an arm output against the 100 ns settling budget, and the worst hold path at both corners runs from state register 2 to state register 0. The flow's own final report, which times both corners in one session, gives the same worst setup slack (98.71 ns) and hold slack (0.18 ns). The design has 3 flip-flops and 21 cells after synthesis, and 35 cells after placement, clock tree and repair, with 410 um2 of cell area (12% of the core) and 699 um of routed wire. The clock tree has three buffers and one inverter, with a setup skew of 0.01 ns.

We ran the flow's ``make drc`` once by hand on the same work folder (not part of the script). The kit's minimal KLayout deck took 3 s and reported 15 items, and every one is a density or fill-coverage rule over the whole die (M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d, AFil.g/g1, AFil.g2/g3, GFil.g). Those rules hold over the chip and are met by the chip's fill, not by one small block. With the flow's metal fill on (``USE_FILL = 1``) 13 remained, so we leave it off. No LVS was run.
