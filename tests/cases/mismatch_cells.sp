* Two small blocks for the mismatch study's netlist tests
.subckt bank node arm vdd vss
XMswitch drain arm vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1p ad=1p ps=6u pd=6u
Xcap node drain cap_cmim w=20u l=20u       $ 0.6 pF
Xgate arm gate vss rppd w=0.5u l=38u
+ b=0
Xwire drain vss cparasitic c=5f
.ends bank

.subckt lna_core gate drain vss
XM1 drain gate vss vss sg13_lv_nmos w=28.8u l=0.13u ng=9 rfmode=1
+ as=5.952p ad=5.952p ps=35.72u pd=35.72u
Xtank drain vss cap_cmim w=4u l=4u
.ends lna_core
