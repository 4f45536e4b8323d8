runner case: divider with a line that is not SPICE
v1 in 0 dc 1.8
r1 in out 1k
this line is not spice
r2 out 0 1k

.control
op
let v = v(out)
echo "fd 0 v = $&v"
echo "fd end 1"
.endc
.end
