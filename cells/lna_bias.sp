* Mirror bias for the LNA core
.subckt lna_bias ibias vbias vcas vref vdd vss

* Reference with replica cascode, 1/60 of M1 (one of its 60 fingers) and of M2 (220 um / 60)
XMreference reference ibias vss vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XMreplica ibias vcas reference vss sg13_lv_nmos w=3.675u l=0.13u ng=1 rfmode=1 as=1.25p ad=1.25p ps=8.03u pd=8.03u

* Copy of the reference current for the cascode branch
XMcopy pmirror ibias vss vss sg13_lv_nmos w=20.16u l=0.13u ng=1 rfmode=1 as=6.854p ad=6.854p ps=41u pd=41u
XMpdiode pmirror pmirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMpsource vcas pmirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Cascode bias, one Vgs at M2 density plus 0.25 V
XMcascode vcas vcas cascode_source vss sg13_lv_nmos w=3.675u l=0.13u ng=1 rfmode=1 as=1.25p ad=1.25p ps=8.03u pd=8.03u
Xoffset cascode_source vss vss rppd w=1u l=9.5u

* Gate bias filter, 10 kohm and 1 pF
Xfilter ibias vbias vss rppd w=1u l=38.3u
Xfilter_cap vbias vss cap_cmim w=25.8u l=25.8u

* Reference gate out to the buffer sink, 1 kohm to isolate the reference from its wiring
Xreference_out ibias vref vss rppd w=1u l=3.7u
.ends lna_bias
