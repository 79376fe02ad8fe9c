Model
=====

``model/blans.va`` is a Verilog-A model of the whole of BLANS at 2.44 GHz. It has the pins of the top cell ``blans`` in ``cells/blans.sp``, so it drops into ``benches/fixture.inc`` in place of the transistors. For normal mode and for each of the six test states it holds the input admittance at RFIN, the voltage gains to RFOUT and TESTOUT, and the four noise parameters at RFIN. The ``model`` bench takes these figures from the transistors at the corner it runs at, with the core and the bank as their extracted layouts, and then compares the model with the transistors on the same fixture.

Operation
---------

The model picks one of seven cases from its logic inputs. With TEST_EN at or below half the supply it is in normal mode. Otherwise the lowest arm input above half the supply selects its state (ARM1 selects state 1), and with every arm low it is in state 0, the through state. The sequencer drives one arm at a time, so the order only matters for inputs that the circuit never sees.

The input is a noisy two-port in the correlation form. A noise voltage en sits in series with RFIN and a noise current in = Ycor en + iu sits in shunt behind it, and behind both is the noiseless input admittance Yin. Both outputs are ideal voltage sources driven from the voltage V behind the pair, so the loads of the fixture do not change the gains.

.. code-block:: text

   Fmin = 10^(NFmin/10)
   Gcor = (Fmin - 1) / (2 Rn) - Gopt        Bcor = -Bopt        Gu = Rn (Gopt^2 - Gcor^2)
   S(en) = 4 k T0 Rn        S(iu) = 4 k T0 Gu        T0 = 290 K
   I(RFIN) = Yin V + in,    V = V(RFIN) + en
   V(RFOUT) = Arf V        V(TESTOUT) = Atest V + ebuffer,   S(ebuffer) = buffer_noise

With this sign of Ycor the noise factor for a source admittance Ys = Gs + jBs is

.. code-block:: text

   F = 1 + Gu/Gs + Rn/Gs |Ys + Ycor|^2 = Fmin + Rn/Gs |Ys - Yopt|^2

Texts that define the correlation admittance with the other sign write Ys - Ycor. The pair needs Fmin - 1 no larger than 4 Rn Gopt, or Gu would be negative, and the parameter writer refuses such figures.

The model holds its figures at the design frequency only. Every susceptance (of Yin and of Ycor) and every quadrature part of a gain is written as a ddt term scaled by 1/omega0, so it is exact at 2.44 GHz and grows in proportion to frequency elsewhere, like a capacitor. The model has no DC operating point of its own beyond a resistor on IBIAS, draws no supply current and has no large-signal behaviour. It uses no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles and then runs wrongly.

Every branch of the model names VSS. A ddt term on a node taken against the implicit ground dropped out of ngspice's ``.noise`` when we tried it, so the quadrature part of Ycor had no effect there.

Ports
-----

=========  =========  ====================================================================
pin        direction  in the model
=========  =========  ====================================================================
RFIN       in         noise pair and input admittance to VSS
RFOUT      out        ideal voltage source, Arf times the voltage behind the pair
TESTOUT    out        ideal voltage source, Atest times that voltage, with the buffer's noise
IBIAS      in         a resistor to VSS, the bias voltage over 100 uA at normal mode
TEST_EN    in         logic input, threshold at half of VDD to VSS
ARM1-ARM5  in         logic inputs, threshold at half of VDD to VSS
VDD, VSS   supply     VDD sets the logic threshold only
=========  =========  ====================================================================

Parameters
----------

Each figure below is a parameter for each case, named with the suffix ``_normal`` or ``_state0`` to ``_state5`` (for example ``fmin_db_state3``). Two more parameters hold for every case. The bench writes every parameter on one ``.model`` line, ``blans_model.inc`` in its run folder.

=======================  ======  ==============================================================
parameter                unit    meaning
=======================  ======  ==============================================================
``frequency``            Hz      design frequency, 2.44 GHz, which sets omega0
``bias_resistance``      ohm     resistor from IBIAS to VSS
``input_conductance``    S       real part of Yin at RFIN
``input_susceptance``    S       imaginary part of Yin at 2.44 GHz
``rfout_gain_real``      1       real part of Arf, RFOUT over the voltage at RFIN
``rfout_gain_imag``      1       imaginary part of Arf at 2.44 GHz
``testout_gain_real``    1       real part of Atest, TESTOUT over the voltage at RFIN
``testout_gain_imag``    1       imaginary part of Atest at 2.44 GHz
``fmin_db``              dB      minimum noise figure at RFIN
``rn``                   ohm     noise resistance
``gopt``                 S       optimum source conductance
``bopt``                 S       optimum source susceptance
``buffer_noise``         V^2/Hz  the buffer's own noise at TESTOUT, zero in normal mode
=======================  ======  ==============================================================

At tt the bench writes the figures below (``build/sim_corners/spec/model/tt/model/blans_model.inc``). The gains are taken from the voltage at the RFIN pad, so they lie about 2 dB above the gain that the ``ac`` bench gives from the source's available voltage.

========  ================  ========  ==========  =========  ========  =========  =========
case      Yin (mS)          Arf (dB)  Atest (dB)  Fmin (dB)  Rn (ohm)  Gopt (mS)  Bopt (mS)
========  ================  ========  ==========  =========  ========  =========  =========
normal    27.48 - j4.05     24.48     4.28        2.450      10.42     27.49      -1.85
state0    28.95 - j7.84     27.19     22.59       2.452      10.43     27.49      -1.86
state1    29.50 + j2.30     27.19     22.59       2.541      10.43     28.67      -12.00
state2    29.68 + j5.40     27.19     22.59       2.570      10.43     29.07      -15.09
state3    30.61 + j21.80    27.19     22.59       2.709      10.43     30.96      -31.49
state4    20.53 + j4.13     25.55     20.95       2.574      14.64     20.74      -11.37
state5    34.65 + j6.15     26.01     21.41       3.946      14.91     34.45      -19.01
========  ================  ========  ==========  =========  ========  =========  =========

These noise parameters belong to the chip from its RFIN pad, with the pad, the bank and its wiring in front of the core, so they differ from the core-plane figures of the ``extract`` bench.

The bench
---------

``benches/model.py`` is one command bench (``model`` in ``signoff/blans.toml``) with the same cells as ``extract``. At its corner it runs these steps, each in one ngspice session on one thread.

1. The transistors in the fixture. With ``.include $SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the drawn core and bank are their extracted netlists, the bench runs ``benches/fixture.inc`` and ``benches/logic_inputs.inc`` with the 50 ohm source of ``benches/noise.sp`` for each case. It reads V(RFIN), the current in the bondwire, V(RFOUT) and V(TESTOUT) at 2.44 GHz, and the NF to RFOUT and (in test mode) to TESTOUT. Yin is that current over V(RFIN), and each gain is its output over V(RFIN).
2. The noise grid. A noiseless source drives RFIN directly through a series L and C, and the bondwire's far end is held by 1 Gohm so that its resistor adds no noise. Seven source admittances (the fixture's own source through the bondwire, and six points 0.3 around it in Gamma) give the NF to RFOUT in every case, and ``noise_grid.fit`` fits Fmin, Rn, Gopt and Bopt to them by least squares.
3. The buffer's noise. In each test state the NF at TESTOUT lies above the NF at RFOUT by the buffer's own noise, and the bench turns that difference into a noise density at TESTOUT with the fixture's gain to TESTOUT.
4. The model. The bench compiles ``model/blans.va`` with OpenVAF into ``blans.osdi`` in its run folder and loads it from a ``.spiceinit`` there, so no other bench sees it. It runs the model through the same grid and the same fixture.

The bench prints these figures, each as ``name = number``, and exits non-zero when a simulation fails, a value is missing or not finite, or the figures do not make a model.

=================================  =============================================================================
figure                             what it is
=================================  =============================================================================
``nf_error_db``                    model against transistors on the NF to RFOUT in the through state, worst of normal and test mode (locked row ``model_nf``)
``nf_db``                          the model's own NF in the through state to RFOUT, worst of normal and test mode (rows ``model_own_nf`` and ``model_nf_budget``)
``transistor_nf_db``               the same on the transistors, for comparison with ``noise.nf_db``
``nf_error_stateN_db``             model against transistors on the NF at TESTOUT in state N
``nf_testout_error_db``            worst of those six
``nf_rfout_error_CASE_db``         the same on the NF to RFOUT, for each case
``gain_rfout_error_CASE_db``       model against transistors on the gain to RFOUT, for each case
``gain_testout_error_stateN_db``   the same on the gain to TESTOUT, in each test state
``gain_error_db``                  worst of every gain error
``known_answer_error_db``          the model in ngspice against F = 1 + Gu/Gs + Rn/Gs abs(Ys + Ycor)^2 at every grid point of every case
``grid_error_db``                  the model against the transistors at every grid point of every case
``fit_residual_db``                worst RMS residual of the seven noise fits
=================================  =============================================================================

``make model`` compiles the model into ``build/model/blans.osdi`` on its own. The bench does not need it.

Results
-------

Every figure here comes from the model against the extracted core and bank (capacitance only), with the other blocks as schematics and the pad and wire estimates of ``cells/blans.sp``. The run was ``signoff sim signoff/blans.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/sim_corners`` after ``make layout``, and it took 2 minutes 7 seconds on three cores, about a minute a corner.

============================================  ========  ========  ========  ========  ===================
figure                                        tt        ss_hot    ss_cold   ff_cold   limit
============================================  ========  ========  ========  ========  ===================
NF on the transistors (dB)                    2.5989    3.1609    2.3019    2.1559
NF of the model, ``nf_db`` (dB)               2.5989    3.1609    2.3019    2.1559    5.0, 3.8 budget
model against transistors, NF to RFOUT (dB)   0.00000   0.00000   0.00000   0.00000   at most 0.3
worst NF error at TESTOUT (dB)                0.00002   0.00002   0.00001   0.00001
worst gain error (dB)                         0.00000   0.00000   0.00000   0.00000
known-answer error (dB)                       0.00002   0.00002   0.00001   0.00001
model against transistors on the grid (dB)    0.00004   0.00001   0.00001   0.00001
worst fit residual (dB)                       0.00001   0.00001   0.00001   0.00001
============================================  ========  ========  ========  ========  ===================

The model's NF at TESTOUT in each state, in dB, from the same run:

=======  ========  ========  ========  ========
state    tt        ss_hot    ss_cold   ff_cold
=======  ========  ========  ========  ========
0        2.6059    3.1750    2.3103    2.1601
1        2.7580    3.3829    2.4701    2.2936
2        2.8607    3.5255    2.5863    2.3738
3        3.7105    4.6606    3.5551    3.0262
4        2.6650    3.3242    2.4273    2.1912
5        4.5524    5.2472    4.1096    3.9419
=======  ========  ========  ========  ========

The errors sit at the printed resolution because, at one frequency, a linear noisy two-port is described exactly by its input admittance, its gains and its four noise parameters. The agreement shows that the bench reads the figures consistently and that ngspice sees the pair as the formula has it. It says nothing about other frequencies or about large signals.

Planted fault
-------------

``tests/faults/feed_resistor.patch`` sizes the core's 8 kohm gate feed (``Xfeed`` and ``FEED``) for 8 ohm, in the schematic and the layout alike. The rppd becomes 61.2 um wide and 2 um long, about 9 ohm with its contacts, and the feed moves left in the layout to fit. ``signoff extract signoff/lna_core.toml lna_core`` still matches the patched layout with the patched schematic. We applied the patch to a copy of the project, ran ``make layout`` and then ``signoff sim`` on the ``noise`` and ``model`` benches at the four corners.

========  ==================  ==================  =======================
corner    NF without (dB)     NF with fault (dB)  model NF with fault (dB)
========  ==================  ==================  =======================
tt        2.599               3.684               3.684
ss_hot    3.161               **4.506**           **4.506**
ss_cold   2.302               3.402               3.402
ff_cold   2.156               2.993               2.993
========  ==================  ==================  =======================

The fault raises the NF by 0.8 to 1.4 dB, and the model follows it (``nf_error_db`` 0.00002 dB at most). It does not reach the specification's 5.0 dB at any corner. The entries ``feed_resistor`` and ``feed_resistor_model`` aim at the 3.8 dB budget rows, ``nf_budget`` on the transistors and ``model_nf_budget`` on the model, which both miss at ss_hot. The entries ``feed_resistor_nf`` and ``feed_resistor_model_own`` aim at the specification's ``nf`` row and the model's own 5.0 dB row. Neither can catch this fault, and both stand in ``signoff/pending`` as listed misses.

The record
----------

``make model-record`` (with ``RECORD_CORNERS=tt,ss_hot,ss_cold,ff_cold``, tt alone by default) runs the ``model`` bench at each corner for its figures and then ``benches/model_record.py``, which is too long for CI. At each frequency from 2.36 to 2.5 GHz in 10 MHz steps it compares two things.

* The tester's readings are the model's NF at TESTOUT in the six states, with the corner's figures from 2.44 GHz. The extractor reads them with the committed ``tables/typical.csv`` and ``tables/bounds.toml``, which hold the bank at 2.44 GHz, once without scatter and 400 times with 0.05 dB RMS of seeded Gaussian scatter (seed 1).
* The truth is the 7 by 7 ``.noise`` grid of ``noise_grid.py`` on the extracted core at the core plane, swept over the same frequencies.

Each corner's table lands in ``build/model_record/record/CORNER/record.csv``.

The figures below come from ``make model-record RECORD_CORNERS=tt,ss_hot,ss_cold,ff_cold``, which took 3 minutes 8 seconds on three cores. The readings come from the model with its figures from the extracted core and bank, and the truth from the extracted core.

+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+---------+
| corner  | truth Fmin at 2.36, | extracted Fmin      | worst Fmin error  | worst Gamma_opt   | worst RMS  | worst RMS | worst   |
|         | 2.44 and 2.5 GHz    | without scatter     | (dB)              | error             | Fmin error | Gamma_opt | refused |
|         | (dB)                | (dB)                |                   |                   | (dB)       | error     |         |
+=========+=====================+=====================+===================+===================+============+===========+=========+
| tt      | 2.245, 2.306, 2.351 | 2.304, 2.311, 2.317 | 0.059 at 2.36 GHz | 0.036 at 2.36 GHz | 0.062      | 0.060     | 0%      |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+---------+
| ss_hot  | 2.724, 2.798, 2.854 | 2.865, 2.869, 2.872 | 0.141 at 2.36 GHz | 0.079 at 2.5 GHz  | 0.137      | 0.089     | 0.50%   |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+---------+
| ss_cold | 1.969, 2.026, 2.069 | 2.052, 2.055, 2.057 | 0.084 at 2.36 GHz | 0.064 at 2.5 GHz  | 0.080      | 0.080     | 0.25%   |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+---------+
| ff_cold | 1.869, 1.919, 1.957 | 1.875, 1.887, 1.896 | 0.061 at 2.5 GHz  | 0.063 at 2.36 GHz | 0.077      | 0.084     | 0%      |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+---------+

No reading without scatter was refused at any frequency. At 2.44 GHz the record gives the ``extract`` bench's own errors (0.006 dB and 0.002 at tt, 0.071 dB and 0.063 at ss_hot), because there the model's readings equal the transistors'.

Away from 2.44 GHz the extracted Fmin moves only 0.005 to 0.021 dB over the band, while the truth moves 0.09 to 0.13 dB. The model keeps each state's Fmin, Rn and Gopt at their 2.44 GHz values and only its susceptances scale with frequency, so most of the error at the band edges is the model's and not the extractor's. The record therefore does not tell how the extractor does on the transistors at 2.36 or 2.5 GHz. The worst RMS Fmin error under scatter, 0.137 dB at 2.36 GHz at ss_hot, lies above the 0.1 dB to which ``scatter_fmin`` holds it at 2.44 GHz. No row applies away from 2.44 GHz, and a model with the frequency dependence of each state's noise parameters would be needed before one could.
