BLANS settle: gain at 2.44 GHz 1 us after each STROBE edge against the end of the same state
.include ../cells/blans.sp
.include ../rtl/sequencer_cosim.sp
.include fixture.inc

* tester inputs through 50 ohm with 200 ps edges, one STROBE edge every 3 us from 2 us on
Vrstn rstn_source 0 pwl(0 0 50n 0 50.2n {vdd})
Rrstn rstn_source rstn 50
Vtest test_source 0 pwl(0 0 100n 0 100.2n {vdd})
Rtest test_source test_en 50
Vstrobe strobe_source 0 pulse(0 {vdd} 2u 200p 200p 100n 3u 6)
Rstrobe strobe_source strobe 50
Xsequencer test_en strobe rstn arm1 arm2 arm3 arm4 arm5 state0 state1 state2 vdd 0 sequencer_cosim
Cstate0 state0 0 50f
Cstate1 state1 0 50f
Cstate2 state2 0 50f

* The tone is on only in a window ending 1 us after each edge and one ending 20 ns before the next,
* because a carrier through the whole run costs about 100 times the steps. Each window turns on over 2 ns,
* settles for 4 ns and is read over the last 22 periods (9 ns).
Vgate gate 0 pwl(
+ 0 0
+ 2.98498u 0 2.98698u 1 3.000u 1 3.002u 0
+ 4.96498u 0 4.96698u 1 4.980u 1 4.982u 0
+ 5.98498u 0 5.98698u 1 6.000u 1 6.002u 0
+ 7.96498u 0 7.96698u 1 7.980u 1 7.982u 0
+ 8.98498u 0 8.98698u 1 9.000u 1 9.002u 0
+ 10.96498u 0 10.96698u 1 10.980u 1 10.982u 0
+ 11.98498u 0 11.98698u 1 12.000u 1 12.002u 0
+ 13.96498u 0 13.96698u 1 13.980u 1 13.982u 0
+ 14.98498u 0 14.98698u 1 15.000u 1 15.002u 0
+ 16.96498u 0 16.96698u 1 16.980u 1 16.982u 0
+ 17.98498u 0 17.98698u 1 18.000u 1 18.002u 0
+ 19.96498u 0 19.96698u 1 19.980u 1 19.982u 0)
Btone tone 0 v = 2m*v(gate)*sin(2*3.141592653589793*2.44e9*time)
Rsource tone package 50
Rtester testout 0 50 noisy=0

* Step pacer, on with the tone
* ngspice sizes its step from each charge's truncation error relative to that charge, and the amplifier's
* charges are mostly bias, so steps grew to 40 ps in the windows and test mode read 0.35 dB high.
* This capacitor's charge is all signal at the tone's fourth harmonic, which holds the step near 7 ps.
Bpacer pacer 0 v = v(gate)*sin(2*3.141592653589793*9.76e9*time)
Cpacer pacer 0 1p

* Gear damps the carrier by an amount that follows its steps, so we integrate by the trapezoidal rule.
* KLU reads the same gains as Sparse within 0.0001 dB here and runs a fifth faster.
.options method=trap klu
.control
tran 10p 20.1u 0 4n

* Products with the carrier's cosine and sine, integrated below for the 2.44 GHz component alone.
* RFOUT is read against ground, as in the ac bench, less its own mean over each window.
let carrier = 2*3.141592653589793*2.44e9*time
let in_cos = v(tone)*cos(carrier)
let in_sin = v(tone)*sin(carrier)
let test_cos = v(testout)*cos(carrier)
let test_sin = v(testout)*sin(carrier)

* 22 periods of 2.44 GHz, ending 1 us after the edge and 20 ns before the next edge
let window = 22/2.44e9
let edge = 2e-6
let count = 0
while count < 6
  let stop1 = edge + 1e-6
  let start1 = stop1 - window
  let stop2 = edge + 2.98e-6
  let start2 = stop2 - window
  meas tran in1_cos integ in_cos from=$&start1 to=$&stop1
  meas tran in1_sin integ in_sin from=$&start1 to=$&stop1
  meas tran in2_cos integ in_cos from=$&start2 to=$&stop2
  meas tran in2_sin integ in_sin from=$&start2 to=$&stop2
  meas tran test1_cos integ test_cos from=$&start1 to=$&stop1
  meas tran test1_sin integ test_sin from=$&start1 to=$&stop1
  meas tran test2_cos integ test_cos from=$&start2 to=$&stop2
  meas tran test2_sin integ test_sin from=$&start2 to=$&stop2
  meas tran out1_mean avg v(rfout) from=$&start1 to=$&stop1
  meas tran out2_mean avg v(rfout) from=$&start2 to=$&stop2
  let out1_cos = (v(rfout) - out1_mean)*cos(carrier)
  let out1_sin = (v(rfout) - out1_mean)*sin(carrier)
  let out2_cos = (v(rfout) - out2_mean)*cos(carrier)
  let out2_sin = (v(rfout) - out2_mean)*sin(carrier)
  meas tran out1_c integ out1_cos from=$&start1 to=$&stop1
  meas tran out1_s integ out1_sin from=$&start1 to=$&stop1
  meas tran out2_c integ out2_cos from=$&start2 to=$&stop2
  meas tran out2_s integ out2_sin from=$&start2 to=$&stop2
  let in1 = sqrt(in1_cos^2 + in1_sin^2)
  let in2 = sqrt(in2_cos^2 + in2_sin^2)
  let test_early = db(sqrt(test1_cos^2 + test1_sin^2)/in1)
  let test_final = db(sqrt(test2_cos^2 + test2_sin^2)/in2)
  let out_early = db(sqrt(out1_c^2 + out1_s^2)/in1)
  let out_final = db(sqrt(out2_c^2 + out2_s^2)/in2)
  let gain_error_db = abs(test_early - test_final)
  print gain_error_db
  let gain_error_db = abs(out_early - out_final)
  print gain_error_db
  let test_gain_db = test_final + db(2)
  print test_gain_db
  let out_gain_db = out_final + db(2)
  print out_gain_db
  let edge = edge + 3e-6
  let count = count + 1
end

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(strobe) v(state0) v(state1) v(state2) v(rfout) v(testout)
rusage trantime totiter
.endc
.end
