ideal non-reciprocal three-port for the wrdata column layout

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50

* network, every element between port nodes
r1 p1 0 80
c12 p1 p2 20f
l13 p1 p3 100p
r23 p2 p3 150
r3 p3 0 75
g21 0 p2 p1 0 5m

.control
sp lin 5 100e9 120e9
wrdata sp_state0.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
