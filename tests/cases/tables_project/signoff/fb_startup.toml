kind = "analog"

[[spec]]
name = "startup_settle"
figure = "startup_core.settle_us"
max = 100
unit = "us"
about = "Core settling after a 10 us ramp"
