* ----------------------------------------------------------------------------
* nyagnss_lna_model.spice    macro view on the Verilog-A model
* ----------------------------------------------------------------------------

* The deck must load build/model/nyagnss_lna.osdi (pre_osdi) and include
* the sequencer cell with its standard cells. The defaults are round
* numbers only; benches pass the fitted values on the instance line, and
* tau_on where the turn-on matters.

.subckt nyagnss_lna_model rf_in rf_out test_rf ibias clk test_en test_start enable gain_low
+ pass done vdd vss
+ c_esd=0 c_dc=2p r_in=50 l_in=1n c_in=1p r_in_low=50 l_in_low=1n c_in_low=1p
+ gm=50m gm_low=16m v_sat=0.1 r_load=300 l_load=7n c_load=0.5p
+ g_det=0 c_det=0 r_rail=10 c_rail=60p en=0.5n en_low=0.8n
+ r_term=50 c_pin=0.3p c_inj=0.6p k_det=10 k_ref=0.8 det_offset=0 tau_det=20n
+ i_leak=10n tau_on=100n

* analog part
nlna  rf_in rf_out test_rf tone_on shunt_on bias_on cmp det enable gain_low test_en vdd vss  lna_va
.model lna_va nyagnss_lna_va
+ c_esd={c_esd} c_dc={c_dc} r_in={r_in} l_in={l_in} c_in={c_in}
+ r_in_low={r_in_low} l_in_low={l_in_low} c_in_low={c_in_low}
+ gm={gm} gm_low={gm_low} v_sat={v_sat}
+ r_load={r_load} l_load={l_load} c_load={c_load}
+ g_det={g_det} c_det={c_det} r_rail={r_rail} c_rail={c_rail} en={en} en_low={en_low}
+ r_term={r_term} c_pin={c_pin} c_inj={c_inj}
+ k_det={k_det} k_ref={k_ref} det_offset={det_offset} tau_det={tau_det}
+ i_leak={i_leak} tau_on={tau_on}

* reference current pin
* the model draws no bias, so the 50 uA sink is a resistor to vss
rbias ibias vss 10k

* sequencer
xseq  clk test_en test_start cmp tone_on shunt_on bias_on pass done vdd vss  lna_sequencer
.ends nyagnss_lna_model
