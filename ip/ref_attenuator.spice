* ----------------------------------------------------------------------------
* ref_attenuator.spice    capacitive divider feeding the reference detector
* ----------------------------------------------------------------------------

.subckt ref_attenuator test_rf ref vss

* series capacitor
* 1.37 pF against the reference detector's own input (about 0.29 pF and
* 1.0 kohm) gives 0.83 of the test pin, the transfer of the amplifier's
* tone path at 11 dB of gain
xc1   test_rf ref  cap_cmim  w=30.2u l=30.2u

* DC return
xr1   ref  vss     vss  rhigh  w=0.5u l=80u
.ends ref_attenuator
