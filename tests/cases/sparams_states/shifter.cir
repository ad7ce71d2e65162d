ideal four-state phase shifter for the sparams post script

* path select
.param gi=1 gq=0 pol=1

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50
rin p1 0 60

* paths
gpi 0 xi p1 0 {gi*10m}
ri xi 0 100
gpq 0 xq p1 0 {gq*10m}
lq xq yq 142.488p ; 100 ohm at 80 deg, 110 GHz
rq yq 0 17.3648

* differential output
rout_p p2 0 60
rout_n p3 0 60
gpp_i 0 p2 xi 0 {pol*10m}
gpp_q 0 p2 xq 0 {pol*10m}
gpn_i p3 0 xi 0 {pol*10m}
gpn_q p3 0 xq 0 {pol*10m}

* common-mode leak and reverse paths
gcf_p 0 p2 p1 0 2m
gcf_n 0 p3 p1 0 2m
grd_p 0 p1 p2 0 20u
grd_n p1 0 p3 0 20u
grc_p 0 p1 p2 0 3m
grc_n 0 p1 p3 0 3m

* control
.control
* state 0, resistive path
sp lin 200 1e9 200e9
wrdata sp_state0.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
* state 1, inductive path
alterparam gi=0
alterparam gq=1
reset
sp lin 200 1e9 200e9
wrdata sp_state1.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
* state 2, inverted and 1.2 times the gain
alterparam gi=1.2
alterparam gq=0
alterparam pol=-1
reset
sp lin 200 1e9 200e9
wrdata sp_state2.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
* state 3, inverted inductive path
alterparam gi=0
alterparam gq=1
reset
sp lin 200 1e9 200e9
wrdata sp_state3.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
