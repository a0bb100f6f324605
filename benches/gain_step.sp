* gain_step.sp    gain in both modes, and with test_en forcing high gain
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f
.param low=0 forced=0

* ------------------------------------------------------------ board
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u

* RF source
* 2 V EMF behind 50 ohm, so 1 V is available
vrf   src    0      dc 0 ac 2
rsrc  src    a      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad cpad={cpad}

* test pins idle, each through its source resistance
rtrf  test_rf 0     50
xpdt  test_rf 0     chip_pad cpad={cpad}
rclk  clk    0      50
vten  tenp   0      dc {forced*vdd}
rten  tenp   test_en 50
rst   test_start 0  50

* mode pins, each through its source resistance; low selects low gain,
* forced takes enable low and test_en and gain_low high
venb  enp    0      dc {(1-forced)*vdd}
renb  enp    enable 50
vgl   glp    0      dc {max(low, forced)*vdd}
rgl   glp    gain_low 50

* ------------------------------------------------------------ macro
xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0
+     nyagnss_lna
xmix  rf_out 0      mixer_load

.control
* Each analysis makes a plot of its own, so each gain is kept in a
* variable.
* high gain
ac lin 1 1.575e9 1.575e9
let gain = db(v(rf_out))
set high = "$&gain"

* low gain
alterparam low=1
reset
ac lin 1 1.575e9 1.575e9
let gain = db(v(rf_out))
set low = "$&gain"

* enable low and gain_low high, with test_en high: test_en must force the
* amplifier on and into high gain
alterparam forced=1
reset
ac lin 1 1.575e9 1.575e9
let gain = db(v(rf_out))

let gain_high_db = $high
let gain_low_db = $low
let gain_step_db = $high - $low
let forced_error_db = abs(gain - $high)
print gain_high_db gain_low_db gain_step_db forced_error_db
.endc
.end
