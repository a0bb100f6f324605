* ----------------------------------------------------------------------------
* lna_core.spice    cascode common-source pair of the LNA
* ----------------------------------------------------------------------------

.subckt lna_core g1 src out vcasc vss

* input device
* W from the power-constrained noise optimum (design/size_lna.py), 120 fingers
* of 4 um keep the gate resistance under 2 ohm
xm1   mid  g1     src  vss  sg13_lv_nmos  w=480u l=0.13u ng=120
+     as=92.4p ad=91.2p ps=534.2u pd=525.6u

* cascode
* equal width; a device of its own beside M1, mid strapped in metal
xm2   out  vcasc  mid  vss  sg13_lv_nmos  w=480u l=0.13u ng=120
+     as=91.2p ad=91.2p ps=525.6u pd=525.6u
.ends lna_core
