* ref_attenuator.sp    fraction of the test tone reaching the reference detector
* ----------------------------------------------------------------------------

.include ../ip/detector_pair.spice
.include ../ip/comparator.spice

.param vdd=1.2

* ------------------------------------------------------------ supply and enable
vsup  vdd     0       dc {vdd}
vbias en_src  0       dc {vdd}
rbias en_src  bias_on 200

* ------------------------------------------------------------ test tone
vrf   pin_src 0       dc 0 ac 1
rpin  pin_src test_rf 50

* ------------------------------------------------------------ block
xdut  test_rf ref 0                            ref_attenuator

* ------------------------------------------------------------ next stage in test mode
* the amplifier output rests 60 mV under the supply, from 50 ohm
vout  out_src 0       dc {vdd-0.06}
rout  out_src out_in  50
xdet  out_in ref det_p det_n bias_on vdd 0     detector_pair
xcmp  det_p det_n cmp bias_on vdd 0            comparator
ccmp  cmp     0       5f

.control
set num_threads=1
op
ac lin 1 1.575e9 1.575e9
let ratio = v(ref)/v(test_rf)
let k_ref = mag(ratio)
let ref_phase_deg = ph(ratio)*180/pi
print k_ref ref_phase_deg
.endc
.end
