* blocker.sp    desensitisation of the LNA by a 1.71 GHz blocker
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f
.param wanted_dbm=-50
.param wanted_emf={sqrt(0.4*pow(10, wanted_dbm/10))}
.csparam wanted_level_dbm={wanted_dbm}

* ------------------------------------------------------------ board
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u

* RF source
* the wanted carrier and the blocker in series behind 50 ohm
vwant src1   0      dc 0 sin(0 {wanted_emf} 1.575e9)
vblk  src    src1   dc 0 sin(0 0 1.71e9)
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
print wanted_level_dbm

* Both tones fit whole cycles in 22.2 ns (45 MHz), so the window of 100 to
* 166.7 ns, after the bias has settled under the blocker, holds three.
* benches/post.py reads each level from the echo beside its run.
let count = 0
foreach level -40 -30 -24 -20 -17 -14 -11 -8 -4 0
  let emf = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vblk[sin] = [ 0 $&emf 1.71e9 ]
  tran 5p 166.7n 100n 5p
  linearize v(rf_out)
  set run = "$&count"
  write blocker{$run}.raw v(rf_out)
  echo blocker_dbm_{$run} = $level
  let count = count + 1
end
.endc
.end
