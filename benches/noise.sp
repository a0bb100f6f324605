* noise.sp    noise figure of the LNA at 1.575 GHz
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f
.param lg_tol=1
.param gain_low=0

* ------------------------------------------------------------ board
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u

* RF source
* its resistor is noiseless, so onoise holds the circuit alone and the
* noise figure is taken against 4kTR at 290 K in benches/post.py
vrf   src    0      dc 0 ac 1
rsrc  src    a      50 noisy=0
xlg   a      rf_in  board_lg tol={lg_tol}
xpdin rf_in  0      chip_pad cpad={cpad}

* test pins idle, each through its source resistance
rtrf  test_rf 0     50
xpdt  test_rf 0     chip_pad cpad={cpad}
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50

* mode pins: enable high, gain_low at the level of the parameter (the
* locked rows take it low), each through its source resistance
venb  enp    0      dc {vdd}
renb  enp    enable 50
vgl   glp    0      dc {gain_low*vdd}
rgl   glp    gain_low 50

* ------------------------------------------------------------ macro
xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0
+     nyagnss_lna
xmix  rf_out 0      mixer_load

.control
set filetype=ascii

* transfer from the source EMF
* over the band for the datasheet; 1.575 GHz is the middle point
ac lin 21 1.45e9 1.70e9
write transfer.raw v(rf_out)

* output noise of everything but the source
noise v(rf_out) vrf lin 21 1.45e9 1.70e9
setplot noise1
write onoise.raw onoise_spectrum
.endc
.end
