# The whole block, with the row texts of the synthetic runs
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "function"
figure = "function.error_pct"
max = 35
unit = "%"
about = "Output error at mid-scale code"

[[spec]]
name = "accuracy"
figure = "trim.error_pct"
max = 5
unit = "%"
about = "Output error after trim"

[[spec]]
name = "tc"
figure = "temperature.tc_ppm"
max = 400
unit = "ppm/C"
about = "Temperature coefficient"

[[spec]]
name = "tc_stretch"
figure = "temperature.tc_ppm"
max = 180
unit = "ppm/C"
stretch = true
corners = ["typ_1p20V_27C"]
about = "Temperature coefficient at typical, stretch"

[[spec]]
name = "line"
figure = "line.line_pct_per_v"
max = 4
unit = "%/V"
about = "Line sensitivity"

[[spec]]
name = "mismatch"
figure = "mismatch.spread_pct"
max = 1.5
unit = "%"
samples = 30
statistic = "mean"
about = "Branch mismatch sigma"

[[spec]]
name = "sink_compliance"
figure = "compliance.sink_change_pct"
max = 2
unit = "%"
about = "Sink change"

[[spec]]
name = "source_compliance"
figure = "compliance.source_change_pct"
max = 2
unit = "%"
about = "Source change"

[[spec]]
name = "startup_fast"
figure = "startup_fast.settle_us"
max = 100
unit = "us"
about = "Settling after a 10 us ramp"

[[spec]]
name = "startup_fast_live"
figure = "startup_fast.final_na"
min = 125
unit = "nA"
about = "Smallest output after a 10 us ramp"

[[spec]]
name = "startup_slow"
figure = "startup_slow.settle_us"
max = 100
unit = "us"
about = "Settling after a 1 ms ramp"

[[spec]]
name = "startup_slow_live"
figure = "startup_slow.final_na"
min = 125
unit = "nA"
about = "Smallest output after a 1 ms ramp"

[[spec]]
name = "loop_phase_margin"
figure = "stability.pm_deg"
min = 45
unit = "deg"
about = "Smallest phase margin, a row that no run has measured yet"

[[spec]]
name = "power"
figure = "function.own_uw"
max = 1.5
unit = "uW"
about = "Own power"

[[spec]]
name = "model"
figure = "model.error_pct"
max = 2
unit = "%"
about = "Model against transistors"
