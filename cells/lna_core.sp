* Cascode LNA core with source degeneration and a damped LC tank
.subckt lna_core gate source drain vbias vcas vdd vss

* Input device, 720 um in 25 RF cells
* The width puts Gamma_opt within 0.1 of the through state, and its Cgs resonates with Lg = 3.5 nH,
* Ls, the bondwire and Cdc at 2.44 GHz. The kit's RF model (rfmode=1) gives each instance 40 ohm of
* gate resistance, so the device is split into 25 cells to bring it to 1.6 ohm.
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

* Cascode, 315 um in 9 RF cells, split for the same gate-resistance reason
XM2_1 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_2 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_3 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_4 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_5 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_6 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_7 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_8 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u
XM2_9 drain cascode_gate middle vss sg13_lv_nmos w=35u l=0.13u ng=10 rfmode=1 as=7.7p ad=6.65p ps=46.4u pd=38.8u

* Gate feed, 8 kohm, keeps the slowest bias pole near 80 ns with Cdc and Cgs on the gate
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
