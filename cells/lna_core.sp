* Cascode LNA core with source degeneration and a damped LC tank
.subckt lna_core gate source drain vbias vcas vdd vss

* Input device, 1210 um in 42 RF cells of 9 fingers, 6.3 mA
* The width brings Ropt at the core plane to about 38 ohm, below the 55 ohm that the bank's states can reach.
* The kit's RF model (rfmode=1) gives each instance about 40 ohm of gate resistance, so the device is split
* into 42 cells to bring it to 1 ohm. The cells are identical and are drawn as one array.
XM1_01 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_02 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_03 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_04 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_05 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_06 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_07 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_08 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_09 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_10 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_11 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_12 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_13 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_14 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_15 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_16 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_17 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_18 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_19 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_20 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_21 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_22 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_23 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_24 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_25 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_26 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_27 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_28 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_29 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_30 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_31 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_32 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_33 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_34 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_35 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_36 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_37 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_38 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_39 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_40 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_41 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u
XM1_42 middle gate source vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1 as=5.952p ad=5.952p ps=35.72u pd=35.72u

* Cascode, 220 um in 9 RF cells of 7 fingers, at the density of the replica in the bias (1 of 63 fingers)
XM2_1 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_2 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_3 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_4 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_5 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_6 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_7 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_8 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u
XM2_9 drain cascode_gate middle vss sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1 as=5.18p ad=5.18p ps=30.96u pd=30.96u

* Gate-source MIM, 0.49 pF
* It lowers Ropt at the core plane from 40 to 31 ohm at tt without more current, so that Gamma_opt sits
* inside the bank's states. It costs 0.28 dB of Fmin and 0.75 dB of gain (noise_grid.py and ac at tt).
Xcex gate source cap_cmim w=18u l=18u

* Gate feed, 8 kohm, keeps the slowest bias pole near 60 ns with Cdc, the plane arms and Cgs on the gate
Xfeed vbias gate vss rppd w=1u l=30.6u

* Cascode gate decoupling, 1 kohm and 2 pF
Xcascode_feed vcas cascode_gate vss rppd w=1u l=3.7u
Xcascode_cap cascode_gate vss cap_cmim w=36.5u l=36.5u

* Tank capacitor, 24 fF, trims the centre with Ld = 4.0 nH
Xtank_cap drain vdd cap_cmim w=4u l=4u
* Tank damping, 2.5 kohm, the device and coil losses already hold the loaded Q near 2.3
Xdamping drain vdd vss rppd w=4u l=38u

* Output snubber, 50 ohm and 0.29 pF
* It loads the output at 10 GHz, where the mixer's 250 fF would leave S22 near 0.9 and mu near 1.1,
* and costs under 1 dB of gain at 2.44 GHz. Its capacitor is part of the tank.
Xsnubber_resistor drain snubber vss rppd w=8u l=1.4u
Xsnubber_cap snubber vss cap_cmim w=14u l=14u

* Supply decoupling, 2 x 10 pF
* Each half has 14 ohm in series, so the 20 pF and the 1 nH supply lead ring at 1.1 GHz with a Q near 1.
Xsupply_a vdd supply_a cap_cmim w=81.6u l=81.6u
Xsupply_damping_a supply_a vss vss rppd w=20u l=1u
Xsupply_b vdd supply_b cap_cmim w=81.6u l=81.6u
Xsupply_damping_b supply_b vss vss rppd w=20u l=1u
.ends lna_core
