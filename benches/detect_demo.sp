detect_demo  gain-test detector pair and comparator demo
*==============================================================================
* detect_demo.sp  flip ratio, timing, supply current, input loading
*==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/detector_pair.spice
.include ../ip/comparator.spice
.temp 27
.option seed=1 method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Stimulus settings
*------------------------------------------------------------------------------
.param vsup      = 1.2
.param freq      = 1.575e9
.param vout_dc   = 'vsup-0.06'
.param amp_pin   = 31.6m
.param amp_out   = 20m
.param ton       = 1
.param t_bias    = 20n
.param bias_init = 1
.param t_on      = 1
.param t_off     = 1

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vdd_det   vdd_det  0        {vsup}
vdd_cmp   vdd_cmp  0        {vsup}
vdd_dig   vdd_dig  0        {vsup}

*------------------------------------------------------------------------------
* LNA output stand-in
*------------------------------------------------------------------------------
* amp_out is the open-circuit amplitude; the measured pin amplitude is used
* for every ratio.
vtone_out env_out  0        pwl(0 {ton} {t_on} {ton} {t_on+1n} {1-ton} {t_off} {1-ton} {t_off+1n} {ton})
btone_out out_tone 0        v = vout_dc + amp_out*v(env_out)*sin(2*pi*freq*time)
vac_out   out_src  out_tone dc 0 ac 1
rsrc_out  out_src  out_in   50

*------------------------------------------------------------------------------
* Reference path
*------------------------------------------------------------------------------
* Tester tone of -20 dBm at a terminated 50 ohm pin, then a capacitive
* attenuator with a high resistor to ground for the DC level.
vtone_ref ref_src  0        dc 0 ac 1 sin(0 {2*amp_pin} {freq})
rsrc_ref  ref_src  test_pin 50
rterm_ref test_pin 0        50
catt_top  test_pin ref_in   2p
catt_bot  ref_in   0        0.9p
ratt_dc   ref_in   0        200k

*------------------------------------------------------------------------------
* Enable from a standard cell
*------------------------------------------------------------------------------
vbias_src bias_raw 0        pwl(0 {bias_init*vsup} {t_bias} {bias_init*vsup} {t_bias+0.1n} {vsup})
xbias_buf bias_on  bias_raw vdd_dig 0   sg13g2_buf_1

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdet      out_in   ref_in   det_p    det_n    bias_on  vdd_det  0   detector_pair
xcmp      det_p    det_n    cmp      bias_on  vdd_cmp  0        comparator
xcmp_ld   cmp_b    cmp      vdd_dig  0        sg13g2_inv_1

.control
set noaskquit

* ---- supply current ----
alterparam bias_init=0
reset
op
let i_det_off = -i(vdd_det)
let i_cmp_off = -i(vdd_cmp)
set s_i_det_off = "$&i_det_off"
set s_i_cmp_off = "$&i_cmp_off"
alterparam bias_init=1
reset
op
let i_det_on = -i(vdd_det)
let i_cmp_on = -i(vdd_cmp)
echo "i_det_off = $s_i_det_off"
echo "i_cmp_off = $s_i_cmp_off"
echo "i_det_on = $&i_det_on"
echo "i_cmp_on = $&i_cmp_on"

* ---- input loading at the tone frequency ----
ac lin 1 1.575e9 1.575e9
let y_out = ((v(out_src)-v(out_in))/50)/v(out_in)
let c_out = imag(y_out)/(2*pi*1.575e9)
let g_out = real(y_out)
let k_out = mag(v(xdet.src_out_rf)/v(out_in))
let k_ref = mag(v(xdet.src_ref_rf)/v(ref_in))
let att_ref = mag(v(ref_in)/v(test_pin))
echo "k_out = $&k_out"
echo "k_ref = $&k_ref"
echo "c_in_out = $&c_out"
echo "g_in_out = $&g_out"
echo "att_ref = $&att_ref"
set s_att = "$&att_ref"
alterparam bias_init=0
reset
ac lin 1 1.575e9 1.575e9
let y_off = ((v(out_src)-v(out_in))/50)/v(out_in)
let c_off = imag(y_off)/(2*pi*1.575e9)
let g_off = real(y_off)
echo "c_in_out_off = $&c_off"
echo "g_in_out_off = $&g_off"
alterparam bias_init=1

* ---- flip ratio ----
* Steady tones from the biased operating point. The decision variable
* stage1 - diode is averaged at the end and interpolated to zero.
set prev_r = ""
set prev_d = ""
foreach st -1.5 -0.5 0.5 1.5
  let a = 31.6m*$s_att*10^($st/20)
  alterparam amp_out = $&a
  reset
  tran 25p 600n 0 25p
  let decision = v(xcmp.stage1)-v(xcmp.diode)
  meas tran m_dec avg decision from=550n to=600n
  meas tran m_out pp v(out_in) from=560n to=600n
  meas tran m_ref pp v(ref_in) from=560n to=600n
  meas tran m_cmp avg v(cmp) from=590n to=600n
  let r = 20*log10(m_out/m_ref)
  let a_out = m_out/2
  let a_ref = m_ref/2
  echo "sweep ratio_db = $&r decision = $&m_dec cmp = $&m_cmp amp_out = $&a_out amp_ref = $&a_ref"
  set cur_r = "$&r"
  set cur_d = "$&m_dec"
  if "$prev_d" ne ""
    let d0 = $prev_d
    let d1 = $cur_d
    if d0*d1 <= 0
      let flip = $prev_r + ($cur_r - $prev_r)*d0/(d0-d1)
      echo "flip_ratio_db = $&flip"
    end
  end
  set prev_r = "$cur_r"
  set prev_d = "$cur_d"
end
.endc
.end
