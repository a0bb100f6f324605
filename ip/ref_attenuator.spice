* ----------------------------------------------------------------------------
* ref_attenuator.spice    capacitive divider feeding the reference detector
* ----------------------------------------------------------------------------

.subckt ref_attenuator test_rf ref vss

* divider
* ratio sets the flip gain together with the injection transfer
xc1   test_rf ref  cap_cmim  w=12u l=12u
xc2   ref  vss     cap_cmim  w=12u l=12u

* DC return
xr1   ref  vss     vss  rhigh  w=0.5u l=80u
.ends ref_attenuator
