* ----------------------------------------------------------------------------
* lna_sequencer.spice    sequencer co-simulation cell for ngspice
* ----------------------------------------------------------------------------

* The deck must define .param vdd (supply in volts) and include the
* SG13G2 standard-cell netlist.

.subckt lna_sequencer clk test_en test_start cmp tone_on shunt_on bias_on pass done vdd vss

* ---------------------------------------------------------------- input cells
xbuf_clk    clk_cell    clk         vdd vss  sg13g2_buf_1
xbuf_en     en_cell     test_en     vdd vss  sg13g2_buf_1
xbuf_start  start_cell  test_start  vdd vss  sg13g2_buf_1
xbuf_cmp    cmp_cell    cmp         vdd vss  sg13g2_buf_1

* estimated wire loads, flop input plus local routing
cw_clk    clk_cell    vss  5f
cw_en     en_cell     vss  5f
cw_start  start_cell  vss  5f
cw_cmp    cmp_cell    vss  5f

* ---------------------------------------------------------------- digital core
* The node lists run from the MSB down: in[3:0], out[4:0].
* Bridges are referenced to vss, not to node 0.
ain    [%vd(clk_cell vss) %vd(en_cell vss) %vd(start_cell vss) %vd(cmp_cell vss)]
+      [clk_d en_d start_d cmp_d]  seq_adc
acore  [clk_d en_d start_d cmp_d]  [tone_d shunt_d bias_d pass_d done_d]  seq_core
aout   [tone_d shunt_d bias_d pass_d done_d]
+      [%vd(tone_a vss) %vd(shunt_a vss) %vd(bias_a vss) %vd(pass_a vss) %vd(done_a vss)]
+      seq_dac

* Threshold at mid-supply, fed by full-swing cell outputs.
.model seq_adc  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* delay stands for clock-to-output of the synthesised flops
.model seq_core d_cosim  simulation="$ROOT/build/rtl/lna_sequencer_cosim.so" delay=200p

.model seq_dac  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=100p t_fall=100p

* ---------------------------------------------------------------- output cells
xbuf_tone   tone_on   tone_a   vdd vss  sg13g2_buf_2
xbuf_shunt  shunt_on  shunt_a  vdd vss  sg13g2_buf_2
xbuf_bias   bias_on   bias_a   vdd vss  sg13g2_buf_2
xbuf_pass   pass      pass_a   vdd vss  sg13g2_buf_2
xbuf_done   done      done_a   vdd vss  sg13g2_buf_2
.ends lna_sequencer
