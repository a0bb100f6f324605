* ----------------------------------------------------------------------------
* ref_attenuator.spice    capacitive divider feeding the reference detector
* ----------------------------------------------------------------------------

.subckt ref_attenuator test_rf ref vss

* series capacitor
* 1.37 pF against the reference detector's own input (about 0.29 pF and
* 1.0 kohm) gives 0.83 of the test pin, the transfer of the amplifier's
* tone path at 11 dB of gain. The top plate is on ref, so the bottom
* plate's substrate capacitance loads only the 50 ohm test pin.
xc1   ref  test_rf  cap_cmim  w=30.2u l=30.2u

* DC return
xr1   ref  vss  vss  rhigh    w=0.5u  l=80u
.ends ref_attenuator
