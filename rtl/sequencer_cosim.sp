* Sequencer logic in Icarus through d_cosim, with bridges at the supply parameter {vdd}
.subckt sequencer_cosim test_en strobe rstn arm1 arm2 arm3 arm4 arm5 state0 state1 state2 vdd vss

* Inputs, one threshold at half of vdd
Ainput [%vd(test_en vss) %vd(strobe vss) %vd(rstn vss)] [test_en_d strobe_d rstn_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Logic, bit order as in sequencer_cosim.sv (first net is the top bit)
* signoff replaces $ROOT with the project root. By hand, pass this file through sed "s|\$ROOT|$PWD|g" from
* the root, because ngspice does not expand it. ngspice lowers the case of the path, so the root must be lower case.
Alogic [test_en_d strobe_d rstn_d] [arm5_d arm4_d arm3_d arm2_d arm1_d state2_d state1_d state0_d] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=1p

* Outputs, 0 to vdd with 200 ps edges. The dac bridge drives against node 0, so vss must be ground.
Aoutput [arm1_d arm2_d arm3_d arm4_d arm5_d state0_d state1_d state2_d]
+ [arm1 arm2 arm3 arm4 arm5 state0 state1 state2] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.ends sequencer_cosim
