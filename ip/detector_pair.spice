*==============================================================================
* detector_pair.spice  matched square-law detectors for the gain test
*==============================================================================

.subckt detector_pair out_in ref_in det_p det_n bias_on vdd vss

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
xen_n      en_b       bias_on  vss        vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xen_p      en_b       bias_on  vdd        vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xen2_n     en_d       en_b     vss        vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xen2_p     en_d       en_b     vdd        vdd  sg13_lv_pmos w=4u    l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

*------------------------------------------------------------------------------
* Bias, 3 uA
*------------------------------------------------------------------------------
* The bias resistor is rppd like the loads, so the output level follows
* the supply and the diode voltage but not the resistor corner.
xbias_dio  pbias      pbias    vdd        vdd  sg13_lv_pmos w=8u    l=8u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbias_off  pbias      bias_on  vdd        vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xbias_res  pbias      bias_low vss             rppd         w=0.5u  l=33.18u b=11 ps=0.8u
xbias_sw   bias_low   bias_on  vss        vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* When bias_on rises, kick capacitors move pbias and both tail nodes to
* about their operating points. The tail current alone would need some
* 300 ns to charge the coupling capacitors on each tail node.
xbias_kick en_b       pbias           cap_cmim     w=34u   l=34u

*------------------------------------------------------------------------------
* Tails, 6 uA each
*------------------------------------------------------------------------------
xtail_o1   tail_out   pbias    vdd        vdd  sg13_lv_pmos w=8u    l=8u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtail_o2   tail_out   pbias    vdd        vdd  sg13_lv_pmos w=8u    l=8u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtail_r1   tail_ref   pbias    vdd        vdd  sg13_lv_pmos w=8u    l=8u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtail_r2   tail_ref   pbias    vdd        vdd  sg13_lv_pmos w=8u    l=8u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* The series resistors stop the kick capacitors from grounding the tail
* nodes at RF, which would load rf_out through the source resistors.
xkick_out  en_d       kick_out        cap_cmim     w=35u   l=35u
xrk_out    kick_out   tail_out vss             rppd         w=0.5u  l=8.825u b=1 ps=0.8u
xkick_ref  en_d       kick_ref        cap_cmim     w=35u   l=35u
xrk_ref    kick_ref   tail_ref vss             rppd         w=0.5u  l=8.825u b=1 ps=0.8u

*------------------------------------------------------------------------------
* Output detector
*------------------------------------------------------------------------------
* Common-gate pair with grounded gates. The tone drives the source of
* xout_rf, where weak inversion rectifies with exp(v/Ut) rather than the
* gate's exp(v/(n Ut)), and the large gate area does not load rf_out.
* The 1 kohm source resistors couple the pair at DC. A larger value lets
* the charge that bias_on pushes through xcc_ref into the attenuator come
* back as a long offset. The switch lifts the RF ground of the quiet
* source in normal mode.
xcc_out    out_in     src_out_rf      cap_cmim     w=36.5u l=36.5u
xrs_out1   src_out_rf tail_out vss             rppd         w=4u    l=15.2u
xrs_out2   src_out_q  tail_out vss             rppd         w=4u    l=15.2u
xcq_out    src_out_q  gnd_out_q       cap_cmim     w=18u   l=18u
xcq_sw_out gnd_out_q  en_d     vss        vss  sg13_lv_nmos w=10u   l=0.13u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xout_rf    det_p      vss      src_out_rf vdd  sg13_lv_pmos w=300u  l=2u    ng=12 as=57p   ad=64.5p ps=304.6u pd=355.2u rfmode=1
xout_q     det_n      vss      src_out_q  vdd  sg13_lv_pmos w=300u  l=2u    ng=12 as=57p   ad=64.5p ps=304.6u pd=355.2u rfmode=1

*------------------------------------------------------------------------------
* Reference detector
*------------------------------------------------------------------------------
xcc_ref    ref_in     src_ref_rf      cap_cmim     w=36.5u l=36.5u
xrs_ref1   src_ref_rf tail_ref vss             rppd         w=4u    l=15.2u
xrs_ref2   src_ref_q  tail_ref vss             rppd         w=4u    l=15.2u
xcq_ref    src_ref_q  gnd_ref_q       cap_cmim     w=18u   l=18u
xcq_sw_ref gnd_ref_q  en_d     vss        vss  sg13_lv_nmos w=10u   l=0.13u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xref_rf    det_n      vss      src_ref_rf vdd  sg13_lv_pmos w=300u  l=2u    ng=12 as=57p   ad=64.5p ps=304.6u pd=355.2u rfmode=1
xref_q     det_p      vss      src_ref_q  vdd  sg13_lv_pmos w=300u  l=2u    ng=12 as=57p   ad=64.5p ps=304.6u pd=355.2u rfmode=1

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
* Bent resistors carry the drawn segment length, bends and spacing. The
* model's length (b+1)*l + (1.08*w + ps)*b then equals the straight
* value (282u here, 413u for xbias_res, 19u for xrk_*), and LVS compares
* like with like.
xload_p    det_p      vss      vss             rppd         w=2u    l=32.65u b=7  ps=0.8u
xload_n    det_n      vss      vss             rppd         w=2u    l=32.65u b=7  ps=0.8u

.ends detector_pair
