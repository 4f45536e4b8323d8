* pulse width: the closed latch opens for the value
{{WAVES}}
* test no width below the floor, so that the triangle keeps rising times
let fd_width_tested = fd_value
if fd_width_tested lt fd_floor
let fd_width_tested = fd_floor
end
if fd_width_tested gt {{RAMP}}
{{TRAPEZOID}}
else
{{TRIANGLE}}
end
alter @v{{DATA}}[pwl] = fd_data_wave
alter @v{{ENABLE}}[pwl] = fd_enable_wave
let fd_deadline = {{CROSSING}} + {{DEGRADE}} * fd_reference
let fd_end = fd_deadline + {{TAIL}}
if fd_end lt ({{OPEN}} + fd_width_tested) + {{RAMP}} + {{TAIL}}
let fd_end = ({{OPEN}} + fd_width_tested) + {{RAMP}} + {{TAIL}}
end
