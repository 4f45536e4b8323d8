# Stimulus whose second event sets an input to the level it has
period 2.0
start {a 0 b 1}
event a 1
event a 1
