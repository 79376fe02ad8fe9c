BLANS ac: voltage gain from the source's available voltage to RFOUT, normal mode, TESTOUT open and at 50 ohm
.include ../cells/blans.sp
.include fixture.inc
.include logic_inputs.inc

* 50 ohm port, 1 V EMF so that the available voltage is 0.5 V
* In normal mode TESTOUT is open on the board or still on the tester's 50 ohm, so both are run.
.param tester=50
Vsource source 0 dc 0 ac 1
Rsource source package 50
Rtester testout 0 {tester} noisy=0

.control
foreach tester 1e12 50
  alterparam tester=$tester
  reset
  ac lin 61 2.3e9 2.6e9
  let gain = db(2*v(rfout))
  echo "normal mode, TESTOUT to ground through $tester ohm"
  meas ac gain_db min gain from=2.36e9 to=2.5e9
  meas ac gain_peak_db max gain from=2.36e9 to=2.5e9
  let ripple_db = gain_peak_db - gain_db
  print ripple_db
  meas ac gain_center_db find gain at=2.44e9
end

* curve for the datasheet, from the termination with the lower gain in the band
if ac1.gain_db < ac2.gain_db
  setplot ac1
else
  setplot ac2
end
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain
.endc
.end
