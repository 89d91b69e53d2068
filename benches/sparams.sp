sparams: caystack core small-signal S-parameters, 0.1 to 3 GHz, HP then LP, for K and delta

.include leaf_cells.spice
.include core_harness.spice
.include ../circuits/pa_bypass.spice
.param hp_mode=1 lp_mode=0 vthn=0.5

* 50 ohm ports
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
sp lin 59 0.1g 3g
wrs2p hp.s2p

alterparam hp_mode=0
alterparam lp_mode=1
reset
sp lin 59 0.1g 3g
wrs2p lp.s2p
.endc

.end
