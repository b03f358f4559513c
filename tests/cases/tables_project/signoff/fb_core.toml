kind = "analog"

[[spec]]
name = "core_tc"
figure = "core.tc_ppm"
max = 400
unit = "ppm/C"
about = "Core temperature coefficient"
