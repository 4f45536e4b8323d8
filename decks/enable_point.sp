* point {{INDEX}}: slew {{SLEW}} ns, load {{LOAD}} pF, {{IN}} opening onto a high and then a low data input
{{ALTERS}}
alter cload = {{CAPACITANCE}}
tran {{STEP}} {{STOP}} 0 {{STEP}}
meas tran start_level find v({{OUT}}) at={{T_START}}
meas tran middle_level find v({{OUT}}) at={{T_MIDDLE}}
meas tran end_level find v({{OUT}}) at={{T_END}}
meas tran cell_rise trig v({{IN}}) val={{V_IN}} rise=1 targ v({{OUT}}) val={{V_OUT}} rise=1
meas tran rise_transition trig v({{OUT}}) val={{FROM_1}} rise=1 targ v({{OUT}}) val={{TO_1}} rise=1
meas tran cell_fall trig v({{IN}}) val={{V_IN}} rise=2 targ v({{OUT}}) val={{V_OUT}} fall=1
meas tran fall_transition trig v({{OUT}}) val={{FROM_2}} fall=1 targ v({{OUT}}) val={{TO_2}} fall=1
echo "fd {{INDEX}} start_level = $&start_level"
echo "fd {{INDEX}} middle_level = $&middle_level"
echo "fd {{INDEX}} end_level = $&end_level"
echo "fd {{INDEX}} cell_rise = $&cell_rise"
echo "fd {{INDEX}} rise_transition = $&rise_transition"
echo "fd {{INDEX}} cell_fall = $&cell_fall"
echo "fd {{INDEX}} fall_transition = $&fall_transition"
destroy all
