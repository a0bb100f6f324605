* bias_replica.sp    core current set by the replica mirror
* ----------------------------------------------------------------------------

.param vdd=1.2

* ------------------------------------------------------------ board
* the 50 uA reference is taken from the supply, as on the macro
vsup  vdd    0      dc {vdd}
ibias vdd    ibias  dc 50u

* ------------------------------------------------------------ replica and core
xbias ibias  g1     vdd    0      bias_replica

* the core pair as kit devices, source through the degeneration loss
xm1   mid    g1     src    0      sg13_lv_nmos  w=480u l=0.13u ng=120
+     as=92.4p ad=91.2p ps=534.2u pd=525.6u
xm2   drn    vdd    mid    0      sg13_lv_nmos  w=480u l=0.13u ng=120
+     as=91.2p ad=91.2p ps=525.6u pd=525.6u
rls   src    0      0.594
vdrn  vdd    drn    dc 0

.control
op
let core_ma = i(vdrn)*1000
let ratio = i(vdrn)/50u
print core_ma ratio
.endc
.end
