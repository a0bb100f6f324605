* ----------------------------------------------------------------------------
* bias_replica.spice    replica mirror biasing the LNA input gate
* ----------------------------------------------------------------------------

.subckt bias_replica ibias g1 vcasc fast_b vss

* replica of the cascode pair
* 1/110 of M1 and of the load-side cascode, so 50 uA sets 5.5 mA; M3 sees
* the same drain voltage as M1 because its gate sits one Vgs below vcasc
xm3   nd   ibias  vss  vss  sg13_lv_nmos  w=4.36u l=0.13u ng=1
+     as=1.48p ad=1.48p ps=9.4u pd=9.4u
xm4   ibias vcasc nd   vss  sg13_lv_nmos  w=1.45u l=0.13u ng=1
+     as=0.49p ad=0.49p ps=3.58u pd=3.58u

* feed filter
* 10 kohm and 3.2 pF give a 5 MHz corner on the reference noise
xr1   ibias nf    vss  rhigh  w=0.5u l=3.7u
xc1   nf   vss    cap_cmim  w=46u l=46u

* gate feed
* 30 kohm costs about 0.1 dB of noise figure; the fast-start switches
* bypass it and the filter while the nodes charge after enable
xr2   nf   g1     vss  rhigh  w=0.5u l=11u

* fast-start switches
* Both ends sit one Vgs above vss, where an NMOS with its body at vss
* hardly conducts at ss and -40 C, so the switches are PMOS with their
* well at ibias, the diode node that rises first. Each ties nf or g1
* straight to the diode, about 2 kohm on at tt and a few fF on g1 off.
xs1   nf   fast_b ibias ibias  sg13_lv_pmos  w=8u l=0.13u ng=2
+     as=1.52p ad=2.72p ps=8.76u pd=17.36u
xs2   g1   fast_b ibias ibias  sg13_lv_pmos  w=8u l=0.13u ng=2
+     as=1.52p ad=2.72p ps=8.76u pd=17.36u
.ends bias_replica
