# MIM plate over metal 2 only

# Draw the bottom plate and a MIM plate on it
load capm10_met2
box 0 0 12um 12um
paint metal3
box 1um 1um 11um 11um
paint mimcap

# Run metal 2 under the plate
box 7um 3um 9um 9um
paint metal2

gds write capm10_met2.gds
quit -noprompt
