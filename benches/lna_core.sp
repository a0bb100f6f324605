* lna_core.sp    gain of the LNA core in its own surroundings
* ----------------------------------------------------------------------------

.include ../benches/common_bench.spice
.include ../ip/inductor_q10.spice
.include ../ip/bias_replica.spice

.param vdd=1.2

* ------------------------------------------------------------ supply and bias
vsup  vdd    0      dc {vdd}
ibias vdd    ibias  dc 50u
vid   vdd    vload  dc 0

* ------------------------------------------------------------ input
* the 2 V drive behind 50 ohm makes 1 V available
vrf   emf    0      dc 0 ac 2
rsrc  emf    a      50
xlg   a      rf_in  board_lg
xbias ibias  g1     vdd vdd 0     bias_replica

* ------------------------------------------------------------ core and loads
xcore rf_in  g1     src out vdd 0 vload 0  lna_core
xls   src    0      inductor_q10  l=1.2n
xld   vload  out    inductor_q10  l=7n
xmix  out    0      mixer_load

.control
op
let id_ma = i(vid)*1000
print id_ma

ac lin 3 1.565e9 1.585e9
meas ac gain_db find vdb(out) at=1.575e9
.endc
.end
