* ----------------------------------------------------------------------------
* bias_replica.spice    replica mirror biasing the LNA input gate
* ----------------------------------------------------------------------------

.subckt bias_replica ibias g1 vcasc vss

* replica of the cascode pair
* 1/110 of the core, so 50 uA sets 5.5 mA; M3 sees the same drain voltage
* as M1 because its gate sits one Vgs below the cascode source
xm3   nd   ibias  vss  vss  sg13_lv_nmos  w=4.36u l=0.13u ng=1
+     as=1.48p ad=1.48p ps=9.4u pd=9.4u
xm4   ibias vcasc nd   vss  sg13_lv_nmos  w=4.36u l=0.13u ng=1
+     as=1.48p ad=1.48p ps=9.4u pd=9.4u

* feed filter
* 10 kohm and 3.2 pF give a 5 MHz corner on the reference noise
xr1   ibias nf    vss  rhigh  w=0.5u l=3.7u
xc1   nf   vss    cap_cmim  w=46u l=46u

* gate feed
* 30 kohm costs about 0.1 dB of noise figure and, with Cdc, sets the
* 150 ns settling of the gate bias at power-up
xr2   nf   g1     vss  rhigh  w=0.5u l=11u
.ends bias_replica
