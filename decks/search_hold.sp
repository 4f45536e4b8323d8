* hold: the data edge trails the closing edge by the value
let fd_enable_half = {{ANCHOR}} + (fd_value lt 0) * (-fd_value)
let fd_data_half = {{ANCHOR}} + (fd_value gt 0) * fd_value
{{WAVES}}
alter @v{{DATA}}[pwl] = fd_data_wave
alter @v{{ENABLE}}[pwl] = fd_enable_wave
let fd_end = (fd_data_half - {{DATA_CROSSING}} + {{DATA_RAMP}}) + {{TAIL}}
if fd_end lt (fd_enable_half - {{ENABLE_CROSSING}} + {{ENABLE_RAMP}}) + {{TAIL}}
let fd_end = (fd_enable_half - {{ENABLE_CROSSING}} + {{ENABLE_RAMP}}) + {{TAIL}}
end
