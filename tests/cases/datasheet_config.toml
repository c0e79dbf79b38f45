[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
params = {vddl = 1.08}

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
params = {vddl = 1.32}

[[spec]]
name = "wake"
figure = "wake.settle_us"
max = 2.0
unit = "us"

[[spec]]
name = "wake_slow_high_supply"
figure = "wake.settle_us"
max = 2.0
unit = "us"
corners = ["slow"]
at = {vdd = 3.6}

[[spec]]
name = "dnl"
figure = "dnl.dnl_abs_max_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "dnl_mismatch"
figure = "dnl.dnl_min_lsb"
min = -0.9
unit = "LSB"
samples = 2
at = {vdd = 2.7, temp = [-40, 85]}

[[spec]]
name = "step"
figure = "step.settle_ns"
max = 100
unit = "ns"

[[spec]]
name = "model_yield"
figure = "model.monotonic_yield_pct"
min = 99
unit = "%"
corners = ["tt"]
at = {vdd = 2.7}

[[spec]]
name = "drift"
figure = "drift.code128_drift_pct"
max = 1.5
unit = "%"
corners = ["tt"]
