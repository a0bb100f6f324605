* ----------------------------------------------------------------------------
* nyagnss_lna_model.spice    macro view on the Verilog-A model
* ----------------------------------------------------------------------------

* The deck must load build/model/nyagnss_lna.osdi (pre_osdi) and include
* the sequencer cell with its standard cells. The defaults are round
* numbers only; benches pass the fitted values on the instance line.

.subckt nyagnss_lna_model rf_in rf_out test_rf ibias clk test_en test_start pass done vdd vss
+ c_dc=2p r_in=50 l_in=1n c_in=1p gm=50m v_sat=0.1 r_load=300 l_load=7n c_load=0.5p
+ g_det=0 c_det=0 r_rail=10 c_rail=60p en=0.5n
+ r_term=50 c_pin=0.3p c_inj=0.6p k_det=10 k_ref=0.8 det_offset=0 tau_det=20n

* analog part
nlna  rf_in rf_out test_rf tone_on shunt_on bias_on cmp det vdd vss  lna_va
.model lna_va nyagnss_lna_va
+ c_dc={c_dc} r_in={r_in} l_in={l_in} c_in={c_in} gm={gm} v_sat={v_sat}
+ r_load={r_load} l_load={l_load} c_load={c_load}
+ g_det={g_det} c_det={c_det} r_rail={r_rail} c_rail={c_rail} en={en}
+ r_term={r_term} c_pin={c_pin} c_inj={c_inj}
+ k_det={k_det} k_ref={k_ref} det_offset={det_offset} tau_det={tau_det}

* reference current pin
* the model draws no bias, so the 50 uA sink is a resistor to vss
rbias ibias vss 10k

* sequencer
xseq  clk test_en test_start cmp tone_on shunt_on bias_on pass done vdd vss  lna_sequencer
.ends nyagnss_lna_model
