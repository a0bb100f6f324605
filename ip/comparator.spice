*==============================================================================
* comparator.spice  gain-test decision comparator
*==============================================================================

.subckt comparator inp inn cmp bias_on vdd vss

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
xen_n     en_b     bias_on  vss      vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xen_p     en_b     bias_on  vdd      vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

*------------------------------------------------------------------------------
* Bias, 3 uA
*------------------------------------------------------------------------------
xbias_dio pbias    pbias    vdd      vdd  sg13_lv_pmos w=8u   l=8u    ng=16 as=1.67p  ad=1.52p  ps=15.68u pd=14.08u
xbias_off pbias    bias_on  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xbias_res pbias    bias_low vss           rhigh        w=0.5u l=73.5u
xbias_sw  bias_low bias_on  vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xbias_kick en_b    pbias          cap_cmim     w=28u  l=28u

*------------------------------------------------------------------------------
* Input stage
*------------------------------------------------------------------------------
xtail1    tail     pbias    vdd      vdd  sg13_lv_pmos w=8u   l=8u    ng=16 as=1.67p  ad=1.52p  ps=15.68u pd=14.08u
xtail2    tail     pbias    vdd      vdd  sg13_lv_pmos w=8u   l=8u    ng=16 as=1.67p  ad=1.52p  ps=15.68u pd=14.08u
xin_p     diode    inp      tail     vdd  sg13_lv_pmos w=60u  l=3.4u  ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u
xin_n     stage1   inn      tail     vdd  sg13_lv_pmos w=60u  l=3.4u  ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u

* Long mirror devices keep their gm low against the input pair, which
* shrinks their share of the input offset.
xmir_d    diode    diode    vss      vss  sg13_lv_nmos w=8u   l=25u   ng=16 as=1.67p  ad=1.52p  ps=15.68u pd=14.08u
xmir_o    stage1   diode    vss      vss  sg13_lv_nmos w=8u   l=25u   ng=16 as=1.67p  ad=1.52p  ps=15.68u pd=14.08u

*------------------------------------------------------------------------------
* Gain stage
*------------------------------------------------------------------------------
* One finger of a mirror device against one finger of a bias unit, so the
* output crosses the middle exactly when stage1 equals diode, while stage1
* stays lightly loaded.
xgain     stage2   stage1   vss      vss  sg13_lv_nmos w=0.5u l=25u   ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xgain_ld  stage2   pbias    vdd      vdd  sg13_lv_pmos w=0.5u l=8u    ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xgain_off stage2   bias_on  vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

*------------------------------------------------------------------------------
* Output inverter
*------------------------------------------------------------------------------
xout_n    cmp      stage2   vss      vss  sg13_lv_nmos w=0.5u l=0.5u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xout_p    cmp      stage2   vdd      vdd  sg13_lv_pmos w=1u   l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends comparator
