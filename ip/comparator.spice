*==============================================================================
* comparator.spice  gain-test decision comparator
*==============================================================================

.subckt comparator inp inn cmp bias_on vdd vss

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
xen_n      en_b       bias_on    vss        vss        sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xen_p      en_b       bias_on    vdd        vdd        sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xen2_n     en_d       en_b       vss        vss        sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xen2_p     en_d       en_b       vdd        vdd        sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

*------------------------------------------------------------------------------
* Bias, 3 uA
*------------------------------------------------------------------------------
xbias_dio  pbias      pbias      vdd        vdd        sg13_lv_pmos w=8u    l=8u    ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xbias_off  pbias      bias_on    vdd        vdd        sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xbias_res  pbias      bias_low   vss                   rhigh        w=0.5u  l=73.5u
xbias_sw   bias_low   bias_on    vss        vss        sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* Sized to pull pbias slightly past its operating point when bias_on
* rises, because the diode recovers fast from that side and slowly from
* the other.
xbias_kick en_b       pbias                            cap_cmim     w=31u   l=31u

*------------------------------------------------------------------------------
* Input stage, 6 uA per side
*------------------------------------------------------------------------------
xtail1     tail       pbias      vdd        vdd        sg13_lv_pmos w=8u    l=8u    ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xtail2     tail       pbias      vdd        vdd        sg13_lv_pmos w=8u    l=8u    ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xtail3     tail       pbias      vdd        vdd        sg13_lv_pmos w=8u    l=8u    ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xtail4     tail       pbias      vdd        vdd        sg13_lv_pmos w=8u    l=8u    ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xin_p      diode      inp        tail       vdd        sg13_lv_pmos w=200u  l=1u    ng=20 as=41p   ad=38p   ps=228.2u pd=207.6u
xin_n      stage1     inn        tail       vdd        sg13_lv_pmos w=200u  l=1u    ng=20 as=41p   ad=38p   ps=228.2u pd=207.6u

* Each input also sees the opposite drain through 52 fF, close to the
* pair's 46 fF of gate-drain capacitance in the extracted block. Swings of
* stage1 and diode then reach both inputs alike, and the Miller
* capacitance on inn is cancelled. The side also sets the detector
* difference (80 fF moved it by -0.25 mV at tt), and 5.85 um centres it
* over the corners with the series mirror.
xneut_p    stage1     inp                              cap_cmim     w=5.85u l=5.85u
xneut_n    diode      inn                              cap_cmim     w=5.85u l=5.85u

* The mirror runs at a higher overdrive than the weak-inversion input
* pair, so its share of the input offset is about 0.37 of its own. Each
* side is 12.5 um long, drawn as two devices of 6.25 um in series because
* the kit's PCells stop at 10 um.
xmir_d1    diode      diode      diode_mid  vss        sg13_lv_nmos w=16u   l=6.25u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xmir_d2    diode_mid  diode      vss        vss        sg13_lv_nmos w=16u   l=6.25u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xmir_o1    stage1     diode      stage1_mid vss        sg13_lv_nmos w=16u   l=6.25u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xmir_o2    stage1_mid diode      vss        vss        sg13_lv_nmos w=16u   l=6.25u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u

* The mirror gates would take about 300 ns to charge from the tail, so
* bias_on kicks the diode node up as well.
xkick_dio  en_d       diode                            cap_cmim     w=22.5u l=22.5u

* The resistor sets a first-stage gain of about 14 and carries no current
* at balance. stage1 swings only tens of millivolts, so a decision never
* waits for stage1 to slew back from a rail.
xres_gain  stage1     diode      vss                   rhigh        w=0.5u  l=65.5u

*------------------------------------------------------------------------------
* Gain stage
*------------------------------------------------------------------------------
* Four fingers of the mirror devices against four fingers of the bias
* units, so stage2 crosses the middle when stage1 equals diode while
* stage1 stays lightly loaded. Four rather than one charge the drawn
* wiring of stage2 (about 30 fF) within the tone phase. The 12.5 um of
* the gain device are two of 6.25 um in series, as in the mirror. The load
* is 0.2 um shorter than the unit to cancel its larger drain voltage, which
* centres the decision offset with the series devices as before them.
xgain1     stage2     stage1     stage2_mid vss        sg13_lv_nmos w=2u    l=6.25u ng=4  as=0.53p ad=0.38p ps=5.12u  pd=3.52u
xgain2     stage2_mid stage1     vss        vss        sg13_lv_nmos w=2u    l=6.25u ng=4  as=0.53p ad=0.38p ps=5.12u  pd=3.52u
xgain_ld   stage2     pbias      vdd        vdd        sg13_lv_pmos w=2u    l=7.8u  ng=4  as=0.53p ad=0.38p ps=5.12u  pd=3.52u
xgain_off  stage2     bias_on    vdd        vdd        sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

*------------------------------------------------------------------------------
* Output inverter
*------------------------------------------------------------------------------
xout_n     cmp        stage2     vss        vss        sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.1p  ad=0.1p  ps=1.28u  pd=1.28u
xout_p     cmp        stage2     vdd        vdd        sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.2p  ad=0.2p  ps=1.88u  pd=1.88u

.ends comparator
