* point {{INDEX}}: pin {{IN}}, slew {{SLEW}} ns, load {{LOAD}} pF
{{ALTERS}}
alter cload = {{CAPACITANCE}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran charge_rise integ i(v{{IN}}) from={{T_START}} to={{T_MIDDLE}}
meas tran charge_fall integ i(v{{IN}}) from={{T_MIDDLE}} to={{STOP}}
meas tran start_level find v({{OUT}}) at={{T_START_LEVEL}}
meas tran middle_level find v({{OUT}}) at={{T_MIDDLE_LEVEL}}
meas tran end_level find v({{OUT}}) at={{T_END_LEVEL}}
echo "fd {{INDEX}} charge_rise = $&charge_rise"
echo "fd {{INDEX}} charge_fall = $&charge_fall"
echo "fd {{INDEX}} start_level = $&start_level"
echo "fd {{INDEX}} middle_level = $&middle_level"
echo "fd {{INDEX}} end_level = $&end_level"
destroy all
