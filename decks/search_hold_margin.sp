* margin of the hold rule
meas tran fd_extreme {{EXTREME}} v({{OUT}}) from={{T_FROM}} to=$&fd_end
let fd_margin = {{RAIL_SHARE}} - abs(fd_extreme - {{BEFORE}}) / {{VOLTAGE}}
