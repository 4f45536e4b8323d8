design spice parser case: one rc output, an edge in windows 1 and 3 and none in window 2
v_in1 in1 0 pwl(0 0 3.95n 0 4.05n 1.8 11.95n 1.8 12.05n 0)
v_in2 in2 0 pwl(0 0 7.95n 0 8.05n 1.8)
r1 in1 out 1k
c1 out 0 0.02p
r2 in2 spare 1k
c2 spare 0 0.02p

.control
set num_threads=1
tran 2.5p 16n 0 2.5p
* window 0, before the first event
meas tran out_level_0 find v(out) at=3.95n
echo "fd 0 out_level = $&out_level_0"
* window 1, in1 rise at 4 ns
meas tran out_rise_1 trig at=4n targ v(out) val=0.9 rise=1 from=4n to=8n
meas tran out_fall_1 trig at=4n targ v(out) val=0.9 fall=1 from=4n to=8n
meas tran out_level_1 find v(out) at=7.95n
echo "fd 1 out_rise = $&out_rise_1"
echo "fd 1 out_fall = $&out_fall_1"
echo "fd 1 out_level = $&out_level_1"
* window 2, in2 rise at 8 ns
meas tran out_rise_2 trig at=8n targ v(out) val=0.9 rise=1 from=8n to=12n
meas tran out_fall_2 trig at=8n targ v(out) val=0.9 fall=1 from=8n to=12n
meas tran out_level_2 find v(out) at=11.95n
echo "fd 2 out_rise = $&out_rise_2"
echo "fd 2 out_fall = $&out_fall_2"
echo "fd 2 out_level = $&out_level_2"
* window 3, in1 fall at 12 ns
meas tran out_rise_3 trig at=12n targ v(out) val=0.9 rise=1 from=12n to=16n
meas tran out_fall_3 trig at=12n targ v(out) val=0.9 fall=1 from=12n to=16n
meas tran out_level_3 find v(out) at=15.95n
echo "fd 3 out_rise = $&out_rise_3"
echo "fd 3 out_fall = $&out_fall_3"
echo "fd 3 out_level = $&out_level_3"
echo "fd end 4"
.endc
.end
