include = "signoff/fantail_bias_rows.toml"

[library]
cells = ["fb_core", "fb_startup", "fb_cascode_bias", "fb_trim", "fb_tree"]  # all five

[[spec]]
name = "trim_code"
figure = "trim.code"
min = 2
max = 61
about = "Trim code chosen"

[[spec]]
name = "core_current"
figure = "core.ic_na"
min = 37
max = 78
unit = "nA"
about = "Core current"

[[spec]]
name = "tc_mismatch"
figure = "temperature.tc_ppm"
max = 400
unit = "ppm/C"
samples = 30
about = "Temperature coefficient over samples"

[[spec]]
name = "common_sigma"
figure = "mismatch.mean_na"
max = 0.03
samples = 30
statistic = "sigma/mean"
about = "Common sigma over mean"

[[spec]]
name = "enable_off"
figure = "enable.off_max_na"
max = 1
unit = "nA"
about = "Output with en low"

[[spec]]
name = "enable_restart"
figure = "enable.on_settle_us"
max = 100
unit = "us"
about = "Settling after en rises"

[[spec]]
name = "model_tc"
figure = "model.tc_ppm"
max = 400
unit = "ppm/C"
about = "Model box drift"
