measure parser case: rc ramp whose fourth point misses its threshold
v1 in 0 pulse(0 1.8 0.1n 0.05n 0.05n 5n 10n)
r1 in out 1k
c1 out 0 0.01p

.control
set num_threads=1
* point 0
tran 1p 3n
meas tran cell_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran rise_transition trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo "fd 0 cell_rise = $&cell_rise"
echo "fd 0 rise_transition = $&rise_transition"
destroy all
* point 1
alter c1 = 0.1p
tran 1p 3n
meas tran cell_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran rise_transition trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo "fd 1 cell_rise = $&cell_rise"
echo "fd 1 rise_transition = $&rise_transition"
destroy all
* point 2
alter c1 = 1p
tran 1p 3n
meas tran cell_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran rise_transition trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo "fd 2 cell_rise = $&cell_rise"
echo "fd 2 rise_transition = $&rise_transition"
destroy all
* point 3, whose output cannot reach half swing within the stop time
alter c1 = 100p
tran 1p 3n
meas tran cell_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran rise_transition trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo "fd 3 cell_rise = $&cell_rise"
echo "fd 3 rise_transition = $&rise_transition"
destroy all
echo "fd end 4"
.endc
.end
