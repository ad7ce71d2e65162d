rc low-pass step response for the transient reader

* sources
vin in 0 pulse(0 1 1n 1p 1p 5n 20n)

* network
r1 in out 1k
c1 out 0 1p

* control
.control
tran 10p 12n
wrdata rc_step.txt v(in) v(out)
.endc
.end
