* A top level whose RFIN pad carries a device outside the input network, which the model bench's buffer side must refuse
.subckt blans rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd vss
Xamplifier plane rfout ibias vref vdd vss amplifier
Xinput rfin plane arm1 arm2 arm3 arm4 arm5 vdd vss input_network
Xpowerdown test_en vref vsink vdd vss powerdown
Xbuffer rfout testout vsink vdd vss test_buffer
Xesd rfin vss cparasitic c=55f
.ends blans
