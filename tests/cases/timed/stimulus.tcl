# Stimulus of two inputs for the timed-path tests
period 2.0
start {a 0 b 1}
event a 1
event b 0
event a 0
event b 1
