kind = "analog"

[[spec]]
name = "trim_span"
figure = "trim_span.span_pct"
min = 35
unit = "%"
about = "Half range of the trim mirror"

[[spec]]
name = "trim_off"
figure = "trim_span.off_na"
max = 0.1
unit = "nA"
about = "Current from iset with en low"
