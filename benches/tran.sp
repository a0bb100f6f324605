* tran.sp    whole macro from power-up, normal mode, rippled supply
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f

* ------------------------------------------------------------ board
* supply ramp with digital ripple: 20 MHz switching edges and a seeded
* random part, both at the board pin ahead of the package
vsup  vpin   n1     dc 0 pwl(0 0 100n {vdd})
vclkr n1     n2     dc 0 pulse(0 20m 12n 1n 1n 3n 50n)
vrnd  n2     0      dc 0 trrandom(2 5n 0 5m 0)
xpkg  vpin   vdd    package
* the reference ramps with the supply, as a source fed from it would;
* a fixed 50 uA into an unpowered die drives ibias to several volts
ibias vpin   ibias  dc 0 pwl(0 0 100n 50u)

* RF source
* 10 mV EMF, 5 mV available, switched on once the bias feed has settled
vrf   src    0      dc 0 sin(0 10m 1.575e9 1.0u)
rsrc  src    a      50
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

.tran 20p 1.5u 0 20p
.control
* XSPICE bridges would cut trtol to 1; the usual 7, as in every other transient
set xtrtol=7
set filetype=ascii
save v(rf_out) v(done) v(pass)
run
write window.raw v(rf_out)
.endc
.end
