* ----------------------------------------------------------------------------
* nyagnss_lna.spice    top level of the L1 LNA macro
* ----------------------------------------------------------------------------

.subckt nyagnss_lna rf_in rf_out test_rf ibias clk test_en test_start enable gain_low
+ pass done vdd vss

* drawn macro
xmacro rf_in rf_out src vdd_lna test_rf ibias enable gain_low test_en
+      tone_on shunt_on bias_on cmp vdd vss                       lna_macro

* inductors on the board
* Ls 1.2 nH restores the input's real part, which the chip pad and the ESD
* pair at rf_in pull below 50 ohm
xls    src vss                                                    inductor_q10  l=1.2n
xld    vdd_lna rf_out                                             inductor_q10  l=7n

* test sequencer beside the macro
xseq   clk test_en test_start cmp tone_on shunt_on bias_on pass done vdd vss
+      lna_sequencer
.ends nyagnss_lna
