rc low-pass at 110 GHz for the demodulator, omega r c = 1

* sources
vin in 0 sin(0 0.1 110e9)

* network
r1 in out 50
c1 out 0 28.937f

* control
.control
tran 0.2p 100p 0 0.3p
wrdata rc_tone.txt v(in) v(out)
.endc
.end
