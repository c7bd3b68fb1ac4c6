# ============================================================================
# mini.toml  made-up crossing configuration for the generator's tests
# ============================================================================
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "hot_lv"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "cold_hv"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "cw_diff"
figure = "cw.diff_mv"
min = 2
unit = "mV"
corners = ["hot_lv", "cold_hv"]
about = "locked row cw_diff"

[[spec]]
name = "flag_delay"
figure = "strike.flag_delay_ns"
max = 20
unit = "ns"
corners = ["hot_lv", "cold_hv"]
about = "locked row flag_delay"

[[spec]]
name = "thr_tap10"
figure = "thr_dc.thr10_mv"
min = 26
max = 34
unit = "mV"
corners = ["hot_lv", "cold_hv"]
about = "project row thr_mv"

[[spec]]
name = "flag_delay_mc"
figure = "strike.flag_delay_ns"
max = 20
unit = "ns"
samples = 3
corners = ["slow_hot"]
about = "locked row flag_delay_mc"
