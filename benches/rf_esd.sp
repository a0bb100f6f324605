* rf_esd.sp    small-signal load of the ESD pair on an RF pin
* ----------------------------------------------------------------------------

.param vdd=1.2

* ------------------------------------------------------------ supply
vsup  vdd    0      dc {vdd}

* ------------------------------------------------------------ pin
* rf_in and test_rf sit at 0 V, fed through the board's inductor and the
* tester's 50 ohm
vpad  pad    0      dc 0 ac 1
xdut  pad    vdd    0      rf_esd

.control
set num_threads=1
ac lin 1 1.575e9 1.575e9
let pair_ff = -imag(i(vpad))/(2*pi*1.575e9)*1e15
let pair_kohm = 1/real(-i(vpad))/1000
print pair_ff pair_kohm
.endc
.end
