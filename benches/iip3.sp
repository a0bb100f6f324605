* iip3.sp    two-tone third-order intercept of the LNA
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f
.param pin_dbm=-40
.csparam pin_low_dbm={pin_dbm}
.csparam pin_high_dbm={pin_dbm+5}

* ------------------------------------------------------------ board
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u

* RF source
* two tones 10 MHz apart in series behind 50 ohm, their EMF set below
vtone1 src1  0      dc 0 sin(0 0 1.570e9)
vtone2 src   src1   dc 0 sin(0 0 1.580e9)
rsrc  src    a      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad cpad={cpad}

* test pins idle, each through its source resistance
rtrf  test_rf 0     50
xpdt  test_rf 0     chip_pad cpad={cpad}
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50

* mode pins: enable high, gain_low low, each through its source resistance
venb  enp    0      dc {vdd}
renb  enp    enable 50
rgl   gain_low 0    50

* ------------------------------------------------------------ macro
xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0
+     nyagnss_lna
xmix  rf_out 0      mixer_load

.control
set filetype=ascii
save v(rf_out)

* available power of each tone, at pin_dbm and 5 dB above; benches/post.py
* reads both levels from this print. From -35 dBm up the products rise
* faster than 3:1.
print pin_low_dbm pin_high_dbm

* The tones start in phase, so their sum has a null at 50 ns and every
* 100 ns after. The window (50 to 150 ns) starts on a null, where a slow
* drift of the bias leaks least into the product bins. The 5 ps step is
* never cut at these levels; 10 ps raises the numerical floor to the
* level of the products.

* lower level
let emf = sqrt(8 * 50 * 1e-3 * 10^(pin_low_dbm / 10))
alter @vtone1[sin] = [ 0 $&emf 1.570e9 ]
alter @vtone2[sin] = [ 0 $&emf 1.580e9 ]
tran 5p 150n 50n 5p
linearize v(rf_out)
write iip3_low.raw v(rf_out)

* higher level
setplot const
let emf = sqrt(8 * 50 * 1e-3 * 10^(pin_high_dbm / 10))
alter @vtone1[sin] = [ 0 $&emf 1.570e9 ]
alter @vtone2[sin] = [ 0 $&emf 1.580e9 ]
tran 5p 150n 50n 5p
linearize v(rf_out)
write iip3_high.raw v(rf_out)
.endc
.end
