BLANS iip3: two tones of -25 dBm available at 2.44 and 2.45 GHz, third-order products at 2.43 and 2.46 GHz
.include ../cells/blans.sp
.include fixture.inc
.include logic_inputs.inc

* Each tone's EMF amplitude is sqrt(8 R P): 35.57 mV for -25 dBm into 50 ohm.
Vtone1 tone1 0 sin(0 35.566m 2.44e9)
Vtone2 tone tone1 sin(0 35.566m 2.45e9)
Rsource tone package 50
Rtester testout 0 50 noisy=0

.control
* 100 ns holds whole periods of both tones and both products
tran 10p 199.99n 100n 10p
linearize v(rfout)
let pi2 = 2*3.141592653589793
let t = time - 100e-9
let out = v(rfout) - mean(v(rfout))
let a1 = 2*sqrt(mean(out*cos(pi2*2.44e9*t))^2 + mean(out*sin(pi2*2.44e9*t))^2)
let a2 = 2*sqrt(mean(out*cos(pi2*2.45e9*t))^2 + mean(out*sin(pi2*2.45e9*t))^2)
let a3 = 2*sqrt(mean(out*cos(pi2*2.43e9*t))^2 + mean(out*sin(pi2*2.43e9*t))^2)
let a4 = 2*sqrt(mean(out*cos(pi2*2.46e9*t))^2 + mean(out*sin(pi2*2.46e9*t))^2)
let fundamental = (a1 + a2 - abs(a1 - a2))/2
let product = (a3 + a4 + abs(a3 - a4))/2
let iip3_dbm = -25 + (db(fundamental) - db(product))/2
print iip3_dbm
let gain_tone_db = db(a1/(35.566e-3/2))
print gain_tone_db
.endc
.end
