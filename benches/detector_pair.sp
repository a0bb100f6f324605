* detector_pair.sp    detector offset at equal tones, and its slope
* ----------------------------------------------------------------------------

.include ../ip/comparator.spice

.param vdd    = 1.2
.param freq   = 1.575e9
.param amp    = 27.6m
.param t_step = 400n
.param lead   = 160.4

* ------------------------------------------------------------ supply and enable
vsup  vdd     0       dc {vdd}
vbias en_src  0       dc 0 pwl(0 0 1n 0 2n {vdd})
rbias en_src  bias_on 200

* ------------------------------------------------------------ tones
* The amplifier output sits near vdd and the attenuator output at ground.
* Both come from 50 ohm, so equal source tones reach the pins equally
* only if the two inputs match. The output tone steps up by 1 dB at
* t_step, after the offset has been taken. In the macro the output leads
* the reference by 160.4 degrees at 1.575 GHz at tt, and by 156.2 to 161.9
* degrees over the four locked corners (AC of the extracted macro with its
* pads in the tone-on state). The two detectors couple through their supply and
* substrate, so the offset is taken at the tt angle. The SIN phase term
* advances its source, so the reference gets the angle with a minus sign.
* Both pins lag their sources alike, which keeps the angle at the pins.
vup   up      0       dc 0 pwl(0 0 {t_step} 0 {t_step+1n} 1)
bout  out_src 0       v = {vdd-0.06} + {amp}*(1 + 0.122018*v(up))*sin(2*pi*{freq}*time)
rout  out_src out_in  50
vref  ref_src 0       dc 0 sin(0 {amp} {freq} 0 0 {-lead})
rref  ref_src ref_in  50

* ------------------------------------------------------------ block and its comparator
xdut  out_in ref_in det_p det_n bias_on vdd 0  detector_pair
xcmp  det_p det_n cmp bias_on vdd 0            comparator
ccmp  cmp     0       5f

* The enable transient rings for some 350 ns at ss_hot, so the offset is
* taken over the 100 tone periods before t_step. The step is taken over
* the last 100 periods and reads about 8% under its settled value,
* because the loads settle against the comparator's input pair in 45 ns.
.control
set num_threads=1
tran 40p 540n
let diff = v(det_p) - v(det_n)
meas tran diff_eq avg diff from=336.5n to=400n
meas tran diff_up avg diff from=476.5n to=540n
meas tran pin_pp pp v(out_in) from=336.5n to=400n
let offset_mv = diff_eq*1000
let step_mv = (diff_up - diff_eq)*1000
let pin_mv = pin_pp*500
print offset_mv step_mv pin_mv
.endc
.end
