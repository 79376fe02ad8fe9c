* Mirror bias for the LNA core
.subckt lna_bias ibias vbias vcas vref vdd vss

* Reference with replica cascode, 1/60 of M1 (one of its 60 fingers) and of M2 (220 um / 60)
XMreference reference ibias vss vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XMreplica ibias vcas reference vss sg13_lv_nmos w=3.675u l=0.13u ng=1 rfmode=1 as=1.25p ad=1.25p ps=8.03u pd=8.03u

* Quarter copy of the reference current for the cascode branch, 25 uA
* A full copy of 100 uA through 20 um of PMOS left the PMOS 0.16 V against a Vdsat of 0.28 V at ss, 1.08 V
* and 85 C, so the branch followed the supply from 94 to 124 uA.
XMcopy pmirror ibias vss vss sg13_lv_nmos w=5.04u l=0.13u ng=1 rfmode=1 as=1.714p ad=1.714p ps=10.76u pd=10.76u
XMpdiode pmirror pmirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ weak inversion, Vdsat 0.155 V at ss_hot
XMpsource vcas pmirror vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 0.227 V across it at ss, 1.08 V, 85 C

* Cascode bias, one Vgs at half M2's density plus 0.22 V
* The two set M1's drain 0.23 V above its source at ss, 1.08 V and 85 C, 72 mV above its Vdsat, which leaves
* the PMOS above the same 72 mV of margin.
XMcascode vcas vcas cascode_source vss sg13_lv_nmos w=1.84u l=0.13u ng=1 rfmode=1 as=0.626p ad=0.626p ps=4.36u pd=4.36u
Xoffset cascode_source vss vss rppd w=1u l=34u

* Gate bias filter, 10 kohm and 1 pF
Xfilter ibias vbias vss rppd w=1u l=38.3u
Xfilter_cap vbias vss cap_cmim w=25.8u l=25.8u

* Reference gate out to the buffer sink, 1 kohm to isolate the reference from its wiring
Xreference_out ibias vref vss rppd w=1u l=3.7u
.ends lna_bias
