* tone_injector.sp    tone at the LNA gate in three modes
* ----------------------------------------------------------------------------

.include ../benches/common_bench.spice
.include ../ip/inductor_q10.spice
.include ../ip/bias_replica.spice
.include ../ip/lna_core.spice

.param vdd=1.2

* ------------------------------------------------------------ supply and bias
vsup  vdd    0      dc {vdd}
ibias vdd    ibias  dc 50u
vid   vdd    vload  dc 0

* ------------------------------------------------------------ tester
* -20 dBm available from 50 ohm is 31.6 mV peak across a matched load
vtone emf    0      dc 0 ac 63.2m
rtone emf    test_rf 50

* logic levels from the sequencer, test mode first
von   on_src 0      dc {vdd}
ron   on_src tone_on 300
vsh   sh_src 0      dc 0
rsh   sh_src shunt_on 300

* ------------------------------------------------------------ block
* fast-start hold open, as after the turn-on
xdut  test_rf g1 tone_on shunt_on 0 0  tone_injector

* ------------------------------------------------------------ amplifier input
* antenna side at rest behind the board inductor
vrf   rf_emf 0      dc 0
rsrc  rf_emf a      50
xlg   a      rf_in  board_lg
xbias ibias  g1     vdd vdd 0     bias_replica

* ------------------------------------------------------------ core and loads
xcore rf_in  g1     src out vdd 0 vload 0  lna_core
xls   src    0      inductor_q10  l=1.2n
xld   vload  out    inductor_q10  l=7n
xmix  out    0      mixer_load

.control
set num_threads=1

* test mode
ac lin 1 1.575e9 1.575e9
let g1_test_mv = 1000*mag(v(g1))
print g1_test_mv

* normal mode
alter von dc=0
ac lin 1 1.575e9 1.575e9
let g1_normal_mv = 1000*mag(v(g1))
print g1_normal_mv

* tone-off phase, shunt_on at the corner's supply
let high = @vsup[dc]
alter vsh dc=$&high
ac lin 1 1.575e9 1.575e9
let g1_off_mv = 1000*mag(v(g1))
print g1_off_mv

let isolation_db = 20*log10(ac1.g1_test_mv/ac2.g1_normal_mv)
let off_isolation_db = 20*log10(ac1.g1_test_mv/g1_off_mv)
print isolation_db off_isolation_db
.endc
.end
