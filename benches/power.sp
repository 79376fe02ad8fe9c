BLANS power: supply power in normal mode, from a transient after the bias has settled
.include ../cells/blans.sp
.include fixture.inc
.include logic_inputs.inc

Rsource package 0 50
Rtester testout 0 50 noisy=0
.csparam supply_volts={vdd}

.control
tran 2n 3u
meas tran supply_current avg i(vsupply) from=2u to=3u
meas tran bias_volts avg v(ibias) from=2u to=3u
let supply_mw = (-supply_current*supply_volts + bias_volts*100e-6)*1e3
print supply_mw
.endc
.end
