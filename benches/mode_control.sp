* mode_control.sp    fast-start pulse after enable rises
* ----------------------------------------------------------------------------

.include ../benches/common_bench.spice
.include ../ip/bias_replica.spice
.include ../ip/tone_injector.spice

.param vdd=1.2

* ------------------------------------------------------------ supply
vsup  vdd    0      dc {vdd}

* the 50 uA reference with its real compliance
xref  ibias  vdd    reference_mirror

* ------------------------------------------------------------ pins
* enable rises at 100 ns with a 2 ns edge behind 50 ohm; the other pins
* are at rest, test_en low and gain_low low
venb  enp    0      pulse(0 {vdd} 100n 2n 2n 10u 20u)
renb  enp    enable 50
rgl   gain_low 0    50
rten  test_en 0     50

* ------------------------------------------------------------ block
xdut  enable gain_low test_en ibias ibias_core vcasc vsteer fast fast_b
+     vdd vdd 0  mode_control

* ------------------------------------------------------------ loads
* the fast-start switches of the macro: both PMOS in the replica on
* fast_b, the hold switch of the injector on fast
xbias ibias_core g1 vcasc fast_b 0  bias_replica
xinj  test_rf g1 0 0 fast 0  tone_injector
rtone test_rf 0     50

* ------------------------------------------------------------ pulse width
* fast crosses half the supply up after the enable edge and down at the
* end of the timer
.control
set num_threads=1
let half = @vsup[dc] / 2
tran 1n 800n 0 2n
meas tran rise_at when v(fast)=$&half rise=1
meas tran fall_at when v(fast)=$&half fall=1
let fast_pulse_ns = (fall_at - rise_at) * 1e9
print fast_pulse_ns
.endc
.end
