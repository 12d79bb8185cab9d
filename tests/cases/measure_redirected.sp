RC step whose clamp reads a file, since the control language takes < as redirection
v1 a 0 pulse(0 1 0.1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 3n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
let late = delay < limit
echo "point id=0 delay=$&delay"
.endc
.end
