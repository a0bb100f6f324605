* sp.sp    gain, input match, supply rejection and stability of the LNA
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f
.param lg_tol=1
.param gain_low=0

* ------------------------------------------------------------ board
vsup  vpin   0      dc {vdd} ac 0
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u

* RF source and its gate inductor
vrf   a      0      dc 0 ac 2 portnum 1 z0 50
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

* output port for the two-port run only
* the block is 1e-18 F (open) except while the S-parameters are taken
cblk  rf_out p2     1e-18
vp2   p2     0      dc 0 ac 0 portnum 2 z0 50

.control
set filetype=ascii

* signal gain and match
* port 1 has 50 ohm inside, so its 2 V drive makes 1 V available
ac lin 41 1.555e9 1.595e9
let s11 = v(a) - 1
write band.raw v(rf_out) s11

* gain from the package supply pin
alter vrf acmag=0
alter vsup acmag=1
ac lin 41 1.555e9 1.595e9
write supply.raw v(rf_out)

* two-port with 50 ohm ports
alter vsup acmag=0
alter cblk c=100n
sp dec 40 1e8 1e10
write twoport.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
