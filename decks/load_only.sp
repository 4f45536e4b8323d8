forgedelay load-only deck at {{CORNER}}
* simulator: {{NGSPICE}}
* models: {{MODELS}} section {{PROCESS}}
.lib "{{MODELS}}" {{PROCESS}}
.temp {{TEMPERATURE}}
.option gmin=1e-15

* circuit of one operating point
vsupply supply 0 1
rload supply 0 1k

.control
set num_threads=1
op
let current = -i(vsupply)
echo "fd 0 current = $&current"
echo "fd end 1"
.endc
.end
