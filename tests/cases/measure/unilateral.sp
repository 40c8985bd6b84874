unilateral two-port with S11 1/3, S21 -16/3, S12 0 and S22 0.6 in 50 ohm
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 100
gforward out 0 in 0 0.1
rout out 0 200

* wrs2p needs the reference resistance as a parameter
.csparam Rbase=50

.control
set num_threads=1
sp lin 3 2.40G 2.48G
wrs2p unilateral.s2p
.endc
.end
