sequencer co-simulation demo, two runs with a restart

* ----------------------------------------------------------------------------
* seq_demo.sp    sequencer timing, PASS and restart at tt
* ----------------------------------------------------------------------------

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/rtl/lna_sequencer.spice
.temp 27
.option seed=1 method=gear reltol=1e-4

* ---------------------------------------------------------------- supply
vsupply  vdd  0  {vdd}

* ---------------------------------------------------------------- tester
* 20 MHz clock, 1 ns edges, 50 ohm source
vclk    clk_src    0  pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk    clk_src    clk         50

venable en_src     0  pwl(0 0  100n 0  101n {vdd})
renable en_src     test_en     50

* start edges at 310 ns and 2010 ns, between clock edges
vstart  start_src  0  pulse(0 {vdd} 310n 1n 1n 200n 1.7u)
rstart  start_src  test_start  50

* Run 1: cmp high only around the tone-on sample (edge 15, 1050 ns) and low
* at the shunt sample (edge 26, 1600 ns), a healthy amplifier.
* Run 2: cmp stuck high, an amplifier that cannot be told from its own
* shunted input.
vcmp    cmp_src    0  pwl(0 0  800n 0  801n {vdd}  1300n {vdd}  1301n 0
+                             1900n 0  1901n {vdd})
rcmp    cmp_src    cmp         1k

* ---------------------------------------------------------------- device
xseq  clk test_en test_start cmp tone_on shunt_on bias_on pass done vdd 0  lna_sequencer

* ---------------------------------------------------------------- loads
* estimated switch gate and wire loads
cload_tone   tone_on   0  20f
cload_shunt  shunt_on  0  20f
cload_bias   bias_on   0  20f
xload_pass   pass_pad  pass  vdd 0  sg13g2_buf_1
xload_done   done_pad  done  vdd 0  sg13g2_buf_1

.control
set period = 50n
let half = 0.6

tran 0.1n 4u

* ---------------------------------------------------------------- sentinels
* A failed meas keeps the previous value, so each figure starts at -1.
let done_cycles = -1
let done_cycles_second = -1
let pass_first = -1
let pass_second = -1
let restart_clear_cycles = -1
let pass_clear_cycles = -1
let tone_cycles = -1
let shunt_cycles = -1
let overlap_max = -1

* ---------------------------------------------------------------- run 1
meas tran t_start1 when v(test_start)=0.6 rise=1
meas tran t_edge1 when v(clk)=0.6 rise=1 td=$&t_start1
meas tran t_done1 when v(done)=0.6 rise=1
let done_cycles = floor((t_done1 - t_edge1) / $period) + 1
meas tran v_pass1 find v(pass) at=1.9u
let pass_first = v_pass1 gt half

meas tran t_tone_rise when v(tone_on)=0.6 rise=1
meas tran t_tone_fall when v(tone_on)=0.6 fall=1
meas tran t_shunt_rise when v(shunt_on)=0.6 rise=1
meas tran t_shunt_fall when v(shunt_on)=0.6 fall=1
let tone_cycles = floor((t_tone_fall - t_tone_rise) / $period + 0.5)
let shunt_cycles = floor((t_shunt_fall - t_shunt_rise) / $period + 0.5)

* ---------------------------------------------------------------- run 2
meas tran t_start2 when v(test_start)=0.6 rise=2
meas tran t_edge2 when v(clk)=0.6 rise=1 td=$&t_start2
meas tran t_clear2 when v(done)=0.6 fall=1
meas tran t_pass_clear when v(pass)=0.6 fall=1
meas tran t_done2 when v(done)=0.6 rise=2
let restart_clear_cycles = floor((t_clear2 - t_edge2) / $period) + 1
let pass_clear_cycles = floor((t_pass_clear - t_edge2) / $period) + 1
let done_cycles_second = floor((t_done2 - t_edge2) / $period) + 1
meas tran v_pass2 find v(pass) at=3.9u
let pass_second = v_pass2 gt half

* ---------------------------------------------------------------- switches
let both = (v(tone_on) + v(shunt_on) - abs(v(tone_on) - v(shunt_on))) / 2
meas tran v_overlap max both
let overlap_max = v_overlap

echo
echo "done_cycles = $&done_cycles"
echo "done_cycles_second = $&done_cycles_second"
echo "pass_first = $&pass_first"
echo "pass_second = $&pass_second"
echo "restart_clear_cycles = $&restart_clear_cycles"
echo "pass_clear_cycles = $&pass_clear_cycles"
echo "tone_cycles = $&tone_cycles"
echo "shunt_cycles = $&shunt_cycles"
echo "overlap_max = $&overlap_max"
.endc

.end
