# BLANS

BLANS is a 2.4 GHz low-noise amplifier for the radio of a wearable medical patch, on IHP SG13G2. It covers 2.36 to 2.5 GHz from a 50 ohm port into a 250 fF mixer input. A test mode lets a production tester extract the four noise parameters of the amplifier (Fmin, Rn, Gopt and Bopt) without a tuner: an on-chip bank ahead of the core presents six known source admittances in turn, a source follower copies RFOUT to TESTOUT, and a Python extractor fits the tester's six noise figures by the multiple source impedance method (Tiemeijer et al., as reviewed in "Evaluation of noise parameter characterization methods for radio frequency integrated circuit (RFIC) device", section 3.3 and appendix 6.1).

```
 50 ohm port --Lbond--+-- RFIN pad --[ bank: Cdc and five switched arms ]-- core plane --Lg--+
                                                                                             |
                          lna_core: M1 (Ls to VSS), M2 cascode, tank Ld || MIM || rppd -- RFOUT -- mixer (250 fF)
                                                                                             |
                                                      test_buffer (source follower) -- Cout -- TESTOUT -- tester 50 ohm
 IBIAS 100 uA --> lna_bias: 1:63 mirror with replica cascode, RC-filtered gate feed, cascode bias, buffer reference
 TEST_EN, STROBE, RSTN --> sequencer (SystemVerilog) --> arm1..arm5 to the bank's drivers, STATE[2:0]
 TEST_EN --> powerdown: buffer sink off and its bias clamped in normal mode
```

## Blocks

Each analog block is one hand-written SPICE subcircuit under `cells/`, with the reason for each size beside the device. The logic is `rtl/sequencer.sv`.

| file | block |
|---|---|
| `cells/lna_core.sp` | M1 (1210/0.13 um in 42 RF cells), M2 cascode (220/0.13 um in 9 RF cells), damped tank, snubber, gate feed, decoupling |
| `cells/coil_q12.sp` | lumped coil with Q = 12 at 2.44 GHz, used for Lg (2.4 nH), Ls (0.7 nH) and Ld (4.0 nH) |
| `cells/lna_bias.sp` | reference mirror with replica cascode, RC filter, cascode bias, reference for the buffer sink |
| `cells/bank.sp` | Cdc and five shunt arms of cap_cmim (one with rppd), each switched by an NMOS with its own driver |
| `cells/test_buffer.sp` | NMOS source follower and sink, output DC block into TESTOUT |
| `cells/powerdown.sp` | TEST_EN inverter, pass gate and clamp on the buffer's sink bias |
| `cells/blans.sp` | top level, with the pad and wire-load estimates that stand until the layout is extracted |
| `rtl/sequencer.sv` | state register on STROBE, arm decoder and STATE output |
| `rtl/sequencer_cosim.sv`, `rtl/sequencer_cosim.sp` | the sequencer with one input and one output vector, in ngspice through d_cosim and Icarus |
| `extractor/` | the noise-parameter extractor (Python package and command line) |
| `tables/` | the extractor's tables of the bank at typical and its bounds, with the script that makes them |

The pad is estimated as 100 fF to VSS, and each wire as a `cparasitic` of 10 to 30 fF (see `cells/blans.sp`). The bench supplies VDD through 1 nH and 0.2 ohm, IBIAS from a 100 uA source with 1 Mohm in parallel, logic inputs through 50 ohm with 200 ps edges, and RFIN through a bondwire of 1 nH and 0.1 ohm.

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

The extractor reads the readings as a CSV file with the columns `state,nf_db,temp_k`:

    python3 -m extractor readings.csv --tables tables/typical.csv --bounds tables/bounds.toml

For each state it removes the bank's loss at die temperature and the buffer's term by Friis, using `tables/typical.csv`, fits F = A + B(Gs + Bs^2/Gs) + C/Gs + D(Bs/Gs) by least squares and prints Fmin, Rn, Gopt, Bopt and Gamma_opt. It refuses, with a message and a non-zero exit, fewer than four states, an ill-conditioned set, garbled or repeated readings, a column without its unit, a die temperature outside 243 to 368 K, any result that is not finite and positive, a step from the through state to the lossiest state outside the window in `tables/bounds.toml`, and a fit residual above its bound.

## Results

Every figure below comes from the schematic, with the pad and wire-load estimates of `cells/blans.sp`, and was made by `signoff run signoff/blans.toml` under `make test` in a clean clone. The worst value over the four corners of the locked limits (tt, ss_hot, ss_cold and ff_cold) is given, with the corner where it lies. No layout exists yet, so no figure comes from an extracted netlist.

| row | limit | worst | at | range over the runs |
|---|---|---|---|---|
| gain, lowest over 2.36 to 2.5 GHz (`ac`) | at least 14 dB | 19.70 dB | ss_hot | 19.70 to 20.63 dB |
| NF at 2.44 GHz, through state, normal and test mode (`noise`) | at most 5.0 dB | 2.48 dB | ss_hot | 1.84 to 2.48 dB |
| S11, highest over the band (`sp`) | at most -7 dB | -11.4 dB | ss_hot | -13.1 to -11.4 dB |
| mu, lowest from 0.1 to 10 GHz, normal mode and six states (`sp`) | above 1 | 1.0045 | ff_cold | 1.0045 to 1.21 |
| supply power, normal mode (`power`) | at most 8.5 mW | 5.57 mW | tt | |
| Fmin error against the 7 by 7 grid (`extract`) | at most 0.3 dB, 0.1 at tt | 0.014 dB | ss_cold | 0.004 dB at tt |
| Gamma_opt error (`extract`) | at most 0.15, 0.1 at tt | 0.026 | ss_hot | 0.002 at tt |
| Fmin error, 10 mismatch samples at tt (`extract`) | at most 0.1 dB | 0.073 dB | sample 3 | 0.015 to 0.073 dB |
| Gamma_opt error, 10 mismatch samples at tt (`extract`) | at most 0.1 | 0.007 | sample 9 | 0.003 to 0.007 |
| gain error 1 us after each STROBE edge (`settle`) | at most 0.1 dB | 0.013 dB | ss_hot | |
| transient gain of the whole circuit with its sequencer (`whole`) | at least 14 dB | 19.07 dB | ss_hot | 19.65 dB at tt |
| STATE codes against the expected sequence (`whole`, the project's own row) | 0 errors | 0 | every corner | |
| IIP3, two tones of -25 dBm (`iip3`, stretch) | at least -10 dBm | 5.4 dBm | tt | |
| gain ripple over the band (`ac`, stretch) | at most 1 dB | 0.78 dB | ss_cold | 0.38 dB at ff_cold |

The noise parameters of the core at the core plane come from the 7 by 7 grid of the `extract` bench in the same run (reference), and from the extractor on the six simulated tester readings with the typical tables (extracted).

| corner | Fmin, reference / extracted (dB) | Rn (ohm) | Gopt (mS) | Bopt (mS) | Gamma_opt, reference / extracted |
|---|---|---|---|---|---|
| tt | 2.112 / 2.108 | 12.05 / 12.03 | 16.92 / 16.87 | 1.04 / 1.09 | 0.088 at -20.3 deg / 0.090 at -20.8 deg |
| ss_hot | 2.381 / 2.370 | 14.45 / 17.54 | 16.77 / 16.94 | 0.13 / -0.74 | 0.088 at -2.5 deg / 0.085 at 14.7 deg |
| ss_cold | 1.790 / 1.775 | 9.79 / 12.02 | 16.42 / 16.83 | 0.88 / 0.65 | 0.101 at -15.2 deg / 0.088 at -12.7 deg |
| ff_cold | 1.899 / 1.885 | 10.24 / 8.13 | 17.05 / 16.40 | 2.12 / 2.68 | 0.098 at -39.0 deg / 0.123 at -40.9 deg |

Note that Rn comes out 20 to 25% off at the three outer corners, although Fmin and Gamma_opt stay well inside their rows. The six states sit close together on one side of Gamma_opt (see `doc/failures.rst`), so the fit pins Fmin and Gamma_opt better than the curvature that sets Rn. No row of the specification binds Rn.

The lowest mu belongs to the path from RFIN to TESTOUT in test mode at 100 MHz, where the 5 pF output block leaves TESTOUT nearly lossless. The verdict of that run is SIGNOFF OPEN. The rows that are not met are those of the parts not yet built (the Verilog-A model, the sequencer's own benches and its flow), and `signoff/pending` lists them with every other open item. `.ci/run` took 380 s on 8 cores, of which the sign-off's benches took 370 s, and a second clean-clone run gave the same table in 407 s.

## Running it

On a fresh machine with the tools of this repository's CI (ngspice, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`):

    make          # the whole amplifier at tt with its sequencer, and the extraction on its simulated readings
    make test     # the extractor's tests, then signoff run on every configuration in signoff/

`signoff` is the project's sign-off tool, and the project needs it. Its verdict is the last line of each run, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which `make test` prints after the verdicts. The Python tests need numpy, pytest and scikit-rf, which `.ci/run` installs.

## Documents

`doc/design_review.rst` holds the faults found in the plan before design began, each with the test or run that covers it. `doc/failures.rst` keeps each design failure met on the way, with its cause and fix.
