* Cascode LNA core with source degeneration and a damped LC tank
.subckt lna_core gate source drain vbias vcas vdd vss

* Input device, 1210 um in 60 single RF fingers of 20.16 um, 6.0 mA
* The width brings Ropt at the core plane near 35 ohm, below the 55 ohm that the bank's states can reach.
* The extraction gives every finger its own RF instance (ng=1), so the schematic does the same and both
* see the same model. Wide fingers keep the extracted core to 80 instances, which ngspice's .noise needs
* for its run time, and their gate resistance is 0.7 ohm in all.
XM1_01 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_02 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_03 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_04 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_05 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_06 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_07 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_08 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_09 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_10 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_11 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_12 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_13 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_14 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_15 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_16 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_17 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_18 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_19 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_20 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_21 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_22 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_23 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_24 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_25 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_26 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_27 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_28 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_29 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_30 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_31 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_32 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_33 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_34 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_35 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_36 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_37 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_38 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_39 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_40 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_41 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_42 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_43 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_44 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_45 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_46 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_47 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_48 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_49 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_50 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_51 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_52 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_53 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_54 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_55 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_56 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_57 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_58 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_59 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_60 middle gate source vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
* End dummies of M1's array, one finger at each end, its inner strip on the source and its end strip open
* The kit's RF cell joins every gate in one ring, so their gates sit on M1's gate and add 2 of 62 fingers' gate capacitance.
XM1_dummy1 source gate m1_end1 vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XM1_dummy2 source gate m1_end2 vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u

* Cascode, 220 um in 16 RF fingers of 13.78 um, at the density of the replica in the bias
XM2_01 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_02 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_03 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_04 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_05 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_06 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_07 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_08 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_09 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_10 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_11 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_12 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_13 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_14 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_15 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_16 drain cascode_gate middle vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
* End dummies of M2's array, their inner strips on the middle node, which keeps them off the tank, and end strips open
XM2_dummy1 middle cascode_gate m2_end1 vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u
XM2_dummy2 middle cascode_gate m2_end2 vss sg13_lv_nmos w=13.78u l=0.13u ng=1 rfmode=1 as=4.685p ad=4.685p ps=28.24u pd=28.24u

* Gate-source MIM, 1.22 pF
* It lowers Ropt at the core plane to 26 ohm at tt without more current, so that Gamma_opt sits inside
* the drawn bank's states, whose wiring holds the through state's resistance to 38 ohm. It costs 0.5 dB
* of Fmin against 0.49 pF (noise_grid.py at tt on the extracted core).
Xcex gate source cap_cmim w=28.5u l=28.5u

* Gate feed, 8 kohm, keeps the slowest bias pole near 60 ns with Cdc, the plane arms and Cgs on the gate
Xfeed vbias gate vss rppd w=1u l=30.6u

* Cascode gate decoupling, 1 kohm and 2 pF
Xcascode_feed vcas cascode_gate vss rppd w=1u l=3.7u
Xcascode_cap cascode_gate vss cap_cmim w=36.5u l=36.5u

* Tank capacitor, 24 fF, trims the centre with Ld = 4.1 nH
Xtank_cap drain vdd cap_cmim w=4u l=4u
* Tank damping, 2.5 kohm, the device and coil losses already hold the loaded Q near 2.3
Xdamping drain vdd vss rppd w=4u l=38u

* Output snubber, 50 ohm and 0.29 pF
* It loads the output at 10 GHz, where the mixer's 250 fF would leave S22 near 0.9 and mu near 1.1,
* and costs under 1 dB of gain at 2.44 GHz. Its capacitor is part of the tank.
Xsnubber_resistor drain snubber vss rppd w=8u l=1.4u
Xsnubber_cap snubber vss cap_cmim w=14u l=14u

* Supply decoupling, 2 x 10 pF damped and 40 pF undamped
* Each damped half has 16.5 ohm in series at tt (13 ohm of body and two contacts), so the 20 pF and the 1 nH
* supply bondwire ring at 1.1 GHz with a Q near 0.85.
* Each 10 pF is drawn as two MIMs, because rule MIM.g allows 5625 um2 a device.
Xsupply_a1 vdd supply_a cap_cmim w=81.6u l=40.8u
Xsupply_a2 vdd supply_a cap_cmim w=81.6u l=40.8u
Xsupply_damping_a supply_a vss vss rppd w=20u l=1u
Xsupply_b1 vdd supply_b cap_cmim w=81.6u l=40.8u
Xsupply_b2 vdd supply_b cap_cmim w=81.6u l=40.8u
Xsupply_damping_b supply_b vss vss rppd w=20u l=1u
* The undamped 40 pF holds VDD near 1.6 ohm at 2.44 GHz, where the supply bondwire and the damped branches left 6.6 ohm,
* which cost gain and let the test buffer's current move VDD against RFOUT. Five MIMs of 8 pF.
Xsupply_c1 vdd vss cap_cmim w=73u l=73u
Xsupply_c2 vdd vss cap_cmim w=73u l=73u
Xsupply_c3 vdd vss cap_cmim w=73u l=73u
Xsupply_c4 vdd vss cap_cmim w=73u l=73u
Xsupply_c5 vdd vss cap_cmim w=73u l=73u
.ends lna_core
