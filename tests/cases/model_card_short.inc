.model blans_model blans frequency=2.44e+09 bias_resistance=4563.94866
+ input_conductance_normal=2.748484538e-02 input_susceptance_normal=-4.051395017e-03 rfout_gain_real_normal=1.432843040e+01 rfout_gain_imag_normal=8.687394261e+00 testout_gain_real_normal=-2.482714937e-01 testout_gain_imag_normal