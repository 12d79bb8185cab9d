RC step, every measure found
v1 a 0 pulse(0 1 0.1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 3n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran slew trig v(b) val=0.1 rise=1 targ v(b) val=0.9 rise=1
echo "point id=0 delay=$&delay slew=$&slew"
alter c1 2p
tran 1p 6n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran slew trig v(b) val=0.1 rise=1 targ v(b) val=0.9 rise=1
echo "point id=1 delay=$&delay slew=$&slew"
.endc
.end
