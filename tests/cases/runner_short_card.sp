runner case: divider whose first resistor card has no value
v1 in 0 dc 1.8
r1 in out
r2 out 0 1k

.control
op
let v = v(out)
echo "fd 0 v = $&v"
echo "fd end 1"
.endc
.end
