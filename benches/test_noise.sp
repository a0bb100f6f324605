* test_noise.sp    noise of the test path at the comparator input
* ----------------------------------------------------------------------------

.include ../ip/tone_injector.spice
.include ../ip/ref_attenuator.spice
.include ../ip/detector_pair.spice
.include ../ip/comparator.spice

.param vdd=1.2

* ------------------------------------------------------------ supply and enable
vsup  vdd     0       dc {vdd}
von   onp     0       dc {vdd}
ron   onp     bias_on 1k

* ------------------------------------------------------------ sources
* The amplifier output is its DC level behind the loaded tank's 62 ohm,
* the test pin the tester's 50 ohm against the on-chip termination. The
* tones are off: this is the baseband noise of the detectors and the
* comparator, not the noise that the tones fold down.
vout  out_src 0       dc {vdd-0.06}
rout  out_src out_pin 62
vtone tone_src 0      dc 0 ac 1
rtone tone_src test_rf 50

* ------------------------------------------------------------ test blocks
xinj  test_rf 0 0 0 0 0                       tone_injector
xatt  test_rf ref 0                           ref_attenuator
xdet  out_pin ref det_p det_n bias_on vdd 0   detector_pair
xcmp  det_p det_n cmp bias_on vdd 0           comparator
ccmp  cmp     0       5f

* probe current for the comparator's gain, off in the noise run
iprobe 0      det_p   dc 0 ac 0

.control
set filetype=ascii

* noise at the first stage's output, 1 kHz to 10 GHz
noise v(xcmp.stage1) vtone dec 20 1e3 1e10
setplot noise1
write stage_noise.raw onoise_spectrum

* gain from the detector difference to the first stage
alter vtone acmag=0
alter iprobe acmag=1u
ac dec 20 1e3 1e10
write stage_gain.raw v(xcmp.stage1) v(det_p) v(det_n)
.endc
.end
