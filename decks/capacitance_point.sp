* point {{INDEX}}: pin {{IN}}, slew {{SLEW}} ns, load {{LOAD}} pF
{{ALTERS}}
alter cload = {{CAPACITANCE}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran charge_rise integ i(v{{IN}}) from={{T_START}} to={{T_MIDDLE}}
meas tran charge_fall integ i(v{{IN}}) from={{T_MIDDLE}} to={{STOP}}
echo "fd {{INDEX}} charge_rise = $&charge_rise"
echo "fd {{INDEX}} charge_fall = $&charge_fall"
destroy all
