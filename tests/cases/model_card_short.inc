.model blans_model blans frequency_low=2.36e+09 frequency_mid=2.44e+09 frequency_high=2.5e+09 bias_resistance=4644.64792
+ input_conductance_normal_low=3.347024717e-02 input_susceptance_normal_low=-3.410399496e-03 rfout_gain_real_normal_low=1.125063239e+01 rfout_gain_imag_normal_low=1.435509183e+01 testout_gain_real_normal_low=-8.675654795e-01 testout_gain_imag_normal_low=1.498566752e+00 fmin_db_normal_low=2.380788028e+00 rn_normal_low=9.475190721e+00 gopt_normal_low=2.924639361e-02 bopt_normal_low=-3.840428668e-03 buffer_noise_normal_low=5.586789787e-21
+ input_conductance_normal_mid=2.767210423e-02 input_susceptance_normal_mid=-4.337365460e-03 rfout_gain_real_normal_mid=1.433279879e+01 rfout_gain_imag_normal_mid=8.718504267e+00 testout_gain_real_normal_mid=-2.509148541e-01 testout_gain_imag_normal_mid=1.619157527e+00 fmin_db_normal_mid=2.462486891e+00 rn_normal_mid=1.058636415e+01 gopt_normal_mid=2.718048457e-02 bopt_normal_mid=-1.698550149e-03 buffer_noise_normal_mid=5.719502942e-21
+ input_conductance_normal_high=2.435277649e-02 input_susceptance_normal_high=-3.687202618e-03 rfout_gain_real_normal_high=1.451841088e+01 rfout_gain_imag_normal_high=4.567307167e+00 testout_gain_real_normal_high=1.461773708e-01 testout_gain_imag_normal_high=1.510139382e+00 fmin_db_normal_high=2.525699464e+00 rn_normal_high=1.163437962e+01 gopt_normal_high=2.544587538e-02 bopt_normal_high=-5.660135639e-04 buffer_noise_normal_high=5.848453448e-21
+ input_conductance_state0_low=3.750984902e-02 input_susceptance_state0_low=-5.191387326e-03 rfout_gain_real_state0_low=7.553565331e+00 rfout_gain_imag_state0_low=2.201300517e+01 testout_gain_real_state0_low=4.027922717e+00 testout_gain_imag_state0_low=1.309761435e+01 fmin_db_state0_low=2.382369454e+00 rn_state0_low=9.479919833e+00 gopt_state0_low=2.924850344e-02 bopt_state0_low=-3.841441395e-03 buffer_noise_state0_low=5.759947532e-20
+ input_conductance_state0_mid=2.928547497e-02 input_susceptance_state0_mid=-8.034893237e-03 rfout_gain_real_s