* ----------------------------------------------------------------------------
* ref_attenuator.spice    capacitive divider feeding the reference detector
* ----------------------------------------------------------------------------

.subckt ref_attenuator test_rf ref vss

* series capacitor
* 1.35 pF against the reference detector's own input (about 0.27 pF and
* 1.2 kohm) gives 0.83 of the test pin, the transfer of the amplifier's
* tone path at 11 dB of gain
xc1   test_rf ref  cap_cmim  w=30u l=30u

* DC return
xr1   ref  vss     vss  rhigh  w=0.5u l=80u
.ends ref_attenuator
