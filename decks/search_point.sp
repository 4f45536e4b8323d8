* point {{INDEX}}: {{WHAT}}
alter cload = {{CAPACITANCE}}
{{REFERENCE}}
let fd_reference = fd_reference_{{SLOT}}
let fd_start = fd_start_{{SLOT}}
let fd_seed = {{SEED}}
let fd_range = {{RANGE}}
let fd_floor = {{FLOOR}}
let fd_probe = {{PROBE}}
let fd_width = {{WIDTH}}
let fd_low = fd_seed - fd_width
let fd_high = fd_seed + fd_width
if fd_low lt fd_floor
let fd_low = fd_floor
end
let fd_low_margin = -1
let fd_high_margin = 1
let fd_phase = 0
let fd_side = 0
let fd_count = 1
let fd_found = 0
let fd_low_known = 0
let fd_widenings = 0
let fd_exhausted = 0
let fd_outside = 0
while fd_count lt {{LIMIT}}
* try the high end, then the low end, then regula falsi inside the bracket
if fd_phase eq 0
let fd_value = fd_high
end
if fd_phase eq 1
let fd_value = fd_low
end
* keep the estimate a guard inside either end, so that an end already at the
* boundary closes the bracket in one step instead of a run of halvings
if fd_phase eq 2
let fd_value = fd_high - fd_high_margin * (fd_high - fd_low) / (fd_high_margin - fd_low_margin)
if fd_value lt fd_low + {{GUARD}}
let fd_value = fd_low + {{GUARD}}
end
if fd_value gt fd_high - {{GUARD}}
let fd_value = fd_high - {{GUARD}}
end
end
{{STIMULUS}}
let fd_stop = (ceil(fd_end / {{STEP_SECONDS}}) + 1) * {{STEP_SECONDS}}
tran {{STEP}} $&fd_stop 0 {{STEP}}
{{MARGIN}}
destroy all
echo "search {{INDEX}} step $&fd_count value $&fd_value margin $&fd_margin"
let fd_count = fd_count + 1
* narrow the bracket with the Illinois halving of the end kept twice
if fd_phase eq 2
if fd_margin ge 0
let fd_high = fd_value
let fd_high_margin = fd_margin
if fd_side eq 1
let fd_low_margin = fd_low_margin / 2
end
let fd_side = 1
else
let fd_low = fd_value
let fd_low_margin = fd_margin
if fd_side eq -1
let fd_high_margin = fd_high_margin / 2
end
let fd_side = -1
end
if fd_high - fd_low lt {{RESOLUTION}}
let fd_found = 1
break
end
end
* widen downward while the low end passes, stopping at the floor or the range
if fd_phase eq 1
if fd_margin ge 0
let fd_high = fd_low
let fd_high_margin = fd_margin
if fd_widenings eq 0
let fd_outside = -1
end
if fd_high le fd_floor
let fd_found = 1
break
end
if fd_widenings ge {{WIDENINGS}}
let fd_exhausted = 1
break
end
let fd_widenings = fd_widenings + 1
let fd_width = 3 * fd_width
let fd_low = fd_low - fd_width
if fd_widenings ge {{WIDENINGS}}
let fd_low = fd_seed - fd_range
end
if fd_low lt fd_floor
let fd_low = fd_floor
end
else
let fd_low_margin = fd_margin
let fd_phase = 2
* stop a probe whose first bracket holds the boundary
if fd_probe eq 1 & fd_widenings eq 0
break
end
end
end
* widen upward while the high end fails, stopping at the range
if fd_phase eq 0
if fd_margin ge 0
let fd_high_margin = fd_margin
let fd_phase = 1 + fd_low_known
else
let fd_low = fd_high
let fd_low_margin = fd_margin
let fd_low_known = 1
if fd_widenings eq 0
let fd_outside = 1
end
if fd_widenings ge {{WIDENINGS}}
let fd_exhausted = 1
break
end
let fd_widenings = fd_widenings + 1
let fd_width = 3 * fd_width
let fd_high = fd_high + fd_width
if fd_widenings ge {{WIDENINGS}}
let fd_high = fd_seed + fd_range
end
end
end
end
let fd_last = fd_high
let fd_result_{{INDEX}} = fd_high
echo "fd {{INDEX}} reference = $&fd_reference"
echo "fd {{INDEX}} start_level = $&fd_start"
echo "fd {{INDEX}} seed = $&fd_seed"
echo "fd {{INDEX}} range = $&fd_range"
echo "fd {{INDEX}} converged = $&fd_found"
echo "fd {{INDEX}} exhausted = $&fd_exhausted"
echo "fd {{INDEX}} widenings = $&fd_widenings"
echo "fd {{INDEX}} transients = $&fd_count"
echo "fd {{INDEX}} passing = $&fd_high"
echo "fd {{INDEX}} failing = $&fd_low"
echo "fd {{INDEX}} value = $&fd_value"
echo "fd {{INDEX}} margin = $&fd_margin"
echo "fd {{INDEX}} outside = $&fd_outside"
