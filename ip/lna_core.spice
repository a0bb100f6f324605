* ----------------------------------------------------------------------------
* lna_core.spice    cascode common-source pair of the LNA
* ----------------------------------------------------------------------------

.subckt lna_core rf_in g1 src out vcasc vdd_lna vss

* input coupling
* 2 pF, large against M1's 0.36 pF gate, so Lg alone tunes the input;
* rf_in on the top plate, g1 on the bottom plate beside the core
xcdc  rf_in g1    cap_cmim      w=36.5u l=36.5u

* input device
* W from the power-constrained noise optimum (design/size_lna.py), 120 fingers
* of 4 um keep the gate resistance under 2 ohm
xm1   mid  g1     src  vss  sg13_lv_nmos  w=480u l=0.13u ng=120
+     as=92.4p ad=91.2p ps=534.2u pd=525.6u

* cascode
* equal width; a device of its own beside M1, mid strapped in metal
xm2   out  vcasc  mid  vss  sg13_lv_nmos  w=480u l=0.13u ng=120
+     as=91.2p ad=91.2p ps=525.6u pd=525.6u

* load resistor
* about 80 ohm across Ld sets the tank Q below 1 and the gain near 21 dB
xrld  vdd_lna out vss  rppd     w=20u l=6u
.ends lna_core
