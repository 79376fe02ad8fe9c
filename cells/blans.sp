* BLANS top level, with the pad and the wire loads between the blocks

* The core as the noise reference sees it: lna_core with its three coils and its bias.
.subckt amplifier plane rfout ibias vref vdd vss
XLg plane gate coil_q12 l=3.13n             $ puts Gamma_opt 0.15 to 0.2 below the through state, inside the bank's states
Xcore gate source rfout vbias vcas vdd vss lna_core
XLs source vss coil_q12 l=0.7n              $ input 21 + j28 ohm at the core plane, S11 near -10 dB
XLd vdd rfout coil_q12 l=3.8n               $ centres the tank on the extracted core with the mixer and the 350 um follower
Xbias ibias vbias vcas vref vdd vss lna_bias
* Wires between the blocks
* The top level is not drawn, so these and the pad stay estimates. The drawn core and bank
* bring their own wiring in their extracted netlists.
Xwire_gate gate vss cparasitic c=10f       $ Lg to M1 gate, 50 um of Metal5
Xwire_source source vss cparasitic c=10f   $ M1 source to Ls, 50 um of Metal5
Xwire_out rfout vss cparasitic c=20f       $ tank node to the RFOUT pin and the buffer
.ends amplifier

* The source side of the core plane, on which the tables and the extract bench measure the states
.subckt input_network rfin plane arm1 arm2 arm3 arm4 arm5 vdd vss
Xpad rfin vss cparasitic c=100f            $ 80 um pad on TopMetal2, no ESD device modelled
Xbank rfin plane arm1 arm2 arm3 arm4 arm5 vdd vss bank
Xwire_plane plane vss cparasitic c=15f     $ Cdc to Lg, 60 um of TopMetal1
.ends input_network

* The amplifier comes first, so that its devices take the same mismatch draws as in the noise grid.
.subckt blans rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd vss
Xamplifier plane rfout ibias vref vdd vss amplifier
Xinput rfin plane arm1 arm2 arm3 arm4 arm5 vdd vss input_network
Xpowerdown test_en vref vsink vdd vss powerdown
Xbuffer rfout testout vsink vdd vss test_buffer
Xwire_test testout vss cparasitic c=30f    $ Cout to the TESTOUT pad
Xwire_testpad testout vss cparasitic c=100f $ TESTOUT pad, as RFIN
.ends blans
