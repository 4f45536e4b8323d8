* point {{INDEX}}: slew {{SLEW}} ns, load {{LOAD}} pF
{{ALTERS}}
alter cload = {{CAPACITANCE}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran start_level find v({{OUT}}) at={{T_START}}
meas tran middle_level find v({{OUT}}) at={{T_MIDDLE}}
meas tran end_level find v({{OUT}}) at={{T_END}}
meas tran {{DELAY_1}} trig v({{IN}}) val={{V_IN}} rise=1 targ v({{OUT}}) val={{V_OUT}} {{EDGE_1}}=1
meas tran {{TRANSITION_1}} trig v({{OUT}}) val={{FROM_1}} {{EDGE_1}}=1 targ v({{OUT}}) val={{TO_1}} {{EDGE_1}}=1
meas tran {{DELAY_2}} trig v({{IN}}) val={{V_IN}} fall=1 targ v({{OUT}}) val={{V_OUT}} {{EDGE_2}}=1
meas tran {{TRANSITION_2}} trig v({{OUT}}) val={{FROM_2}} {{EDGE_2}}=1 targ v({{OUT}}) val={{TO_2}} {{EDGE_2}}=1
echo "fd {{INDEX}} start_level = $&start_level"
echo "fd {{INDEX}} middle_level = $&middle_level"
echo "fd {{INDEX}} end_level = $&end_level"
echo "fd {{INDEX}} {{DELAY_1}} = $&{{DELAY_1}}"
echo "fd {{INDEX}} {{TRANSITION_1}} = $&{{TRANSITION_1}}"
echo "fd {{INDEX}} {{DELAY_2}} = $&{{DELAY_2}}"
echo "fd {{INDEX}} {{TRANSITION_2}} = $&{{TRANSITION_2}}"
destroy all
