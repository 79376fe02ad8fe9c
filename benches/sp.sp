BLANS sp: S11 in normal mode, and mu from 0.1 to 10 GHz in normal mode and the six source states
.include ../cells/blans.sp
.include fixture.inc
.include logic_inputs.inc

* Ports at the package side of the bondwire, at RFOUT behind an ideal DC block, and at TESTOUT.
Vport1 package 0 dc 0 ac 1 portnum 1 z0 50
Cblock2 rfout port2 1u
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Vport3 testout 0 dc 0 ac 0 portnum 3 z0 50

.control
* Port 3 ends in z0, so each pair of ports is the two-port with the third port matched.
define mu_of(s11, s12, s21, s22) (1 - mag(s11)^2)/(mag(s22 - (s11*s22 - s12*s21)*(real(s11) - j(imag(s11)))) + mag(s12*s21))

sp lin 15 2.36e9 2.5e9
let s11 = db(s_1_1)
meas sp s11_db max s11 from=2.36e9 to=2.5e9

* S11 curve for the datasheet
sp lin 61 2.3e9 2.6e9
let s11_curve_db = db(s_1_1)
set wr_singlescale
set wr_vecnames
wrdata s11.txt s11_curve_db

foreach mode 0 1 2 3 4 5 6
  if $mode > 0
    let code = $mode - 1
    alterparam test=1
    alterparam state=$&code
  end
  reset
  sp dec 40 1e8 1e10
  let mu_out = real(mu_of(s_1_1, s_1_2, s_2_1, s_2_2))
  let mu_min = vecmin(mu_out)
  print mu_min
  * In normal mode the buffer is off and TESTOUT is a lossless stub, whose mu is 1/|S33| and means nothing.
  if $mode > 0
    let mu_test = real(mu_of(s_1_1, s_1_3, s_3_1, s_3_3))
    let mu_min = vecmin(mu_test)
    print mu_min
  end
end
.endc
.end
