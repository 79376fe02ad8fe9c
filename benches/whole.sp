BLANS whole: the whole circuit with its sequencer, gain at 2.44 GHz in normal mode and the test-mode through state, and the state codes
.include ../cells/blans.sp
.include ../rtl/sequencer_cosim.sp
.include fixture.inc

* tester inputs through 50 ohm with 200 ps edges
Vrstn rstn_source 0 pwl(0 0 50n 0 50.2n {vdd})
Rrstn rstn_source rstn 50
Vtest test_source 0 pwl(0 0 1.5u 0 1.5002u {vdd} 4.3u {vdd} 4.3002u 0)
Rtest test_source test_en 50
Vstrobe strobe_source 0 pulse(0 {vdd} 3u 200p 200p 50n 200n 6)
Rstrobe strobe_source strobe 50
Xsequencer test_en strobe rstn arm1 arm2 arm3 arm4 arm5 state0 state1 state2 vdd 0 sequencer_cosim
Cstate0 state0 0 50f
Cstate1 state1 0 50f
Cstate2 state2 0 50f

* 2.44 GHz tone of 1 mV available, gated to the two gain windows
* Each window turns on over 2 ns, settles for 4 ns and is read over 22 periods (9 ns).
Vgate gate 0 pwl(0 0 1u 0 1.002u 1 1.0152u 1 1.0172u 0 2.5u 0 2.502u 1 2.5152u 1 2.5172u 0)
Btone tone 0 v = 2m*v(gate)*sin(2*3.141592653589793*2.44e9*time)
Rsource tone package 50
Rtester testout 0 50 noisy=0

* Step pacer, on with the tone
* ngspice sizes its step from each charge's truncation error relative to that charge, and the amplifier's
* charges are mostly bias, so steps grew to 40 ps in the windows and test mode read 0.35 dB high.
* This capacitor's charge is all signal at the tone's fourth harmonic, which holds the step near 7 ps.
Bpacer pacer 0 v = v(gate)*sin(2*3.141592653589793*9.76e9*time)
Cpacer pacer 0 1p

.csparam supply_volts={vdd}
* Gear, because trapezoidal steps rang to a halt at ff_cold when the buffer's 14 mA stopped with TEST_EN
* KLU reads the same gains as Sparse within 0.0001 dB here and runs 30% faster.
.options method=gear klu
.control
tran 10p 4.6u 0 4n

* Gain to RFOUT against ground, as in the ac bench
* Each window holds 22 periods of 2.44 GHz, and RFOUT's own mean over it is taken off first.
let carrier = 2*3.141592653589793*2.44e9*time
let in_cos = v(tone)*cos(carrier)
let in_sin = v(tone)*sin(carrier)
foreach start 1.006e-6 2.506e-6
  let stop = $start + 22/2.44e9
  meas tran out_mean avg v(rfout) from=$start to=$&stop
  let out_cos = (v(rfout) - out_mean)*cos(carrier)
  let out_sin = (v(rfout) - out_mean)*sin(carrier)
  meas tran in_c integ in_cos from=$start to=$&stop
  meas tran in_s integ in_sin from=$start to=$&stop
  meas tran out_c integ out_cos from=$start to=$&stop
  meas tran out_s integ out_sin from=$start to=$&stop
  let gain_db = db(2*sqrt(out_c^2 + out_s^2)/sqrt(in_c^2 + in_s^2))
  print gain_db
end

* STATE after reset, in test mode before the first edge, after each of six edges, and in normal mode again
compose check_times values 1.4e-6 2.9e-6 3.15e-6 3.35e-6 3.55e-6 3.75e-6 3.95e-6 4.15e-6 4.5e-6
compose expected values 0 0 1 2 3 4 5 0 0
let state_errors = 0
let index = 0
while index < length(check_times)
  let when = check_times[index]
  meas tran bit0 find v(state0) at=$&when
  meas tran bit1 find v(state1) at=$&when
  meas tran bit2 find v(state2) at=$&when
  let code = (bit0 gt supply_volts/2) + 2*(bit1 gt supply_volts/2) + 4*(bit2 gt supply_volts/2)
  if code ne expected[index]
    let state_errors = state_errors + 1
  end
  let index = index + 1
end
print state_errors
rusage trantime totiter
.endc
.end
