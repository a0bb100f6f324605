* ----------------------------------------------------------------------------
* mode_control.spice    power-down, fast start and gain step of the LNA
* ----------------------------------------------------------------------------

.subckt mode_control enable gain_low test_en ibias ibias_core vcasc vsteer fast fast_b
+ vdd vdd_lna vss

* ---------------------------------------------------------------- pin logic
* test_en forces the amplifier on and in high gain
xten_n  ten_b   test_en  vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xten_p  ten_b   test_en  vdd    vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* off = nor(enable, test_en)
xoff_n1 off     enable   vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_n2 off     test_en  vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_p1 off_m   enable   vdd    vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff_p2 off     test_en  off_m  vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u

* on drives the switches and the timer
xon_n   on      off      vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon_p   on      off      vdd    vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low_b = nand(gain_low, ten_b)
xlow_n1 low_b   gain_low low_m  vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_n2 low_m   ten_b    vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_p1 low_b   gain_low vdd    vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlow_p2 low_b   ten_b    vdd    vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- fast-start timer
* About 120 kohm and 2 pF hold fast high for some 200 ns after on rises,
* 140 to 290 ns over the corners, long enough for the 50 uA to charge g1
* and the filter. The shorted feed loads g1 and costs 2.4 dB while fast is
* high, so the pulse is no longer than that. The reset device empties the
* capacitor at once when on falls.
xrd     on      dly      vss        rhigh         w=0.5u l=44u
xcd     dly     vss                 cap_cmim      w=36u  l=36u
xdr     dly     off      vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1_n   dly_b   dly      vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1_p   dly_b   dly      vdd    vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2_n   dly_d   dly_b    vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2_p   dly_d   dly_b    vdd    vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fast = nor(off, dly_d)
xf_n1   fast    off      vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf_n2   fast    dly_d    vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf_p1   fast_m  off      vdd    vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf_p2   fast    dly_d    fast_m vdd  sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the bias switches are PMOS, so they take fast_b
xfb_n   fast_b  fast     vss    vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1
+       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb_p   fast_b  fast     vdd    vdd  sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- reference switch
* The series switch opens the pin in power-down, so the reference stops,
* and the inner node is held at vss. The pin sits one Vgs above vss, where
* an NMOS stops conducting at ss and -40 C, so the switch is a PMOS whose
* well is the pin; 20 um drops about 50 mV at ss and -40 C.
xib_s   ibias_core off   ibias  ibias sg13_lv_pmos w=20u l=0.13u ng=4
+       as=3.8p ad=4.9p ps=21.52u pd=28.96u
xib_d   ibias_core off   vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- cascode gate
* The gates carry no current, so a narrow long PMOS feeds vcasc from
* vdd_lna and keeps its leakage small in power-down; the local capacitor
* is the RF ground of the cascode gates.
xcs_p   vcasc   off      vdd_lna vdd  sg13_lv_pmos  w=2u   l=0.5u ng=1
+       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs_n   vcasc   off      vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcc     vcasc   vss                  cap_cmim      w=58u  l=58u

* ---------------------------------------------------------------- steering gate
* an inverter on the cascode rail, so vsteer is vcasc in low gain and vss
* in high gain; its capacitor grounds the steering gate at RF
xst_p   vsteer  low_b    vcasc  vdd  sg13_lv_pmos  w=4u   l=0.13u ng=1
+       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xst_n   vsteer  low_b    vss    vss  sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc     vsteer  vss                  cap_cmim      w=45u  l=45u
.ends mode_control
