* Power-down of the test buffer: vref to vsink in test mode, vsink clamped in normal mode
.subckt powerdown test_en vref vsink vdd vss

* TEST_EN inverter
XMinvert_n test_en_n test_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvert_p test_en_n test_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Transmission gate, since vref sits mid-rail where one device alone is weak at 1.08 V
* Only gate current flows through it, so its resistance sets nothing but the turn-on time.
XMpass_n vref test_en vsink vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpass_p vref test_en_n vsink vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Clamp in normal mode
XMclamp vsink test_en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends powerdown
