runner case: divider of two equal resistors
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 1k

.control
op
let v = v(out)
echo "fd 0 v = $&v"
wrdata runner_first.txt v(out)
echo "fd end 1"
.endc
.end
