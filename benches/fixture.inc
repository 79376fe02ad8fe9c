* Bench fixture: supply, bias current, bondwire and the mixer load around one blans
* The bench's own resistors are noiseless, so that a noise figure is the amplifier's alone.

* supply through its package
Vsupply vdd_pin 0 {vdd}
Lsupply vdd_pin vdd_wire 1n
Rsupply vdd_wire vdd 0.2 noisy=0

* bias current source
Ibias 0 ibias 100u
Rbias_source ibias 0 1meg noisy=0

* bondwire from the 50 ohm port
Lbond package bond 1n
Rbond bond rfin 0.1

* mixer input
Cmixer rfout 0 250f

Xdut rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd 0 blans
