[[spec]]
name = "error_row"
figure = "bench.error_mv"
max = 6
unit = "mV"

[[spec]]
name = "margin_row"
figure = "bench.pm_deg"
min = 60
unit = "deg"
