BLANS noise: NF from the 50 ohm port to RFOUT at 2.44 GHz, normal mode and test-mode through state
.include ../cells/blans.sp
.include fixture.inc
.include logic_inputs.inc

* The source and the tester's load are noiseless, so the input-referred noise is the amplifier's own
* and F = 1 + inoise^2/(4 k 290 K 50 ohm). ngspice 45 runs a resistor given temp=16.85 at 317 K.
* In normal mode TESTOUT is open on the board or still on the tester's 50 ohm, so both are run.
.param tester=50
Vsource source 0 dc 0 ac 1
Rsource source package 50 noisy=0
Rtester testout 0 {tester} noisy=0

.control
* 4 k 290 K 50 ohm in V^2/Hz
let source_noise = 4*1.380649e-23*290*50
noise v(rfout) vsource lin 1 2.44e9 2.44e9
let nf_db = 10*log10(1 + inoise_spectrum^2/source_noise)
print nf_db

* NF curve for the datasheet
* A swept .noise leaves its integrated plot current, so we step back to the spectrum.
set wr_singlescale
set wr_vecnames
noise v(rfout) vsource lin 31 2.3e9 2.6e9
setplot previous
let nf_curve_db = 10*log10(1 + inoise_spectrum^2/source_noise)
wrdata nf_normal.txt nf_curve_db

* normal mode, TESTOUT open
alterparam tester=1e12
reset
noise v(rfout) vsource lin 1 2.44e9 2.44e9
let nf_db = 10*log10(1 + inoise_spectrum^2/source_noise)
print nf_db

alterparam tester=50
alterparam test=1
alterparam state=0
reset
noise v(rfout) vsource lin 1 2.44e9 2.44e9
let nf_db = 10*log10(1 + inoise_spectrum^2/source_noise)
print nf_db
noise v(rfout) vsource lin 31 2.3e9 2.6e9
setplot previous
let nf_curve_db = 10*log10(1 + inoise_spectrum^2/source_noise)
wrdata nf_test.txt nf_curve_db
.endc
.end
