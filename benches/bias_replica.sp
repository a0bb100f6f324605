* bias_replica.sp    core current set by the replica mirror
* ----------------------------------------------------------------------------

.param vdd=1.2
.param ls=1.2n

* ------------------------------------------------------------ board
* the 50 uA reference is taken from the supply, as on the macro
vsup  vdd    0      dc {vdd}
ibias vdd    ibias  dc 50u

* ------------------------------------------------------------ replica and core
xbias ibias  g1     vdd    vdd    0      bias_replica

* the core pair as kit devices in high gain, M1 as its two halves, source
* through the degeneration loss
xm1a  mid    g1     src    0      sg13_lv_nmos  w=240u l=0.13u ng=60
+     as=46.2p ad=45.6p ps=267.1u pd=262.8u
xm1b  mid    g1     src    0      sg13_lv_nmos  w=240u l=0.13u ng=60
+     as=46.2p ad=45.6p ps=267.1u pd=262.8u
xm2   drn    vdd    mid    0      sg13_lv_nmos  w=160u l=0.13u ng=40
+     as=31.6p ad=30.4p ps=183.8u pd=175.2u
xm2s  vdd    0      mid    0      sg13_lv_nmos  w=400u l=0.13u ng=100
+     as=77.2p ad=76.0p ps=446.6u pd=438.0u
* loss of Ls (1.2 nH in ip/nyagnss_lna.spice) at Q 10, as
* ip/inductor_q10.spice takes it
rls   src    0      {2*3.14159265*1.575e9*ls/10}
vdrn  vdd    drn    dc 0

.control
op
let core_ma = i(vdrn)*1000
let ratio = i(vdrn)/50u
print core_ma ratio
.endc
.end
