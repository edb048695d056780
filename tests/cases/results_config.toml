[[spec]]
name = "output_low"
figure = "regulation.vout_min_v"
min = 1.71
about = "Lowest output"

[[spec]]
name = "output_high"
figure = "regulation.vout_max_v"
max = 1.89
about = "Highest output"
