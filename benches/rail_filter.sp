* rail_filter.sp    supply rejection and drop of the LNA rail filter
* ----------------------------------------------------------------------------

.include ../benches/common_bench.spice

.param vdd=1.2

* ------------------------------------------------------------ supply
* unit ripple at the board pin, through the package to the die's vdd
vsup  pin      0        dc {vdd} ac 1
xpkg  pin      vdd      package

* ------------------------------------------------------------ filter and load
* 220 ohm draws the core's 5.4 mA from the filtered rail
xdut  vdd      vdd_lna  0        rail_filter
rcore vdd_lna  0        220

.control
set num_threads=1
op
let drop_mv = (v(vdd) - v(vdd_lna))*1000
print drop_mv

ac dec 100 1e6 1e10
let atten = db(v(vdd)/v(vdd_lna))
meas ac atten_db find atten at=1.575e9
meas ac atten_20mhz_db find atten at=20e6
.endc
.end
