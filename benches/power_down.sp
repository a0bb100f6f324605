* power_down.sp    standby and turn-off current of the macro
* ----------------------------------------------------------------------------

.include common_bench.spice
.include ../ip/nyagnss_lna.spice
.include ../rtl/lna_sequencer.spice

.param vdd=1.2
.param cpad=72f

* ------------------------------------------------------------ board
* supply pin and ibias pin currents are read through vidd and vib
vsup  vpin   0      dc {vdd}
vidd  vpin   pkg    dc 0
xpkg  pkg    vdd    package
xref  mirror vpin   reference_mirror
vib   mirror ibias  dc 0

* RF input terminated
rsrc  a      0      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad cpad={cpad}

* test pins idle, each through its source resistance
rtrf  test_rf 0     50
xpdt  test_rf 0     chip_pad cpad={cpad}
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50

* mode pins: enable falls at 50 ns with a 1 ns edge, gain_low low; the
* operating point sees the DC value, enable low
venb  enp    0      dc 0 pwl(0 {vdd} 50n {vdd} 51n 0)
renb  enp    enable 50
rgl   gain_low 0    50

* ------------------------------------------------------------ macro
xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0
+     nyagnss_lna
xmix  rf_out 0      mixer_load

.control
* standby, enable low
op
let standby_ua = (i(vidd) + i(vib)) * 1e6
print standby_ua

* turn-off from normal mode
* XSPICE bridges would cut trtol to 1; the usual 7, as in every other transient
set xtrtol=7
set filetype=ascii
save i(vidd) i(vib) v(enable)
tran 1n 1.06u 0 2n
write turn_off.raw i(vidd) i(vib) v(enable)
meas tran idd_on  avg i(vidd) from=30n to=50n
meas tran iib_on  avg i(vib)  from=30n to=50n
meas tran idd_off find i(vidd) at=1.051u
meas tran iib_off find i(vib)  at=1.051u
let on_ma = (idd_on + iib_on) * 1e3
let turn_off_ua = (idd_off + iib_off) * 1e6
print on_ma turn_off_ua
.endc
.end
