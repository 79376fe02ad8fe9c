* Test buffer: source follower from RFOUT into the tester's 50 ohm
.subckt test_buffer in out vsink vdd vss

* Follower's own supply, 12 ohm and 80 pF
* The follower's 15 to 30 mA must stay off the tank's supply, because through the 1 nH supply bondwire and Ld it
* fed RFOUT back and took mu of the RFIN to TESTOUT path to 0.94 at ff_cold. Behind the filter, a supply bondwire
* of 1 pH in place of 1 nH raises that mu only from 1.060 to 1.066 at ff_cold. Ten MIMs of 8 pF within rule MIM.g.
* Headroom at ss, 1.08 V and 85 C: 15.2 mA, Vds 0.56 V against Vdsat 0.24 V (0.47 V against 0.29 V at ff_cold).
Xsupply_filter vdd supply vss rppd w=48u l=2u          $ 12 ohm, 0.34 V at 30 mA at ff_cold
Xsupply_cap1 supply vss cap_cmim w=73u l=73u
Xsupply_cap2 supply vss cap_cmim w=73u l=73u
Xsupply_cap3 supply vss cap_cmim w=73u l=73u
Xsupply_cap4 supply vss cap_cmim w=73u l=73u
Xsupply_cap5 supply vss cap_cmim w=73u l=73u
Xsupply_cap6 supply vss cap_cmim w=73u l=73u
Xsupply_cap7 supply vss cap_cmim w=73u l=73u
Xsupply_cap8 supply vss cap_cmim w=73u l=73u
Xsupply_cap9 supply vss cap_cmim w=73u l=73u
Xsupply_cap10 supply vss cap_cmim w=73u l=73u

* Source hold in normal mode
* RFOUT, the follower's gate, sits at VDD through Ld, so the source is tied to the follower's own supply.
* The follower then has neither Vgs nor Vds and draws nothing, and its gate sees a capacitance to AC ground.
* The gate's 367 fF works against the hold's resistance, so 80 um (27 ohm) still lost 0.20 mS on RFOUT at tt
* and 240 um loses 0.10 mS.
XMhold source enable supply supply sg13_lv_pmos w=240u l=0.13u ng=48 as=47.7p ad=45.6p ps=268.6u pd=258.24u $ 8 ohm, off in test mode with enable at VDD

* Follower, 70 RF cells of 5 um
* Each RF cell carries about 40 ohm of gate resistance in the kit's model, so seventy bring it to 0.6 ohm.
* 350 um holds the buffer's term at the core plane under 0.005 at tt. Wider followers lower mu of the test path
* at ff_cold (420 um with Ld retuned gave 1.044) and put more capacitance on the tank (367 fF at 350 um).
XMfollower1 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower2 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower3 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower4 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower5 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower6 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower7 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower8 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower9 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower10 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower11 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower12 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower13 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower14 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower15 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower16 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower17 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower18 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower19 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower20 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower21 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower22 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower23 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower24 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower25 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower26 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower27 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower28 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower29 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower30 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower31 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower32 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower33 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower34 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower35 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower36 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower37 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower38 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower39 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower40 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower41 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower42 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower43 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower44 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower45 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower46 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower47 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower48 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower49 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower50 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower51 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower52 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower53 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower54 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower55 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower56 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower57 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower58 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower59 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower60 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower61 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower62 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower63 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower64 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower65 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower66 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower67 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower68 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower69 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMfollower70 supply in source vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Output DC block, 30 pF (2 ohm against the tester's 50 ohm), four MIMs within rule MIM.g
* A 5 pF block left TESTOUT nearly lossless at 100 MHz, where mu of the RFIN to TESTOUT path fell to 1.005
* at ff_cold. At 30 pF the port sees the follower's output resistance down to 100 MHz.
Xout1 series out cap_cmim w=70.5u l=70.5u
Xout2 series out cap_cmim w=70.5u l=70.5u
Xout3 series out cap_cmim w=70.5u l=70.5u
Xout4 series out cap_cmim w=70.5u l=70.5u

* Output series resistor, 1 ohm
* With the choke the sink no longer damps the follower's output at RF, and mu of the RFIN to TESTOUT path
* fell from 1.060 to 1.034 at 2.37 GHz at ff_cold. One ohm of rppd brings it to 1.075 and costs a quarter of what
* the choke saved at ss_hot. It carries no DC, since the sink takes the current ahead of it.
Xseries source series vss rppd w=200u l=0.5u

* Sink, a 5 nH choke and 10 ohm of rppd switched to vss, 22 mA at tt
* A resistor is quieter here than a saturated NMOS. vref sits only about 0.1 V above threshold, so a sink
* gated by it would run at a high gm/Id, and the follower's low source voltage leaves no room for overdrive.
* The choke lifts the sink to 80 ohm at 2.44 GHz, so that its noise current and its loss of the follower's
* signal fall about twenty times, and it halved the buffer's term at ss_hot. A choke of 3 nH did nearly as well.
* The choke is a lumped coil like the others, about 190 um square as four turns of 6 um TopMetal2 at 2.1 um
* (modified Wheeler estimate), and its 6.4 ohm at DC is taken off the rppd.
* The model holds the coil's whole loss at 2.44 GHz down to DC. A drawn coil of that size has nearer 4 ohm
* at DC (estimated from TopMetal2's sheet resistance), so the rppd is to be trimmed again when it is drawn.
Xchoke source choke coil_q12 l=5n
Xsink choke sink vss rppd w=36u l=1.115u          $ 10 ohm, with the choke's 6.4 ohm as the former 16 ohm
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
* The mirror stays on VDD, since its 60 uA does not disturb the tank. On the filtered supply the switch's gate
* would fall from 1.01 to 0.82 V at ss_hot and the sink would lose 7.6% of its current.
XMcopy mirror vsink vss vss sg13_lv_nmos w=16u l=0.13u ng=5 rfmode=1 as=3.52p ad=3.52p ps=21.4u pd=21.4u $ 0.8 of the reference's width in narrow fingers, 57 uA at tt
XMmirror_in mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMmirror_out enable mirror vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice the copy, so the 20 kohm load pushes it into triode
Xpull enable vss vss rppd w=1u l=77u                   $ 20 kohm, needs 60 uA to reach vdd
* Gate filter, 5 kohm and 2 pF, keeps the mirror's noise off the switch (150 times down at 2.44 GHz)
Xfilter enable sink_gate vss rppd w=1u l=19u
Xfilter_cap sink_gate vss cap_cmim w=36.5u l=36.5u
.ends test_buffer
