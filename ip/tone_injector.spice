* ----------------------------------------------------------------------------
* tone_injector.spice    switched capacitive tone injection at the gate
* ----------------------------------------------------------------------------

.subckt tone_injector test_rf g1 tone_on shunt_on fast vss

* test pin termination
* 50 ohm to match the tester's source
xr1   test_rf vss  vss  rppd  w=10u l=1.65u

* series switch
* 10 ohm on, small against Cinj at 1.575 GHz, with test_rf on the outer strips
xm1   test_rf tone_on inj vss  sg13_lv_nmos  w=20u l=0.13u ng=4
+     as=3.8p ad=5.3p ps=21.52u pd=32.12u

* injection capacitor
* about 685 fF, re-centred on the assembled macro so that the flip gain lies
* mid-way between its extremes over the corners and crossings. g1 takes the
* top plate, which keeps the bottom plate's substrate capacitance off the gate
xc1   g1   inj    cap_cmim  w=21.3u l=21.3u

* shunt switch
* holds the inner node in the tone-off phase, with vss on the outer strips
xm2   inj  shunt_on vss  vss  sg13_lv_nmos  w=10u l=0.13u ng=2
+     as=3.4p ad=1.9p ps=21.36u pd=10.76u

* DC return of the floating node
xr2   inj  vss    vss  rhigh  w=0.5u l=80u

* fast-start hold
* While g1 charges after enable, the inner node is held at vss, so Cinj
* charges with the gate. Left floating, it would rise with g1 and drain
* back through the 220 kohm return for about 1 us, pulling g1 down after
* the fast start.
xm3   inj  fast   vss  vss  sg13_lv_nmos  w=1u l=0.13u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends tone_injector
