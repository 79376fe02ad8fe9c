BLANS core: voltage gain of lna_core with its coils, bias and the mixer load at 2.44 GHz
.include ../cells/coil_q12.sp
.include ../cells/lna_bias.sp
.include ../cells/blans.sp

* supply and bias current as in the amplifier's bench fixture
Vsupply vdd_pin 0 {vdd}
Lsupply vdd_pin vdd_wire 1n
Rsupply vdd_wire vdd 0.2 noisy=0
Ibias 0 ibias 100u
Rbias_source ibias 0 1meg noisy=0

* 50 ohm port through the bondwire and a DC block, 1 V EMF so that the available voltage is 0.5 V
* The block keeps the port's DC path off the gate bias, as Cdc does in the amplifier.
Vsource source 0 dc 0 ac 1
Rsource source package 50
Lbond package bond 1n
Rbond bond pad 0.1
Cblock pad plane 7p

Xamplifier plane rfout ibias vref vdd 0 amplifier
Cmixer rfout 0 250f

.control
ac lin 21 2.34e9 2.54e9
let gain = db(2*v(rfout))
meas ac gain_db find gain at=2.44e9
.endc
.end
