* lna_macro.sp    gain of the drawn macro with its board inductors
* ----------------------------------------------------------------------------

.include ../benches/common_bench.spice
.include ../ip/inductor_q10.spice

.param vdd=1.2

* ------------------------------------------------------------ supply and pins
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u
venb  enable 0      dc {vdd}
vgl   gain_low 0    dc 0
vten  test_en 0     dc 0
vton  tone_on 0     dc 0
vshn  shunt_on 0    dc 0
vbon  bias_on 0     dc 0
rtrf  test_rf 0     50
xpdt  test_rf 0     chip_pad

* ------------------------------------------------------------ input
* the 2 V drive behind 50 ohm makes 1 V available
vrf   emf    0      dc 0 ac 2
rsrc  emf    a      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad

* ------------------------------------------------------------ macro and loads
xdut  rf_in rf_out src vdd_lna test_rf ibias enable gain_low test_en
+     tone_on shunt_on bias_on cmp vdd 0                    lna_macro
xls   src    0      inductor_q10  l=1.2n
xld   vdd_lna rf_out inductor_q10 l=7n
xmix  rf_out 0      mixer_load

.control
ac lin 3 1.565e9 1.585e9
meas ac gain_db find vdb(rf_out) at=1.575e9
.endc
.end
