* ----------------------------------------------------------------------------
* sequencer_tone_on.spice    sequencer outputs held in the tone-on phase
* ----------------------------------------------------------------------------

* Stands in for the co-simulated sequencer in the threshold bench, which
* needs the tone-on state from an operating point. Tie cells hold each level
* and the output buffers are those of rtl/lna_sequencer.spice, so the analog
* side sees the same drivers.

.subckt lna_sequencer clk test_en test_start cmp tone_on shunt_on bias_on pass done vdd vss

* inputs loaded as in the sequencer
xbuf_clk    clk_cell    clk         vdd vss  sg13g2_buf_1
xbuf_en     en_cell     test_en     vdd vss  sg13g2_buf_1
xbuf_start  start_cell  test_start  vdd vss  sg13g2_buf_1
xbuf_cmp    cmp_cell    cmp         vdd vss  sg13g2_buf_1

* held levels
xhigh       level_high  vdd vss     sg13g2_tiehi
xlow        level_low   vdd vss     sg13g2_tielo

* output cells
xbuf_tone   tone_on   level_high  vdd vss  sg13g2_buf_2
xbuf_shunt  shunt_on  level_low   vdd vss  sg13g2_buf_2
xbuf_bias   bias_on   level_high  vdd vss  sg13g2_buf_2
xbuf_pass   pass      level_low   vdd vss  sg13g2_buf_2
xbuf_done   done      level_low   vdd vss  sg13g2_buf_2
.ends lna_sequencer
