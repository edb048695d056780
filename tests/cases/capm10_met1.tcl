# MIM plate over metal 1

# Draw the bottom plate and a MIM plate on it
load capm10_met1
box 0 0 12um 12um
paint metal3
box 1um 1um 11um 11um
paint mimcap

# Run metal 1 and metal 2 under the plate
box 3um 3um 5um 9um
paint metal1
box 7um 3um 9um 9um
paint metal2

gds write capm10_met1.gds
quit -noprompt
