* ----------------------------------------------------------------------------
* lna_core.spice    cascode common-source pair of the LNA
* ----------------------------------------------------------------------------

.subckt lna_core rf_in g1 src out vcasc vsteer vdd_lna vss

* input coupling
* 2 pF, large against M1's 0.36 pF gate, so Lg alone tunes the input;
* rf_in on the top plate, g1 on the bottom plate beside the core
xcdc  rf_in g1    cap_cmim      w=36.5u l=36.5u

* input device
* W from the power-constrained noise optimum (design/size_lna.py), 120 fingers
* of 4 um keep the gate resistance under 2 ohm. The kit's PCells stop at 100
* fingers, so M1 is two halves of 60 on the same nodes; the drawn array of
* 120 is split between them in order.
xm1a  mid  g1     src  vss  sg13_lv_nmos  w=240u l=0.13u ng=60
+     as=46.2p ad=45.6p ps=267.1u pd=262.8u
xm1b  mid  g1     src  vss  sg13_lv_nmos  w=240u l=0.13u ng=60
+     as=46.2p ad=45.6p ps=267.1u pd=262.8u

* cascode, load side
* In high gain it carries the whole current. Its width against the
* steering device sets the gain step (2.5 times wider, about 10 dB).
xm2   out  vcasc  mid  vss  sg13_lv_nmos  w=160u l=0.13u ng=40
+     as=31.6p ad=30.4p ps=183.8u pd=175.2u

* steering device
* gate at vss in high gain and at vcasc in low gain, where it takes about
* five sevenths of the signal current to vdd_lna
xm2s  vdd_lna vsteer mid vss  sg13_lv_nmos  w=400u l=0.13u ng=100
+     as=77.2p ad=76.0p ps=446.6u pd=438.0u

* load resistor
* about 80 ohm across Ld sets the tank Q below 1 and the gain near 21 dB
xrld  vdd_lna out vss  rppd     w=20u l=6u
.ends lna_core
