kind = "analog"

[[spec]]
name = "ptat_error"
figure = "ptat.error_c"
max = 1
unit = "C"
about = "PTAT error"
