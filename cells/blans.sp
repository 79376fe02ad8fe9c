* BLANS top level, with the pad and wire-load estimates that stand until the layout is extracted

* The core as the noise reference sees it: lna_core with its three coils and its bias.
.subckt amplifier plane rfout ibias vref vdd vss
XLg plane gate coil_q12 l=2.4n              $ resonates Cgs with Ls, bondwire and Cdc at 2.44 GHz, short for its loss
Xcore gate source rfout vbias vcas vdd vss lna_core
XLs source vss coil_q12 l=0.7n              $ sets the real part of the input near 50 ohm
XLd vdd rfout coil_q12 l=4.0n               $ centres the tank with the mixer and buffer loads
Xbias ibias vbias vcas vref vdd vss lna_bias
Xwire_gate gate vss cparasitic c=10f       $ Lg to M1 gate, 50 um of Metal5
Xwire_source source vss cparasitic c=10f   $ M1 source to Ls, 50 um of Metal5
Xwire_out rfout vss cparasitic c=20f       $ tank node to the RFOUT pin and the buffer
.ends amplifier

.subckt blans rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd vss
Xpad rfin vss cparasitic c=100f            $ 80 um pad on TopMetal2, no ESD device modelled
Xbank rfin plane arm1 arm2 arm3 arm4 arm5 vdd vss bank
Xwire_plane plane vss cparasitic c=15f     $ Cdc to Lg, 60 um of TopMetal1
Xamplifier plane rfout ibias vref vdd vss amplifier
Xpowerdown test_en vref vsink vdd vss powerdown
Xbuffer rfout testout vsink vdd vss test_buffer
Xwire_test testout vss cparasitic c=30f    $ Cout to the TESTOUT pad
Xwire_testpad testout vss cparasitic c=100f $ TESTOUT pad, as RFIN
.ends blans
