# Bounds for the test tables typical.csv. The true NF step to state 5 runs 4.4 to 5.0 dB over the corner-like cases.
condition_max = 100.0
residual_max_db = 0.05
step_min_db = 3.9
step_max_db = 5.4
