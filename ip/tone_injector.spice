* ----------------------------------------------------------------------------
* tone_injector.spice    switched capacitive tone injection at the gate
* ----------------------------------------------------------------------------

.subckt tone_injector test_rf g1 tone_on shunt_on vss

* test pin termination
* 50 ohm to match the tester's source
xr1   test_rf vss  vss  rppd  w=10u l=1.65u

* series switch
* 10 ohm on, small against Cinj at 1.575 GHz
xm1   test_rf tone_on inj vss  sg13_lv_nmos  w=20u l=0.13u ng=4
+     as=3.8p ad=3.8p ps=22.9u pd=22.9u

* injection capacitor
* sized by design/size_lna.py for the flip gain
xc1   inj  g1     cap_cmim  w=20u l=20u

* shunt switch
* holds the inner node in the tone-off phase
xm2   inj  shunt_on vss  vss  sg13_lv_nmos  w=10u l=0.13u ng=2
+     as=1.9p ad=1.9p ps=11.5u pd=11.5u

* DC return of the floating node
xr2   inj  vss    vss  rhigh  w=0.5u l=80u

* estimated wire loads
xw1   inj  vss    cparasitic  c=5f
.ends tone_injector
