BLANS sp: S11 in normal mode, and mu from 0.1 to 10 GHz on every path, state and termination
.include ../cells/blans.sp
.include fixture.inc
.include logic_inputs.inc

* Ports at the package side of the bondwire, at RFOUT and at TESTOUT
* Every portnum source is a port, so a port that the chip does not have is cut off by the element in
* series with it. RFOUT's capacitor joins its port at 1u (and blocks VDD) or leaves RFOUT at the mixer alone
* at 1e-18. TESTOUT's resistor joins the tester's port at 1m, which is DC-coupled as on the other benches,
* or leaves TESTOUT open at 1e12.
.param rfout_port=1u testout_port=1m
Vport1 package 0 dc 0 ac 1 portnum 1 z0 50
Cport2 rfout port2 {rfout_port}
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Rport3 testout port3 {testout_port} noisy=0
Vport3 port3 0 dc 0 ac 0 portnum 3 z0 50

.control
* mu of the two-port between port 1 and port 2 or 3, with the other port in z0 behind its series element
define mu_of(s11, s12, s21, s22) (1 - mag(s11)^2)/(mag(s22 - (s11*s22 - s12*s21)*(real(s11) - j(imag(s11)))) + mag(s12*s21))

* S11 in normal mode with RFOUT at the mixer alone, TESTOUT open and at the tester's 50 ohm
alterparam rfout_port=1e-18
foreach testout 1e12 1m
  alterparam testout_port=$testout
  reset
  sp lin 15 2.36e9 2.5e9
  let s11 = db(s_1_1)
  echo "normal mode, RFOUT at the mixer alone, TESTOUT behind $testout ohm"
  meas sp s11_db max s11 from=2.36e9 to=2.5e9
end

* S11 curve for the datasheet, TESTOUT at the tester's 50 ohm
sp lin 61 2.3e9 2.6e9
let s11_curve_db = db(s_1_1)
set wr_singlescale
set wr_vecnames
wrdata s11.txt s11_curve_db

* Normal mode, RFIN to RFOUT, TESTOUT open and at the tester's 50 ohm
* The buffer is off and TESTOUT is no output in normal mode, so its path is not judged.
alterparam rfout_port=1u
foreach testout 1e12 1m
  alterparam testout_port=$testout
  reset
  sp dec 40 1e8 1e10
  let mu = real(mu_of(s_1_1, s_1_2, s_2_1, s_2_2))
  echo "normal mode, RFIN to RFOUT, TESTOUT behind $testout ohm"
  meas sp mu_min min mu
end

* Test mode, each state: RFIN to RFOUT with TESTOUT at the tester's 50 ohm, and RFIN to TESTOUT with
* RFOUT at the mixer alone
alterparam test=1
alterparam testout_port=1m
foreach state 0 1 2 3 4 5
  alterparam state=$state
  alterparam rfout_port=1u
  reset
  sp dec 40 1e8 1e10
  let mu = real(mu_of(s_1_1, s_1_2, s_2_1, s_2_2))
  echo "test mode, state $state, RFIN to RFOUT, TESTOUT at 50 ohm"
  meas sp mu_min min mu
  alterparam rfout_port=1e-18
  reset
  sp dec 40 1e8 1e10
  let mu = real(mu_of(s_1_1, s_1_3, s_3_1, s_3_3))
  echo "test mode, state $state, RFIN to TESTOUT, RFOUT at the mixer alone"
  meas sp mu_min min mu
end
.endc
.end
