forgedelay {{KIND}} deck: {{CELL}} {{WHAT}} at {{CORNER}}
* simulator: {{NGSPICE}}
* models: {{MODELS}} section {{PROCESS}}
.lib "{{MODELS}}" {{PROCESS}}
.temp {{TEMPERATURE}}
.option gmin=1e-15

* cell
{{NETLIST}}

* supplies and bias
{{SUPPLIES}}

* inputs, set at each point
{{INPUTS}}

xdut {{PORTS}} {{CELL}}
cload {{OUTPUT}} 0 {{LOAD}}

.control
set num_threads=1
{{POINTS}}
echo "fd end {{COUNT}}"
.endc
.end
