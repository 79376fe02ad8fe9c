# Bounds for the test tables typical.csv. The through-state reading of TRUTH runs 1.75 to 1.87 dB at 253 K
# and 1.82 to 1.96 dB at 358 K over the corner-like cases of test_fit.py.
condition_max = 100.0
residual_corner_db = 0.02
window_state = 0
window_temp_k = [253.0, 358.0]
window_low_db = [1.75, 1.82]
window_high_db = [1.87, 1.96]
window_margin_db = 0.03
