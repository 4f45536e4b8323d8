runner case: divider with three quarters of the supply at its output
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 3k

.control
op
let v = v(out)
echo "fd 0 v = $&v"
wrdata runner_second.txt v(out)
echo "fd end 1"
.endc
.end
