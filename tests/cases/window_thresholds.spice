* threshold ratios as the sizing script writes them, for the stand-in runs
.param k_upper = 0.2857142857 k_lower = 0.2380952381
.param wake_count = 4
