* ----------------------------------------------------------------------------
* lna_macro.spice    drawn hard macro of the L1 LNA
* ----------------------------------------------------------------------------

* Ld and Ls are off the macro, between vdd_lna and rf_out and between src
* and the board's ground; the sequencer is placed beside it.
.include lna_core.spice
.include bias_replica.spice
.include mode_control.spice
.include rail_filter.spice
.include tone_injector.spice
.include ref_attenuator.spice
.include detector_pair.spice
.include comparator.spice
.include rf_esd.spice

.subckt lna_macro rf_in rf_out src vdd_lna test_rf ibias enable gain_low test_en
+ tone_on shunt_on bias_on cmp vdd vss

* signal path
xcore rf_in g1 src rf_out vcasc vsteer vdd_lna vss                lna_core

* bias, modes and supply
xbias ibias_core g1 vcasc fast_b vss                              bias_replica
xmode enable gain_low test_en ibias ibias_core vcasc vsteer fast fast_b vdd vdd_lna vss
+     mode_control
xfilt vdd vdd_lna vss                                             rail_filter

* pad protection
xesd_in   rf_in vdd vss                                           rf_esd
xesd_test test_rf vdd vss                                         rf_esd

* built-in test
xinj  test_rf g1 tone_on shunt_on fast vss                        tone_injector
xatt  test_rf ref vss                                             ref_attenuator
xdet  rf_out ref det_p det_n bias_on vdd vss                      detector_pair
xcmp  det_p det_n cmp bias_on vdd vss                             comparator
.ends lna_macro
