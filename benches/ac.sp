BLANS ac: voltage gain from the source's available voltage to RFOUT, normal mode
.include ../cells/blans.sp
.include fixture.inc
.include logic_inputs.inc

* 50 ohm port, 1 V EMF so that the available voltage is 0.5 V
Vsource source 0 dc 0 ac 1
Rsource source package 50
Rtester testout 0 50 noisy=0

.control
ac lin 61 2.3e9 2.6e9
let gain = db(2*v(rfout))
meas ac gain_db min gain from=2.36e9 to=2.5e9
meas ac gain_peak_db max gain from=2.36e9 to=2.5e9
let ripple_db = gain_peak_db - gain_db
print ripple_db
meas ac gain_center_db find gain at=2.44e9

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain
.endc
.end
