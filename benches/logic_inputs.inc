* Static logic inputs through 50 ohm: test mode and one arm, set by the parameters test and state

.param test=0 state=0
Vtest test_source 0 {test*vdd}
Rtest test_source test_en 50 noisy=0
Varm1 arm1_source 0 {(state==1)*test*vdd}
Rarm1 arm1_source arm1 50 noisy=0
Varm2 arm2_source 0 {(state==2)*test*vdd}
Rarm2 arm2_source arm2 50 noisy=0
Varm3 arm3_source 0 {(state==3)*test*vdd}
Rarm3 arm3_source arm3 50 noisy=0
Varm4 arm4_source 0 {(state==4)*test*vdd}
Rarm4 arm4_source arm4 50 noisy=0
Varm5 arm5_source 0 {(state==5)*test*vdd}
Rarm5 arm5_source arm5 50 noisy=0
