* margin of the delay rule
meas tran fd_at_deadline find v({{OUT}}) at=$&fd_deadline
meas tran fd_at_end find v({{OUT}}) at=$&fd_end
let fd_margin = {{SIGN}} * (fd_at_deadline - {{HALF}}) / {{VOLTAGE}}
let fd_end_margin = {{RAIL_SHARE}} - abs(fd_at_end - {{AFTER}}) / {{VOLTAGE}}
if fd_end_margin lt 0 & fd_margin ge 0
let fd_margin = fd_end_margin
end
