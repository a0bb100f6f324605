* turn_on.sp    gain of the macro against time after enable rises
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f
.param tone_emf=2m

* ------------------------------------------------------------ board
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
xref  ibias  vpin   reference_mirror

* RF source
* a small tone, 1 mV available, on from the start; the run is repeated
* without it, and benches/post.py takes the difference
vrf   src    0      dc 0 sin(0 {tone_emf} 1.575e9 0)
rsrc  src    a      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad cpad={cpad}

* test pins idle, each through its source resistance
rtrf  test_rf 0     50
xpdt  test_rf 0     chip_pad cpad={cpad}
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50

* mode pins: enable rises at 20 ns with a 1 ns edge, from standby
venb  enp    0      dc 0 pwl(0 0 20n 0 21n {vdd})
renb  enp    enable 50
rgl   gain_low 0    50

* ------------------------------------------------------------ macro
xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0
+     nyagnss_lna
xmix  rf_out 0      mixer_load

.control
* XSPICE bridges would cut trtol to 1; the usual 7, as in every other transient
set xtrtol=7
set filetype=ascii
save v(rf_out) v(enable)
tran 40p 0.8u 0 40p
write tone.raw v(rf_out) v(enable)

* the quiet run holds no tone, so it takes longer steps; benches/post.py
* interpolates it
alterparam tone_emf=0
reset
tran 40p 0.8u 0 200p
write quiet.raw v(rf_out)
.endc
.end
