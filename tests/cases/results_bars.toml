[[spec]]
name = "gate_oxide"
about = "Largest |VGS| of any device"

[[spec]]
name = "output_high"
about = "Highest output"
