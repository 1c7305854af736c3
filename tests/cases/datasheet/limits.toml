kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast_cold_lv"
process = "ff"
vdd = 1.62
temp = -40

[[spec]]
name = "sndr_20m"
figure = "model.sndr_20m_db"
min = 56
unit = "dB"

[[spec]]
name = "stability"
figure = "model.msa_dbfs"
min = -4
unit = "dBFS"

[[spec]]
name = "power"
figure = "modulator.power_mw"
max = 7.5
unit = "mW"
corners = ["tt"]
reason = "set at the typical corner"

[[spec]]
name = "yield"
figure = "yield.pass"
min = 0.95
samples = 200
statistic = "mean"
corners = ["slow_cold"]
reason = "slow process at 1.62 V"

[[spec]]
name = "input_offset"
figure = "yield.offset_mv"
samples = 200
statistic = "3sigma"
corners = ["slow_cold"]
stretch = true
unit = "mV"
