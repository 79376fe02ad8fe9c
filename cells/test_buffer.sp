* Test buffer: source follower from RFOUT into the tester's 50 ohm
.subckt test_buffer in out vsink vdd vss

* Follower, 20 RF cells of 15 um
* 300 um puts 285 fF on RFOUT in normal mode. Wider cells detune the tank (420 um gave 1.3 dB of ripple at tt).
* Each RF cell carries 40 ohm of gate resistance in the kit's model, so twenty bring it to 2 ohm.
XMfollower1 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower2 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower3 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower4 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower5 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower6 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower7 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower8 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower9 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower10 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower11 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower12 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower13 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower14 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower15 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower16 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower17 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower18 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower19 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMfollower20 vdd in source vss sg13_lv_nmos w=15u l=0.13u ng=3 rfmode=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* Output DC block, 30 pF (2 ohm against the tester's 50 ohm), four MIMs within rule MIM.g
* A 5 pF block left TESTOUT nearly lossless at 100 MHz, where mu of the RFIN to TESTOUT path fell to 1.005
* at ff_cold. At 30 pF the port sees the follower's output resistance down to 100 MHz.
Xout1 source out cap_cmim w=70.5u l=70.5u
Xout2 source out cap_cmim w=70.5u l=70.5u
Xout3 source out cap_cmim w=70.5u l=70.5u
Xout4 source out cap_cmim w=70.5u l=70.5u

* Sink, 16 ohm of rppd switched to vss, 22 mA at tt
* A resistor is quieter here than a saturated NMOS. vref sits only about 0.1 V above threshold, so a sink
* gated by it would run at a high gm/Id, and the follower's low source voltage leaves no room for overdrive.
* More current lowers the buffer's term but lets the follower's drain current, through the supply's
* impedance and Ld, pull mu of the RFOUT path under 1 near 1.2 GHz (6 ohm gave 0.94 at ff_cold).
Xsink source sink vss rppd w=36u l=2u
* Switch, 18 cells of 20 um, 2 ohm in series with the rppd
XMsink1 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink2 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink3 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink4 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink5 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink6 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink7 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink8 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink9 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink10 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink11 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink12 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink13 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink14 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink15 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink16 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink17 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMsink18 sink sink_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Switch gate: vsink turns on a copy of the reference, whose mirrored current lifts the gate near vdd.
XMcopy mirror vsink vss vss sg13_lv_nmos w=16u l=0.13u ng=5 rfmode=1 as=3.52p ad=3.52p ps=21.4u pd=21.4u $ 0.8 of the reference's width in narrow fingers, 57 uA at tt
XMmirror_in mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMmirror_out enable mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice the copy, so the 20 kohm load pushes it into triode
Xpull enable vss vss rppd w=1u l=77u                   $ 20 kohm, needs 60 uA to reach vdd
* Gate filter, 5 kohm and 2 pF, keeps the mirror's noise off the switch (150 times down at 2.44 GHz)
Xfilter enable sink_gate vss rppd w=1u l=19u
Xfilter_cap sink_gate vss cap_cmim w=36.5u l=36.5u
.ends test_buffer
