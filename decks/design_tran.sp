forgedelay spice deck: {{DESIGN}} at {{CORNER}}
* simulator: {{NGSPICE}}
* models: {{MODELS}} section {{PROCESS}}
* netlist: {{MAPPED}}
* wires: {{SPEF}}
* stimulus: {{STIMULUS}}
.lib "{{MODELS}}" {{PROCESS}}
.temp {{TEMPERATURE}}
.option gmin=1e-15

* cells
{{CELLS}}

* supplies and bias
{{SUPPLIES}}

* instances
{{INSTANCES}}

* wires from the SPEF
{{WIRES}}

* output loads
{{LOADS}}

* inputs, the driver waveform at {{SLEW}} ns
{{INPUTS}}

.control
set num_threads=1
tran {{STEP}} {{STOP}} 0 {{STEP}}
{{MEASURES}}
echo "fd end {{COUNT}}"
.endc
.end
