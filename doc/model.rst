Model
=====

``model/blans.va`` is a Verilog-A model of the whole of BLANS over the band. It has the pins of the top cell ``blans`` in ``cells/blans.sp``, so it drops into ``benches/fixture.inc`` in place of the transistors. For normal mode and for each of the six test states it holds the input admittance at RFIN, the voltage gains to RFOUT and TESTOUT, the four noise parameters at RFIN and the buffer's own noise at TESTOUT, each at 2.36, 2.44 and 2.5 GHz, and it interpolates between them.

The ``model`` bench composes these figures from runs of the blocks at the corner it runs at. These are the core's two-port and noise parameters at the core plane, each state's input network from the RFIN pad to the core plane, and the test buffer. The core and the buffer are also joined as three-ports at RFOUT and at the supply behind its 1 nH bondwire. The bench then runs the model and the whole transistor circuit in the same fixture and compares the two. The drawn core and bank enter the block runs and the transistor circuit as their extracted layouts, so the model is built from the same netlist that it is judged against, but never from a run of the whole chip.

Operation
---------

The model picks one of seven cases from its logic inputs. With TEST_EN at or below half the supply it is in normal mode. Otherwise the lowest arm input above half the supply selects its state (ARM1 selects state 1), and with every arm low it is in state 0, the through state. The sequencer drives one arm at a time, so the order only matters for inputs that the circuit never sees.

The input is a noisy two-port in the correlation form. A noise voltage en sits in series with RFIN and a noise current in = Ycor en + iu sits in shunt behind it, and behind both is the noiseless input admittance Yin. Both outputs are ideal voltage sources driven from the voltage V behind the pair, so the loads of the fixture do not change the gains.

.. code-block:: text

   Fmin = 10^(NFmin/10)
   Gcor = (Fmin - 1) / (2 Rn) - Gopt        Bcor = -Bopt        Gu = Rn (Gopt^2 - Gcor^2)
   S(en) = 4 k T0 Rn        S(iu) = 4 k T0 Gu        T0 = 290 K
   V = V(RFIN) - en,        I(RFIN) = Yin V + in
   V(RFOUT) = Arf V         V(TESTOUT) = Atest V + ebuffer,   S(ebuffer) = buffer_noise

With this sign of Ycor the noise factor for a source admittance Ys = Gs + jBs is

.. code-block:: text

   F = 1 + Gu/Gs + Rn/Gs |Ys + Ycor|^2 = Fmin + Rn/Gs |Ys - Yopt|^2

Texts that define the correlation admittance with the other sign write Ys - Ycor. The pair needs Fmin - 1 no larger than 4 Rn Gopt, or Gu would be negative. The parameter writer refuses such figures, and the module clamps Gu at zero.

The module draws its noise from three white sources of 1 V^2/Hz on nodes of their own, na, nb and nc. The series voltage is en = alpha na with alpha = sqrt(4 k T0 Rn), the shunt current is in = beta na + gamma nb with beta = Ycor alpha and gamma = sqrt(4 k T0 Gu), and the buffer's noise is delta nc with delta = sqrt(buffer_noise). The buffer's noise is uncorrelated with the input pair.

The model has no DC operating point of its own beyond a resistor on IBIAS, draws no supply current and has no large-signal behaviour. It uses no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles and then runs wrongly. Every branch of the model names VSS. A ddt term on a node taken against the implicit ground dropped out of ngspice's ``.noise`` when we tried it, so the quadrature part of Ycor had no effect there.

Between the three frequencies
-----------------------------

The model is exact at its three frequencies and follows a quadratic between them. With f0 = ``frequency_mid`` (2.44 GHz), omega0 = 2 pi f0 and x = f/f0, each figure Q is written as

.. code-block:: text

   Q(s) = E(u) + (s/omega0) O(u),     u = 1 + (s/omega0)^2
   on the jw axis:  u = 1 - x^2,      Q(jw) = E(1 - x^2) + j x O(1 - x^2)

E is the quadratic in u through the real parts of Q at the three frequencies, and O the quadratic through the imaginary parts divided by x. The three nodes are u = 0.0645 at 2.36 GHz, 0 at 2.44 GHz and -0.0498 at 2.5 GHz. The module's function ``lagrange`` gives the coefficients of 1, u and u^2 of each quadratic from the three values.

.. code-block:: text

   E(u) = e0 + e1 u + e2 u^2,   E(u_k) = Re Q_k
   O(u) = o0 + o1 u + o2 u^2,   O(u_k) = Im Q_k / x_k

Yin, Arf, Atest and beta are interpolated in this way with both parts. Alpha, gamma and delta are real amplitudes and have the even part E alone, so the model interpolates the amplitudes of its noise sources and not Fmin, Rn, Gopt and Bopt themselves. A polynomial in u is real on the jw axis, so these amplitudes add no phase to the noise.

The module builds u and s/omega0 from chains of helper nodes, each with 1 ohm to VSS. For a signal y (the voltage behind the pair, and each noise node) it holds y_d = D y, y_u = u y, y_ud = D u y, y_uu = u^2 y and y_uud = D u^2 y, with D = (d/dt)/omega0 and u y = y + D y_d. Each figure is then a weighted sum of these nodes, for example

.. code-block:: text

   V(RFOUT) = arf_e0 V + arf_e1 V_u + arf_e2 V_uu + arf_o0 V_d + arf_o1 V_ud + arf_o2 V_uud

The interpolation is meant for the band alone. Outside 2.36 to 2.5 GHz the quadratics extrapolate, and at DC every odd term vanishes.

Ports
-----

=========  =========  ===========================================================================
pin        direction  in the model
=========  =========  ===========================================================================
RFIN       in         noise pair and input admittance to VSS
RFOUT      out        ideal voltage source, Arf times the voltage behind the pair
TESTOUT    out        ideal voltage source, Atest times that voltage, with the buffer's noise
IBIAS      in         a resistor to VSS, the transistors' bias voltage over 100 uA
TEST_EN    in         logic input, threshold at half of VDD to VSS
ARM1-ARM5  in         logic inputs, threshold at half of VDD to VSS
VDD, VSS   supply     VDD sets the logic threshold only
=========  =========  ===========================================================================

Parameters
----------

Each figure below is a parameter for each case and frequency, named with the case's suffix ``_normal`` or ``_state0`` to ``_state5`` and then the frequency's suffix ``_low``, ``_mid`` or ``_high`` (for example ``fmin_db_state3_high``). Four more parameters hold for every case. The bench writes every parameter on one ``.model`` line, ``model/blans_model.inc`` in its run folder, and ``model/parameters.py`` reads such a card back and refuses a missing, unknown or impossible figure.

=========================  ======  ==========================================================================
parameter                  unit    meaning
=========================  ======  ==========================================================================
``frequency_low``          Hz      2.36 GHz
``frequency_mid``          Hz      2.44 GHz, which sets omega0
``frequency_high``         Hz      2.5 GHz
``bias_resistance``        ohm     resistor from IBIAS to VSS
``input_conductance``      S       real part of Yin at RFIN
``input_susceptance``      S       imaginary part of Yin
``rfout_gain_real``        1       real part of Arf, RFOUT over the voltage at RFIN
``rfout_gain_imag``        1       imaginary part of Arf
``testout_gain_real``      1       real part of Atest, TESTOUT over the voltage at RFIN
``testout_gain_imag``      1       imaginary part of Atest
``fmin_db``                dB      minimum noise figure at RFIN
``rn``                     ohm     noise resistance
``gopt``                   S       optimum source conductance
``bopt``                   S       optimum source susceptance
``buffer_noise``           V^2/Hz  the buffer's own noise at TESTOUT
=========================  ======  ==========================================================================

In normal mode ``buffer_noise`` comes from the buffer's normal-mode run, where the power-down holds it off. No row judges TESTOUT in normal mode.

The table below holds the figures at 2.44 GHz that the ``model`` run of the Results section wrote at tt (``build/doc_model/spec/model/tt/model/blans_model.inc``). The gains are taken from the voltage at the RFIN pad, so they are not the gain from the source's available voltage that the ``ac`` bench gives. The bias resistance is 4645 ohm.

========  ================  ========  ==========  =========  ========  =========  =========  ============
case      Yin (mS)          Arf (dB)  Atest (dB)  Fmin (dB)  Rn (ohm)  Gopt (mS)  Bopt (mS)  Fmin (dB)
                                                                                             2.36, 2.5
========  ================  ========  ==========  =========  ========  =========  =========  ============
normal    26.81 - j2.77     24.24     4.03        2.541      11.26     26.44      -2.89      2.453, 2.609
state0    28.26 - j6.31     26.93     22.33       2.542      11.27     26.44      -2.89      2.455, 2.611
state1    28.81 + j3.67     26.93     22.33       2.633      11.27     27.55      -12.87     2.533, 2.711
state2    28.99 + j6.75     26.93     22.33       2.662      11.27     27.93      -15.95     2.559, 2.745
state3    29.92 + j23.06    26.93     22.33       2.804      11.27     29.72      -32.26     2.683, 2.903
state4    20.23 + j5.31     25.34     20.74       2.665      15.70     20.07      -12.24     2.559, 2.748
state5    34.15 + j7.08     25.81     21.21       4.057      15.76     33.72      -19.14     3.838, 4.228
========  ================  ========  ==========  =========  ========  =========  =========  ============

These noise parameters belong to the chip from its RFIN pad, with the pad, the bank and its wiring in front of the core, so they differ from the core-plane figures of the ``extract`` bench.

Composition
-----------

``model/parameters.py`` composes the figures of one case at one frequency from three block runs. Every two-port is in chain form with its noise referred to the input, after Hillbrand and Russer.

.. code-block:: text

   [V1, I1] = T [V2, I2] + [e, i],     I2 leaving port 2,     C = <[e, i] [e, i]^H>  (one-sided)

A source of admittance Ys then sees the noise current Ys e + i, and

.. code-block:: text

   N(Ys) = <|Ys e + i|^2> = w C w^H,   w = [Ys, 1]
   F = 1 + N(Ys) / (4 k T0 Gs)
   Yin = (T21 + T22 YL) / (T11 + T12 YL),      V2/V1 = 1 / (T11 + T12 YL)      with YL on port 2

Two-ports in cascade multiply their chain matrices, and each later stage's noise is referred through the chain ahead of it.

.. code-block:: text

   T = T1 T2,     C = C1 + T1 C2 T1^H

The chain matrix comes from an impedance or an admittance matrix as

.. code-block:: text

   T = [[Z11, det Z], [1, Z22]] / Z21
   T = -[[Y22, 1], [det Y, Y11]] / Y21

and the correlation matrix of a set of noise parameters, and back, as

.. code-block:: text

   C = 4 k T0 [[Rn, Rn Ycor*], [Rn Ycor, Gu + Rn |Ycor|^2]]
   Rn = C11 / (4 k T0)     Ycor = C21 / C11     Gu = (C22 - |Ycor|^2 C11) / (4 k T0)
   Gopt = sqrt(Gu/Rn + Gcor^2)     Fmin = 1 + 2 Rn (Gcor + Gopt)     Bopt = -Bcor

The input network is passive, so its noise follows from its loss at the die temperature T.

.. code-block:: text

   C_Z = 2 k T (Z + Z^H),     C = M C_Z M^H,     M = [[1, -Z11/Z21], [0, -1/Z21]]

The blocks are these.

=============  ================================================================================================
block          what the bench takes from its run
=============  ================================================================================================
core           ``noise_grid.circuit``, the core with its coils and bias and the mixer's 250 fF on RFOUT, fed
               by the ideal supply through 1 nH and 0.2 ohm. The 7 by 7 source grid of the ``extract`` bench
               at the core plane gives Fmin, Rn, Gopt and Bopt, and 1 A into the core plane, RFOUT and the
               supply behind the bondwire in turn gives a 3 by 3 impedance matrix. Its two-port is the plane and
               RFOUT with no current into the supply port, as in the grid.
network        each state's ``input_network`` from ``cells/blans.sp`` (the RFIN pad, the bank with that arm
               on, and the 15 fF of wire at the plane), 2 by 2 impedance matrix from the pad to the plane.
               Both ports are held at DC by 1 Mohm, which the bench takes out of the matrix again.
buffer         every line of ``blans`` that is neither the amplifier nor the input network, that is the test
               buffer, its power-down and the wiring and pad at TESTOUT, in normal mode and in test mode. The
               core in the same deck sets the buffer's reference and its DC levels, through 1 H to RFOUT and
               1 H to the supply, so that the buffer's input and supply are ports of their own. A grid of nine
               source admittances at its input (2, 4 and 8 mS, each with -4, 0 and +4 mS) gives its noise
               parameters with the supply held by 1 F, and 1 A into RFOUT, TESTOUT and the supply in turn
               gives a 3 by 3 impedance matrix with the supply open. TESTOUT's 1 Mohm hold is taken out
               again, and the tester's 50 ohm is left to the composition.
=============  ================================================================================================

Every block is run over 2.36 to 2.5 GHz in 20 MHz steps, one ngspice session each, and the bench keeps the three model frequencies. For each case and frequency ``compose`` then works as follows.

.. code-block:: text

   Ybuf    = input admittance of the buffer with the tester's 1/50 S as its load
   Sreturn = N_buffer(-Ybuf)                   noise current the buffer sends back into RFOUT
   RFOUT   = network . core . shunt(Ybuf, Sreturn)
   TESTOUT = network . core . buffer
   Rn, Gopt, Bopt, Fmin from C of RFOUT
   buffer_noise = |Atest|^2 (N_TESTOUT(Ys) - N_RFOUT(Ys)) / |Ys + Yin|^2,   Ys = 1/50 S

The buffer's noise is thus the part of TESTOUT's noise that the path to RFOUT leaves out, taken for a 50 ohm source at RFIN and placed at TESTOUT as a density of its own.

The gains and the input admittance come from the three-port join. The buffer's drain current returns through the supply bondwire and Ld into the tank, and two two-ports joined at RFOUT alone cannot hold that loop (see "Model gain in test mode, composed from the blocks" in ``doc/failures.rst``). The bench therefore inverts each block's 3 by 3 impedance matrix and adds the admittance matrices on the four nodes plane, RFOUT, supply and TESTOUT.

.. code-block:: text

   Y = Ycore on (plane, RFOUT, supply) + Ybuffer on (RFOUT, TESTOUT, supply)
   reduced to the nodes k, with no current into the others d:   Y' = Ykk - Ykd Ydd^-1 Ydk

   to RFOUT:    Y + 1/50 S on TESTOUT, reduced to (plane, RFOUT), to chain form, after the network
                Yin = T21 / T11 with port 2 open,   Arf = 1 / T11
   to TESTOUT:  Y reduced to (plane, TESTOUT), to chain form, after the network
                Atest = 1 / (T11 + T12/50)

The noise parameters and ``buffer_noise`` still come from the cascade. Without the supply loop the join gives the cascade's gains exactly (``tests/test_model.py``), and the loop moves the noise parameters by far less than the gains. The NF errors in the Results section are the measure of what that leaves out.

The bench
---------

``benches/model.py`` is one command bench (``model`` in ``signoff/blans.toml``) with the same cells as ``extract``. With ``.include $SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` the drawn core and bank are their extracted netlists. At its corner it runs these steps, each in one ngspice session on one thread.

1. The blocks. The core, the six input networks and the buffer, as above, in ``blocks/`` of the run folder.
2. The composition. ``compose`` gives every case at every frequency, and ``model_card`` writes the card. The bias resistance is the transistors' IBIAS voltage over 100 uA.
3. The transistors in the fixture. The bench runs ``benches/fixture.inc`` and ``benches/logic_inputs.inc`` around the whole ``blans`` with the 50 ohm source of ``benches/noise.sp``, for each case over 2.36 to 2.5 GHz in 20 MHz steps. It reads the gains to RFOUT and TESTOUT and the NF to RFOUT and (in test mode) to TESTOUT.
4. The model in the fixture. The bench compiles ``model/blans.va`` with OpenVAF into ``blans.osdi`` in its run folder, loads it from a ``.spiceinit`` there so that no other bench sees it, and runs the same fixture.

The bench exits non-zero when a simulation fails, a value is missing or not finite, or the figures do not make a model. It prints these figures, each as ``name = number``. SUFFIX is ``_2p36`` at 2.36 GHz, empty at 2.44 GHz and ``_2p5`` at 2.5 GHz, and CASE is ``normal`` or ``state0`` to ``state5``.

==========================================  ===================================================================================
figure                                      what it is
==========================================  ===================================================================================
``core_fit_residual_db``                    worst RMS residual of the core's three noise fits
``buffer_fit_residual_db``                  worst RMS residual of the buffer's six noise fits
``formula_error_db``                        the model in ngspice against the composed figures worked by hand in the fixture (the
                                            bondwire at the die temperature, then the pair, plus the buffer's noise at TESTOUT),
                                            every case, output and model frequency
``nf_rfout_error_CASESUFFIX_db``            model against transistors on the NF to RFOUT
``gain_rfout_error_CASESUFFIX_db``          the same on the gain to RFOUT
``nf_testout_error_CASESUFFIX_db``          the same on the NF to TESTOUT, test states only
``gain_testout_error_CASESUFFIX_db``        the same on the gain to TESTOUT, test states only
``model_nf_rfout_CASESUFFIX_db``            the model's NF to RFOUT
``transistor_nf_rfout_CASESUFFIX_db``       the transistors' NF to RFOUT
``nf_errorSUFFIX_db``                       worst NF error to RFOUT of the through state, normal and test mode (``model_nf``,
                                            ``model_nf_2p36``, ``model_nf_2p5`` and the two aims)
``gain_errorSUFFIX_db``                     the same on the gain to RFOUT (``model_gain_2p36``, ``model_gain_2p5``)
``worst_nf_rfout_errorSUFFIX_db``           worst NF error to RFOUT of the seven cases (``model_nf_cases`` and its two band edges)
``worst_gain_rfout_errorSUFFIX_db``         worst gain error to RFOUT of the seven cases
``worst_nf_testout_errorSUFFIX_db``         worst NF error to TESTOUT of the six states (``model_nf_testout`` and its two band
                                            edges)
``worst_gain_testout_errorSUFFIX_db``       worst gain error to TESTOUT of the six states
``worst_nf_between_error_db``               worst NF error to RFOUT and TESTOUT at 2.38, 2.4, 2.42, 2.46 and 2.48 GHz, every
                                            case (``model_nf_between``)
``worst_gain_between_error_db``             the same on the gains (``model_gain_between``)
``transistor_nf_db``                        the transistors' NF to RFOUT at 2.44 GHz in the through state, worst of normal and
                                            test mode
``nf_db``                                   the same on the model (``model_own_nf``, ``model_nf_budget``)
==========================================  ===================================================================================

``model_nf`` is the specification's row. The others are the project's, and ``model_nf_2p36_aim`` and ``model_nf_2p5_aim`` hold the band edges to the project's aim of 0.1 dB in place of 0.3 dB. ``make model`` compiles the model into ``build/model/blans.osdi`` on its own. The bench does not need it.

``tests/test_model.py`` checks the composition against figures worked by hand (a resistor in series, matched attenuators, Friis for two stages, the nodal solution of two joined three-ports), the card's round trip and refusals, the interpolation through its three values, and the bench's readers. Its 59 tests pass on the code described here (``python3 -m pytest tests/test_model.py``).

Results
-------

Every figure in this section comes from the model against the extracted core and bank (capacitance only), with the other blocks as schematics and the pad and wire estimates of ``cells/blans.sp``. The run was the datasheet run, ``signoff sim signoff/blans.toml ac noise sp power extract iip3 settle whole model --corner tt,ss_hot,ss_cold,ff_cold -j 5 --out build/datasheet`` after ``make layout``, whose ``model`` bench we call the model run here. ``make model-record`` ran the same bench again and printed the same figures.

======================================================  ========  ========  ========  ========  =================
figure                                                  tt        ss_hot    ss_cold   ff_cold   limit
======================================================  ========  ========  ========  ========  =================
NF on the transistors (dB)                              2.7029    3.2827    2.4065    2.2497
NF of the model, ``nf_db`` (dB)                         2.6993    3.2791    2.4035    2.2459    5.0, 3.8 budget
through-state NF error at 2.36 GHz (dB)                 0.00444   0.00396   0.00314   0.00466   0.3, aim 0.1
through-state NF error at 2.44 GHz (dB)                 0.00393   0.00364   0.00293   0.00384   0.3
through-state NF error at 2.5 GHz (dB)                  0.00340   0.00347   0.00278   0.00358   0.3, aim 0.1
through-state gain error at 2.36 GHz (dB)               0.00342   0.00269   0.00283   0.00425   0.5
through-state gain error at 2.44 GHz (dB)               0.00281   0.00200   0.00210   0.00380
through-state gain error at 2.5 GHz (dB)                0.00209   0.00198   0.00176   0.00305   0.5
worst NF error to RFOUT, 2.36 GHz (dB)                  0.00972   0.01476   0.01026   0.00746   0.3
worst NF error to RFOUT, 2.44 GHz (dB)                  0.00973   0.01493   0.01041   0.00731   0.3
worst NF error to RFOUT, 2.5 GHz (dB)                   0.00972   0.01496   0.01050   0.00723   0.3
worst NF error to TESTOUT, 2.36 GHz (dB)                0.01005   0.01506   0.01049   0.00779   0.3
worst NF error to TESTOUT, 2.44 GHz (dB)                0.00999   0.01513   0.01058   0.00762   0.3
worst NF error to TESTOUT, 2.5 GHz (dB)                 0.00991   0.01511   0.01063   0.00749   0.3
worst gain error to RFOUT, three frequencies (dB)       0.00342   0.00490   0.00443   0.00425
worst gain error to TESTOUT, three frequencies (dB)     0.00283   0.00489   0.00443   0.00255
worst NF error between (dB)                             0.01016   0.01556   0.01095   0.00774   0.3
worst gain error between (dB)                           0.05259   0.05212   0.05310   0.04599   0.5
formula error (dB)                                      0.00001   0.00001   0.00001   0.00001
core and buffer fit residual (dB)                       0.00001   0.00001   0.00002   0.00001
======================================================  ========  ========  ========  ========  =================

The model's NF to RFOUT at 2.44 GHz in each case, in dB, from the same run, with the transistors' in brackets:

=======  =================  =================  =================  =================
case     tt                 ss_hot             ss_cold            ff_cold
=======  =================  =================  =================  =================
normal   2.6971 (2.7010)    3.2767 (3.2802)    2.4017 (2.4045)    2.2439 (2.2477)
state0   2.6993 (2.7029)    3.2791 (3.2827)    2.4035 (2.4065)    2.2459 (2.2497)
state1   2.8764 (2.8825)    3.5213 (3.5300)    2.5916 (2.5977)    2.3956 (2.4008)
state2   2.9848 (2.9917)    3.6716 (3.6819)    2.7150 (2.7220)    2.4789 (2.4844)
state3   3.8742 (3.8839)    4.8521 (4.8670)    3.7302 (3.7406)    3.1584 (3.1657)
state4   2.8029 (2.8095)    3.4841 (3.4939)    2.5674 (2.5741)    2.3089 (2.3142)
state5   4.6894 (4.6935)    5.3857 (5.3900)    4.2415 (4.2449)    4.0755 (4.0797)
=======  =================  =================  =================  =================

The model follows the transistors within 0.016 dB on NF and 0.005 dB on gain at its three frequencies, and within 0.016 dB and 0.054 dB between them, at every corner. The worst NF errors fall on state 3, the state with the largest susceptance, at ss_hot. The formula error shows that ngspice runs the pair and the interpolation as the equations above have them. The model is not copied from the transistors' own figures, so at its three frequencies the errors are what the composition leaves out, such as the supply loop in the noise and the network's noise taken from its loss alone. Between them the interpolation adds to the gain error and hardly to the NF error.

Planted faults
--------------

``tests/faults/feed_resistor.patch`` sizes the core's 8 kohm gate feed (``Xfeed`` and ``FEED``) for 8 ohm, in the schematic and the layout alike. The rppd becomes 61.2 um wide and 2 um long, about 9 ohm with its contacts, and the feed moves left in the layout to fit. ``signoff extract signoff/lna_core.toml lna_core`` still matches the patched layout with the patched schematic. The fault enters the core's block run and the transistor circuit alike, so the model follows it. We applied the patch to a copy of the project, ran ``make layout`` and then ``signoff sim signoff/blans.toml noise model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2``. The first column comes from the model run.

========  ===============  ===================  ===================  ==================
corner    NF without (dB)  NF with fault (dB)   model NF with        ``nf_error_db``
                                                fault (dB)           with fault (dB)
========  ===============  ===================  ===================  ==================
tt        2.703            3.716                3.712                0.00450
ss_hot    3.283            **4.549**            **4.545**            0.00417
ss_cold   2.407            3.441                3.438                0.00338
ff_cold   2.250            3.029                3.024                0.00493
========  ===============  ===================  ===================  ==================

All four columns are the bench's through-state figures at 2.44 GHz, ``transistor_nf_db`` and ``nf_db``. The fault raises the NF by 0.78 to 1.27 dB, and the model follows it within 0.005 dB. It does not reach the specification's 5.0 dB at any corner. The entries ``feed_resistor`` and ``feed_resistor_model`` aim at the 3.8 dB budget rows, ``nf_budget`` on the transistors and ``model_nf_budget`` on the model, and the fault's NF at ss_hot lies above 3.8 dB on both. This run missed ``nf_budget`` with 4.549 dB and ``model_nf_budget`` with 4.545 dB. The entries ``feed_resistor_nf`` and ``feed_resistor_model_own`` aim at the specification's ``nf`` row and the model's own 5.0 dB row. Neither can catch this fault, and both stand in ``signoff/pending`` as listed misses.

``tests/faults/model_cascade.patch`` plants a fault in the composition itself. The cascade refers each later stage's noise to the input through that stage's own chain matrix, C = C1 + T2 C2 T2^H, in place of the chain ahead of it, C = C1 + T1 C2 T1^H. The composed noise parameters then no longer belong to the blocks, while the gains, which come from the chain matrices alone, stay right. The entry ``model_cascade`` aims it at ``model_nf``. We applied the patch to a copy of the project, ran ``make layout`` and then ``signoff sim signoff/blans.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2``.

========  ==============  ====================  ===============  ====================
corner    ``nf_db``       ``transistor_nf_db``  ``nf_error_db``  ``formula_error_db``
          (dB)            (dB)                  (dB)             (dB)
========  ==============  ====================  ===============  ====================
tt        2.116           2.703                 **0.590**        0.246
ss_hot    2.876           3.283                 **0.410**        0.324
ss_cold   1.848           2.407                 **0.561**        0.227
ff_cold   1.596           2.250                 **0.657**        0.187
========  ==============  ====================  ===============  ====================

The model's NF falls 0.41 to 0.65 dB under the transistors' in the through state, so ``model_nf`` misses at every corner. The band-edge, case, TESTOUT and between rows miss too, with up to 1.50 dB (``model_nf_cases_2p5`` at ss_cold), while the gain rows pass with the figures of the model run. The formula error moves as well, because the bench works its hand formula through the same ``cascade``. ``model_own_nf`` and ``model_nf_budget`` cannot catch this fault, since it lowers the model's NF.

The record
----------

``make model-record`` (with ``RECORD_CORNERS=tt,ss_hot,ss_cold,ff_cold``, tt alone by default) runs the ``model`` bench at each corner for its card and then ``benches/model_record.py``, which is too long for CI. At each frequency from 2.36 to 2.5 GHz in 10 MHz steps it compares two things.

* The tester's readings are the model's NF at TESTOUT in the six states, from the corner's card at its three frequencies and the interpolation between them. The extractor reads them with the committed ``tables/typical.csv`` and ``tables/bounds.toml``, which hold the bank at 2.44 GHz, once without scatter and 400 times with 0.05 dB RMS of seeded Gaussian scatter (seed 1).
* The truth is the 7 by 7 ``.noise`` grid of ``noise_grid.py`` on the extracted core at the core plane, swept over the same frequencies.

Each corner's table lands in ``build/model_record/record/CORNER/record.csv``.

The figures below come from ``make model-record RECORD_CORNERS=tt,ss_hot,ss_cold,ff_cold`` on the commit of the datasheet run, which took about 5 minutes on two cores, its ``model`` runs included. Those runs printed the same figures as the model run. The readings come from the model with its figures composed from the extracted core and bank, and the truth from the extracted core.

+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+------------------+
| corner  | truth Fmin at 2.36, | extracted Fmin      | worst Fmin error  | worst Gamma_opt   | worst RMS  | worst RMS | worst refused    |
|         | 2.44 and 2.5 GHz    | without scatter     | (dB)              | error             | Fmin error | Gamma_opt |                  |
|         | (dB)                | (dB)                |                   |                   | (dB)       | error     |                  |
+=========+=====================+=====================+===================+===================+============+===========+==================+
| tt      | 2.329, 2.393, 2.440 | 2.312, 2.401, 2.466 | 0.025 at 2.5 GHz  | 0.016 at 2.36 GHz | 0.044      | 0.052     | 0%               |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+------------------+
| ss_hot  | 2.825, 2.903, 2.960 | 2.852, 2.968, 3.055 | 0.094 at 2.5 GHz  | 0.074 at 2.5 GHz  | 0.090      | 0.086     | 0.25%            |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+------------------+
| ss_cold | 2.052, 2.112, 2.156 | 2.052, 2.141, 2.208 | 0.051 at 2.5 GHz  | 0.057 at 2.5 GHz  | 0.050      | 0.075     | 0.25%            |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+------------------+
| ff_cold | 1.941, 1.995, 2.034 | 1.894, 1.968, 2.019 | 0.047 at 2.36 GHz | 0.056 at 2.36 GHz | 0.070      | 0.089     | 0%               |
+---------+---------------------+---------------------+-------------------+-------------------+------------+-----------+------------------+

At 2.44 GHz alone the same run gives these errors.

========  ===================  ===============  ===================  ===================
corner    Fmin error (dB)      Gamma_opt error  RMS Fmin error (dB)  RMS Gamma_opt error
========  ===================  ===============  ===================  ===================
tt        0.009                0.000            0.030                0.046
ss_hot    0.066                0.062            0.065                0.078
ss_cold   0.029                0.045            0.035                0.069
ff_cold   0.027                0.042            0.048                0.068
========  ===================  ===============  ===================  ===================

No reading without scatter was refused at any frequency, and at most 0.25% of the draws with scatter were refused at any frequency. The model's readings at TESTOUT follow the transistors within 0.016 dB at every frequency of the model run, at its three frequencies and between them. Apart from that, the record's errors are the extractor's and not the model's. At 2.44 GHz they are the extractor's own on this circuit, within 0.007 dB of the ``extract`` bench's figures on the transistors.

The truth's Fmin rises by 0.09 to 0.14 dB over the band, and the extracted Fmin follows it, but rises 0.032 to 0.068 dB faster. Most of that we put down to the tables, which hold each state's source admittance at 2.44 GHz only, while the bank's arms present other admittances at the band edges. No record has been run with tables made at 2.36 or 2.5 GHz, so this share is not yet measured. The worst RMS Fmin error over the band, 0.090 dB at 2.5 GHz at ss_hot, stays under the 0.1 dB to which ``scatter_fmin`` holds it at 2.44 GHz, though no row applies away from 2.44 GHz.
