# BLANS

BLANS is a 2.4 GHz low-noise amplifier for the radio of a wearable medical patch, on IHP SG13G2. It covers 2.36 to 2.5 GHz from a 50 ohm port into a 250 fF mixer input. A test mode lets a production tester extract the four noise parameters of the amplifier (Fmin, Rn, Gopt and Bopt) without a tuner: an on-chip bank ahead of the core presents six known source admittances in turn, a source follower copies RFOUT to TESTOUT, and a Python extractor fits the tester's six noise figures by the multiple source impedance method (Tiemeijer et al., as reviewed in "Evaluation of noise parameter characterization methods for radio frequency integrated circuit (RFIC) device", section 3.3 and appendix 6.1).

```
 50 ohm port --Lbond--+-- RFIN pad --[ bank: Cdc and five switched arms ]-- core plane --Lg--+
                                                                                             |
                          lna_core: M1 (Ls to VSS), M2 cascode, tank Ld || MIM || rppd -- RFOUT -- mixer (250 fF)
                                                                                             |
                                                      test_buffer (source follower) -- Cout -- TESTOUT -- tester 50 ohm
 IBIAS 100 uA --> lna_bias: 1:60 mirror with replica cascode, RC-filtered gate feed, cascode bias, buffer reference
 TEST_EN, STROBE, RSTN --> sequencer (SystemVerilog) --> arm1..arm5 to the bank's drivers, STATE[2:0]
 TEST_EN --> powerdown: buffer sink off and its bias clamped in normal mode
```

## Blocks

Each analog block is one hand-written SPICE subcircuit under `cells/`, with the reason for each size beside the device. The logic is `rtl/sequencer.sv`.

| file | block |
|---|---|
| `cells/lna_core.sp` | M1 (1210/0.13 um in 60 RF fingers of one array, with a dummy finger at each end) with a 1.22 pF gate-source MIM, M2 cascode (220/0.13 um in 16 RF fingers with end dummies), damped tank, snubber, gate feed, decoupling |
| `cells/coil_q12.sp` | lumped coil with Q = 12 at 2.44 GHz, used for Lg (3.13 nH), Ls (0.7 nH), Ld (3.8 nH) and the buffer sink's choke (5 nH) |
| `cells/lna_bias.sp` | reference mirror with replica cascode, RC filter, cascode bias, reference for the buffer sink |
| `cells/bank.sp` | Cdc and five shunt arms built from one 7 um cap_cmim unit and one NMOS switch unit (one arm with rppd), each arm with its own driver; typed out by `tables/bank_select.py`, which also ranks the candidate banks in `tables/bank_select.txt` |
| `cells/test_buffer.sp` | NMOS source follower on its own filtered supply (12 ohm, 80 pF), a PMOS that holds its source in normal mode, a sink behind a 5 nH choke, and a 1 ohm series resistor and DC block into TESTOUT |
| `cells/powerdown.sp` | TEST_EN inverter, pass gate and clamp on the buffer's sink bias |
| `cells/blans.sp` | top level, with the pad and the wire-load estimates between the blocks, and the input network (pad, bank, plane wire) on which the states are measured |
| `rtl/sequencer.sv` | state register on STROBE, arm decoder and STATE output |
| `rtl/sequencer_cosim.sv`, `rtl/sequencer_cosim.sp` | the sequencer with one input and one output vector, in ngspice through d_cosim and Icarus |
| `benches/sequencer_bench.sv`, `benches/sequencer_reset.sv`, `benches/logic.py` | the sequencer's self-checking bench and reset test in Icarus, and the runner that prints their figures |
| `flow/` | the script, settings and constraints that take the sequencer through the kit's stock OpenROAD flow |
| `model/blans.va`, `model/parameters.py`, `benches/model.py` | the Verilog-A model of BLANS over the band, its composition from runs of the blocks, and the bench that runs the blocks, composes the model and compares it with the transistors |
| `extractor/` | the noise-parameter extractor (Python package and command line) |
| `tables/` | the extractor's tables of the bank at typical and its bounds, from the capacitance-only extraction for CI and from the RC extraction in `tables/rc/` for a tester, with the scripts that make them and choose the bank |

The core and the bank are drawn (`layout/`), and `signoff/blans.toml` simulates both from their extracted layouts, with capacitance only. The top level is not drawn, so the pad (100 fF to VSS) and the wires between the blocks and the coils (a `cparasitic` of 10 to 30 fF each) stay estimates in `cells/blans.sp`. The bench supplies VDD through 1 nH and 0.2 ohm, IBIAS from a 100 uA source with 1 Mohm in parallel, logic inputs through 50 ohm with 200 ps edges, and RFIN through a bondwire of 1 nH and 0.1 ohm. VSS is an ideal ground in every bench. Inductance in the ground return adds to Ls and lowers mu, and one bondwire of 1 nH in VSS takes mu below 1.

## Ports

| pin | direction | function |
|---|---|---|
| RFIN | in | RF input pad, from the 50 ohm port through the bondwire |
| RFOUT | out | to the mixer input (250 fF) |
| TESTOUT | out | buffer output into the tester's 50 ohm port, active in test mode |
| IBIAS | in | 100 uA bias current, sunk by the mirror |
| TEST_EN | in | high selects test mode |
| STROBE | in | each rising edge steps the source state while TEST_EN is high |
| RSTN | in | low returns to the through state at once |
| STATE[2:0] | out | active state: 0 through, 1 to 5 the test admittances |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Test mode

The sequencer steps 0, 1, 2, 3, 4, 5 and back to 0 on each rising STROBE edge while TEST_EN is high. RSTN low clears it asynchronously. With TEST_EN low every arm is off, STATE reads 0 and the next STROBE edge clears the register. The tester holds TEST_EN and RSTN steady for 100 ns around each STROBE edge, waits 1 us after each edge and reads the noise figure at TESTOUT.

The six states surround the core's Gamma_opt. The through state lies 0.14 to 0.15 from Gamma_opt on its inductive side, three lossless arms at the pad and one at the core plane fan the other states out to 0.42 from it on the capacitive side, and one RC arm at the core plane (80 ohm of rppd and 1.34 pF, omega RC 1.66) adds conductance, so that Gamma_opt lies 0.052 or more inside the hull of the states at every corner (the datasheet run, extracted core and bank with capacitance only). The RC arm is what opens the states to an 88 degree wedge at the through state. Lossless arms behind Cdc span only 40 degrees, and without the RC arm Gamma_opt lies outside the hull (`rc_none` in `tables/bank_select.txt`). The drawn bank's wiring holds the through state's resistance at the core plane to 36 ohm at tt (`tables/bank_select.txt`), so a 1.22 pF gate-source MIM in the core lowers Ropt there to 26 ohm (the datasheet run's reference grid).

The extractor reads the readings as a CSV file with the columns `state,nf_db,temp_k`. A tester reads the part with the tables made from the RC extraction of the drawn core and bank:

    python3 -m extractor readings.csv --tables tables/rc/typical.csv --bounds tables/rc/bounds.toml --scatter 0.05

The part's wires have resistance as well as capacitance, and the tables must hold it (`doc/layout.rst`, "Wire resistance"). `make rc-record` makes `tables/rc/` and checks every extraction row with it on the RC-extracted amplifier at the four corners. `tables/typical.csv` and `tables/bounds.toml` hold the same figures from the capacitance-only extraction that CI simulates, and CI's `extract` bench reads with them.

`--scatter` is the tester's RMS reading scatter in dB, 0.05 by default. For each state the extractor removes the bank's loss at die temperature and the buffer's term by Friis, using the tables, fits F = A + B(Gs + Bs^2/Gs) + C/Gs + D(Bs/Gs) by least squares and prints Fmin, Rn, Gopt, Bopt and Gamma_opt. It refuses, with a message and a non-zero exit:

- fewer than four states, or a design matrix whose condition number is above the bound in `tables/bounds.toml`;
- garbled or repeated readings, an unknown state, or a column without its unit;
- a die temperature outside 243 to 368 K, or a stated scatter outside 0 to 1 dB;
- a reading of the window state (named in `tables/bounds.toml`) outside the window that the corner runs allow at the stated die temperature;
- a fit residual above its bound;
- any result that is not finite and positive, F at the core plane below 1, or C/B - Bopt^2 not positive.

The reading window comes from slow and fast runs at -20 and 85 C and at both supplies (`tables/make_tables.py`), widened by 0.15 dB for the spread between parts and by 3.1 times the stated scatter. `tables/make_tables.py` puts it on the state whose window keeps misread input furthest outside. That is the RC arm's state 5, the lossiest, because a reading of 2 dB typed as linear F lies only 0.4 dB below itself, while one of 4.4 dB lies 1.6 dB below. Linear F typed as dB, or dB read as linear F, lands at least 1.0 dB outside it. The residual bound is the worst corner residual with the typical tables plus the stated scatter's share at a chi-square quantile with two degrees of freedom for six readings. Each of these two refusals turns away under 0.2% of honest parts at the four corners and at the crossings of `doc/crossings.rst`, where MIM and rppd move together. Where they move apart, as with MIM at wcs and rppd at bcs, state 5 reads at the top of its window or above it, so honest parts are refused, and with a stated scatter of 0.02 dB even a reading without scatter is. Any affine map of F fits the model exactly, so the residual alone cannot catch linear F typed as dB, and the window does.

## Results

Every figure below comes from the datasheet run (`doc/datasheet.rst`, "Results"), which simulates the extracted core and bank with capacitance only, the other blocks as schematics, and the pad and wire-load estimates of `cells/blans.sp`, at the four corners. Every row of `signoff/blans.toml` is met there. The datasheet gives every row.

| figure | limit | tt | worst |
|---|---|---|---|
| gain, lowest over 2.36 to 2.5 GHz (`ac`) | at least 14 dB, 18 dB budget | 22.13 dB | 21.21 dB at ss_hot |
| NF at 2.44 GHz, through state, normal and test mode (`noise`) | at most 5.0 dB, 3.8 dB budget | 2.70 dB | 3.28 dB at ss_hot |
| S11, highest over the band (`sp`) | at most -7 dB, -9 dB budget | -10.12 dB | -9.84 dB at ff_cold |
| mu, lowest from 0.1 to 10 GHz, every mode, state, path and termination (`sp`) | above 1, 1.05 project margin | 1.116 | 1.076 at ff_cold |
| supply power, normal mode (`power`) | at most 8.5 mW | 7.22 mW | tt only |
| RMS Fmin error, 0.05 dB of scatter (`extract`) | at most 0.1 dB | 0.031 dB | 0.071 dB at ss_hot |
| Fmin error without scatter (`extract`) | at most 0.3 dB, 0.1 at tt | 0.014 dB | 0.072 dB at ss_hot |
| Gamma_opt error without scatter (`extract`) | at most 0.15, 0.1 at tt | 0.002 | 0.065 at ss_hot |
| hull margin of Gamma_opt (`extract`) | at least 0.05 | 0.086 | 0.052 at ss_cold |
| model against transistors, NF at 2.44 GHz (`model`) | at most 0.3 dB | 0.0039 dB | 0.0039 dB at tt |
| gain error 1 us after each STROBE edge (`settle`) | at most 0.1 dB | 0.024 dB | 0.033 dB at ff_cold |

With wire resistance, which CI does not extract, `make rc-record` reads an NF of 2.99 dB at tt and 3.62 dB at ss_hot, and the extraction rows hold with the tester's tables `tables/rc` except the hull margin at ss_cold, 0.048 against 0.05 (`doc/layout.rst`). The model is composed from block runs and agrees with the transistors within 0.016 dB on NF and 0.054 dB on gain over the band (`doc/model.rst`). `signoff/pending` lists every open item.

The drawn blocks pass their own configurations, `signoff/lna_core.toml` and `signoff/bank.toml`, with no DRC error and an LVS match at the four corners (`doc/layout.rst`). Five planted faults are in `tests/faults/`. A bank resistor drawn 1.5 times too long fails the bank's LVS. Arm 1 of the bank with half its MIM units, in schematic and layout alike, fails `rn_error_tt` and `tables_match`. A sequencer that steps from state 1 to state 3 gives 86 failures in the logic bench. A cascade in the model's composition that refers noise through the wrong chain matrix fails `model_nf`. The core's gate feed sized for 8 ohm in place of 8 kohm raises the NF by 0.78 to 1.27 dB, to 4.55 dB at ss_hot, on the transistors and on the model alike. The 3.8 dB budget rows `nf_budget` and `model_nf_budget` catch it, but the specification's 5.0 dB row `nf` and the model's own 5.0 dB row do not, and those two fault entries stand in `signoff/pending` as listed misses.

## Running it

On a fresh machine with the tools of this repository's CI (ngspice, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`):

    make          # the whole amplifier at tt with its sequencer, and the extraction on its simulated readings
    make test     # the extractor's tests, then signoff run on every configuration in signoff/
    make logic    # the sequencer's self-checking bench and reset test
    make flow     # the sequencer through the kit's stock OpenROAD flow, in build/flow
    make model    # the Verilog-A model compiled by OpenVAF into build/model
    make model-record RECORD_CORNERS=tt,ss_hot,ss_cold,ff_cold   # the extraction over the band on the model, outside CI
    make plots    # the datasheet's plots in doc/, from one signoff sim at the four corners
    make rc-record   # both drawn blocks and the amplifier with wire resistance, and the tester's tables in tables/rc, outside CI (about 20 minutes)

The bank and its tables are regenerated by two scripts, each in a few minutes on two cores. With `--extracted` both simulate the core and the bank from `build/extracted`, which `signoff extract signoff/lna_core.toml lna_core` and `signoff extract signoff/bank.toml bank` write from the layouts. The selection then uses the drawn bank for the candidate that `cells/bank.sp` holds, and gives every other candidate its schematic with a wire-load estimate read from the drawn bank.

    python3 tables/bank_select.py --extracted                   # score and rank the candidate banks into tables/bank_select.txt
    python3 tables/bank_select.py --write chosen                # type out cells/bank.sp for one candidate
    make tables                                                # the layouts, their extraction, then the tables from them
    python3 tables/make_tables.py --extracted --test-cases     # the same tables and the corner test cases

On a clean clone of commit 6ff208c, `.ci/run` ended with SIGNOFF PASS for `lna_core` and `bank` and SIGNOFF OPEN for `blans`. In `blans` all 49 row items pass, and six of the eight fault entries are caught. The two that are not, `feed_resistor_nf` and `feed_resistor_model_own`, are the listed misses in `signoff/pending`. Its `make test` took 1241 s on 8 cores, and each of the 364 values that it judged equals the datasheet run's.

`signoff` is the project's sign-off tool, and the project needs it. Its verdict is the last line of each run, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which `make test` prints after the verdicts. The Python tests need numpy, pytest, scikit-rf and matplotlib, which `.ci/run` installs.

## Documents

`doc/datasheet.rst` is the datasheet, with the results of one run at the four corners, the test mode as the tester sees it, and the plots. `doc/model.rst`, `doc/logic.rst` and `doc/flow.rst` describe the model, the logic benches and the flow, `doc/layout.rst` the two layouts, and `doc/crossings.rst` the runs at the crossings of the ranges.

`doc/design_review.rst` holds the faults found in the plan before design began, each with the test or run that covers it. `doc/failures.rst` keeps each design failure met on the way, with its cause and fix.
