* current.sp    supply current in normal mode
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f

* ------------------------------------------------------------ board
* the 50 uA reference is drawn from the same pin, so it is counted
vsup  vpin   0      dc 0 pwl(0 0 100n {vdd})
xpkg  vpin   vdd    package
* the reference ramps with the supply, as a source fed from it would;
* a fixed 50 uA into an unpowered die drives ibias to several volts
ibias vpin   ibias  dc 0 pwl(0 0 100n 50u)

* RF input terminated
rsrc  a      0      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad cpad={cpad}

* clock running, test pins low, all through 50 ohm with 1 ns edges
vclk  clkp   0      pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk  clkp   clk    50
rtrf  test_rf 0     50
xpdt  test_rf 0     chip_pad cpad={cpad}
ren   test_en 0     50
rst   test_start 0  50

* mode pins: enable rises with the supply, gain_low low, each through its
* source resistance
venb  enp    0      dc 0 pwl(0 0 100n {vdd})
renb  enp    enable 50
rgl   gain_low 0    50

* ------------------------------------------------------------ macro
xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0
+     nyagnss_lna
xmix  rf_out 0      mixer_load

* the bias feed settles in about 1 us, then 400 ns are averaged over
* whole clock periods
.tran 0.5n 1.6u
.control
run
meas tran idd_avg avg i(vsup) from=1.2u to=1.6u
let idd_ma = -idd_avg*1000
print idd_ma
.endc
.end
