* reference {{SLOT}}: {{WHAT}}
{{WAVES}}
alter @v{{DATA}}[pwl] = fd_data_wave
alter @v{{ENABLE}}[pwl] = {{ENABLE_WAVE}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran reference trig v({{TRIGGER}}) val={{HALF}} {{TRIGGER_EDGE}}=1 targ v({{OUT}}) val={{HALF}} {{OUTPUT_EDGE}}=1
meas tran reference_start find v({{OUT}}) at={{T_CHECK}}
let fd_reference_{{SLOT}} = reference
let fd_start_{{SLOT}} = reference_start
destroy all
