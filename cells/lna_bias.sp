* Mirror bias for the LNA core
.subckt lna_bias ibias vbias vcas vref vdd vss

* Reference with replica cascode, 1/63 of M1 (6 of 378 fingers) and of M2 (1 of 63)
XMreference reference ibias vss vss sg13_lv_nmos w=19.2u l=0.13u ng=6 rfmode=1 as=4.608p ad=3.648p ps=28.48u pd=21.48u
XMreplica ibias vcas reference vss sg13_lv_nmos w=3.5u l=0.13u ng=1 rfmode=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* Copy of the reference current for the cascode branch
XMcopy pmirror ibias vss vss sg13_lv_nmos w=19.2u l=0.13u ng=6 rfmode=1 as=4.608p ad=3.648p ps=28.48u pd=21.48u
XMpdiode pmirror pmirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMpsource vcas pmirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Cascode bias, one Vgs at M2 density plus 0.25 V
XMcascode vcas vcas cascode_source vss sg13_lv_nmos w=3.5u l=0.13u ng=1 rfmode=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
Xoffset cascode_source vss vss rppd w=1u l=9.5u

* Gate bias filter, 10 kohm and 1 pF
Xfilter ibias vbias vss rppd w=1u l=38.3u
Xfilter_cap vbias vss cap_cmim w=25.8u l=25.8u

* Reference gate out to the buffer sink, 1 kohm to isolate the reference from its wiring
Xreference_out ibias vref vss rppd w=1u l=3.7u
.ends lna_bias
