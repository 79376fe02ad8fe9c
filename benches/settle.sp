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
* because a carrier through the whole run costs about 20 times the steps.
Vgate gate 0 pwl(
+ 0 0 2.955u 0 2.957u 1 3.000u 1 3.002u 0 4.935u 0 4.937u 1 4.980u 1
+ 4.982u 0 5.955u 0 5.957u 1 6.000u 1 6.002u 0 7.935u 0 7.937u 1 7.980u 1
+ 7.982u 0 8.955u 0 8.957u 1 9.000u 1 9.002u 0 10.935u 0 10.937u 1 10.980u 1
+ 10.982u 0 11.955u 0 11.957u 1 12.000u 1 12.002u 0 13.935u 0 13.937u 1 13.980u 1
+ 13.982u 0 14.955u 0 14.957u 1 15.000u 1 15.002u 0 16.935u 0 16.937u 1 16.980u 1
+ 16.982u 0 17.955u 0 17.957u 1 18.000u 1 18.002u 0 19.935u 0 19.937u 1 19.980u 1
+ 19.982u 0)
Btone tone 0 v = 2m*v(gate)*sin(2*3.141592653589793*2.44e9*time)
Rsource tone package 50
Rtester testout 0 50 noisy=0

.options method=gear
.control
tran 10p 20.1u 0 1n

* 73 periods of 2.44 GHz, ending 1 us after the edge and 20 ns before the next edge
let window = 73/2.44e9
let edge = 2e-6
let count = 0
while count < 6
  let stop1 = edge + 1e-6
  let start1 = stop1 - window
  let stop2 = edge + 2.98e-6
  let start2 = stop2 - window
  meas tran in1 rms v(tone) from=$&start1 to=$&stop1
  meas tran in2 rms v(tone) from=$&start2 to=$&stop2
  meas tran test1_rms rms v(testout) from=$&start1 to=$&stop1
  meas tran test1_avg avg v(testout) from=$&start1 to=$&stop1
  meas tran test2_rms rms v(testout) from=$&start2 to=$&stop2
  meas tran test2_avg avg v(testout) from=$&start2 to=$&stop2
  meas tran out1_rms rms v(rfout) from=$&start1 to=$&stop1
  meas tran out1_avg avg v(rfout) from=$&start1 to=$&stop1
  meas tran out2_rms rms v(rfout) from=$&start2 to=$&stop2
  meas tran out2_avg avg v(rfout) from=$&start2 to=$&stop2
  let test_early = db(sqrt(test1_rms^2 - test1_avg^2)/in1)
  let test_final = db(sqrt(test2_rms^2 - test2_avg^2)/in2)
  let out_early = db(sqrt(out1_rms^2 - out1_avg^2)/in1)
  let out_final = db(sqrt(out2_rms^2 - out2_avg^2)/in2)
  let gain_error_db = abs(test_early - test_final)
  print gain_error_db
  let gain_error_db = abs(out_early - out_final)
  print gain_error_db
  let test_gain_db = test_final + db(2)
  print test_gain_db
  let edge = edge + 3e-6
  let count = count + 1
end
.endc
.end
