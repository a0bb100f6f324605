* ----------------------------------------------------------------------------
* nyagnss_lna.spice    top level of the L1 LNA macro
* ----------------------------------------------------------------------------

.subckt nyagnss_lna rf_in rf_out test_rf ibias clk test_en test_start enable gain_low
+ pass done vdd vss

* signal path
xcore rf_in g1 src rf_out vcasc vsteer vdd_lna vss  lna_core
xls   src vss          inductor_q10  l=0.7n
xld   vdd_lna rf_out   inductor_q10  l=7n

* bias, modes and supply
xbias ibias_core g1 vcasc fast_b vss              bias_replica
xmode enable gain_low test_en ibias ibias_core vcasc vsteer fast fast_b vdd vdd_lna vss
+     mode_control
xfilt vdd vdd_lna vss        rail_filter

* built-in test
xinj  test_rf g1 tone_on shunt_on fast vss       tone_injector
xatt  test_rf ref vss                            ref_attenuator
xdet  rf_out ref det_p det_n bias_on vdd vss     detector_pair
xcmp  det_p det_n cmp bias_on vdd vss            comparator
xseq  clk test_en test_start cmp tone_on shunt_on bias_on pass done vdd vss
+     lna_sequencer
.ends nyagnss_lna
