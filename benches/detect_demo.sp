detect_demo  gain-test detector pair and comparator demo
*==============================================================================
* detect_demo.sp  flip ratio, timing, supply current and loading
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
.param amp_late  = 0
.param t_step    = 450n
.param t_bias    = 20n
.param bias_init = 1

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vdd_det   vdd_det  0        {vsup}
vdd_cmp   vdd_cmp  0        {vsup}
vdd_dig   vdd_dig  0        {vsup}

*------------------------------------------------------------------------------
* LNA output stand-in
*------------------------------------------------------------------------------
* The open-circuit amplitude steps from amp_out to amp_late at t_step.
vstep     step     0        pwl(0 0 {t_step} 0 {t_step+1n} 1)
btone_out out_tone 0        v = vout_dc + (amp_out + (amp_late-amp_out)*v(step))*sin(2*pi*freq*time)
vac_out   out_src  out_tone dc 0 ac 1
rsrc_out  out_src  out_in   50

*------------------------------------------------------------------------------
* Reference path
*------------------------------------------------------------------------------
* Tester tone of -20 dBm at a terminated 50 ohm pin, then a capacitive
* attenuator. Its DC resistor must stay high (200 kohm here), because a
* low value returns the charge that bias_on pushes through the coupling
* capacitor as a fast current into the reference detector.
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
vsense_ref ref_in  ref_det  0
xdet      out_in   ref_det  det_p    det_n    bias_on  vdd_det  0   detector_pair
xcmp      det_p    det_n    cmp      bias_on  vdd_cmp  0        comparator
xcmp_ld   cmp_b    cmp      vdd_dig  0        sg13g2_inv_1

.control
set noaskquit
set run_timing = 1
set run_loading = 1

*------------------------------------------------------------------------------
* Supply current with bias_on low
*------------------------------------------------------------------------------
alterparam bias_init = 0
reset
op
let i_det_off = -i(vdd_det)
let i_cmp_off = -i(vdd_cmp)
echo "i_det_off = $&i_det_off"
echo "i_cmp_off = $&i_cmp_off"

*------------------------------------------------------------------------------
* Loading and coupling at the tone frequency
*------------------------------------------------------------------------------
if $run_loading = 1
  ac lin 1 1.575e9 1.575e9
  let y_off = ((v(out_src)-v(out_in))/50)/v(out_in)
  let c_off = imag(y_off)/(2*pi*1.575e9)
  let g_off = real(y_off)
  echo "c_in_out_off = $&c_off"
  echo "g_in_out_off = $&g_off"
end
alterparam bias_init = 1
reset
ac lin 1 1.575e9 1.575e9
let y_out = ((v(out_src)-v(out_in))/50)/v(out_in)
let y_ref = i(vsense_ref)/v(ref_det)
let c_out = imag(y_out)/(2*pi*1.575e9)
let g_out = real(y_out)
let c_ref = imag(y_ref)/(2*pi*1.575e9)
let g_ref = real(y_ref)
let k_out = mag(v(xdet.src_out_rf)/v(out_in))
let k_ref = mag(v(xdet.src_ref_rf)/v(ref_det))
let att_ref = mag(v(ref_in)/v(test_pin))
echo "k_out = $&k_out"
echo "k_ref = $&k_ref"
echo "c_in_out = $&c_out"
echo "g_in_out = $&g_out"
echo "c_in_ref = $&c_ref"
echo "g_in_ref = $&g_ref"
echo "att_ref = $&att_ref"
set s_att = "$&att_ref"

*------------------------------------------------------------------------------
* Flip ratio
*------------------------------------------------------------------------------
* Steady tones from the biased operating point. The decision variable
* stage1 - diode is averaged at the end and interpolated to zero; outside
* the swept window the two nearest points are extrapolated.
let a_ref = 31.6m*$s_att
set s_aref = "$&a_ref"
alterparam t_step = 1
set rl = ( )
set dl = ( )
foreach st -1.5 -0.5 0.5 1.5
  let a = $s_aref*10^($st/20)
  alterparam amp_out = $&a
  alterparam amp_late = $&a
  reset
  tran 25p 600n 0 25p
  let decision = v(xcmp.stage1)-v(xcmp.diode)
  meas tran m_dec avg decision from=550n to=600n
  meas tran m_out pp v(out_in) from=560n to=600n
  meas tran m_ref pp v(ref_in) from=560n to=600n
  meas tran m_cmp avg v(cmp) from=590n to=600n
  meas tran m_idet avg i(vdd_det) from=550n to=600n
  meas tran m_icmp avg i(vdd_cmp) from=550n to=600n
  let r = 20*log10(m_out/m_ref)
  echo "sweep ratio_db = $&r decision = $&m_dec cmp = $&m_cmp"
  if $st = -1.5
    let i_det_on = -m_idet
    let i_cmp_on = -m_icmp
    echo "i_det_on = $&i_det_on"
    echo "i_cmp_on = $&i_cmp_on"
  end
  set rl = ( $rl "$&r" )
  set dl = ( $dl "$&m_dec" )
end
let rv = vector(4)
let dv = vector(4)
let rv[0] = $rl[1]
let rv[1] = $rl[2]
let rv[2] = $rl[3]
let rv[3] = $rl[4]
let dv[0] = $dl[1]
let dv[1] = $dl[2]
let dv[2] = $dl[3]
let dv[3] = $dl[4]
let n = 0
if dv[0] > 0
  let n = 0
else
  if dv[1] > 0
    let n = 0
  else
    if dv[2] > 0
      let n = 1
    else
      let n = 2
    end
  end
end
let flip = rv[n] + (rv[n+1]-rv[n])*dv[n]/(dv[n]-dv[n+1])
echo "flip_ratio_db = $&flip"

*------------------------------------------------------------------------------
* Decision timing
*------------------------------------------------------------------------------
* Tone steps with bias_on high: pass at +2 dB, the 200 mV maximum and a
* fail at -2 dB, each applied and removed at 450 ns. Then bias_on rises at
* 20 ns with the tone already present. A settle time is the last cmp edge
* after the event, or 0 when cmp never leaves its final state.
if $run_timing = 1
  let a_pass = $s_aref*10^(2/20)
  let a_fail = $s_aref*10^(-2/20)
  set s_pass = "$&a_pass"
  set s_fail = "$&a_fail"
  set tone_name = ( on_pass on_max on_fail off_pass off_max )
  set tone_from = ( 0 0 0 $s_pass 0.2 )
  set tone_to   = ( $s_pass 0.2 $s_fail 0 0 )
  set tone_want = ( 1 1 0 0 0 )
  foreach c 1 2 3 4 5
    alterparam amp_out = $tone_from[$c]
    alterparam amp_late = $tone_to[$c]
    alterparam t_step = 450n
    reset
    tran 25p 900n 0 25p
    let t_edge = -1
    if $tone_want[$c] = 1
      meas tran t_edge when v(cmp)=0.6 rise=last td=450n
    else
      meas tran t_edge when v(cmp)=0.6 fall=last td=450n
    end
    let t_set = 0
    if t_edge > 0
      let t_set = t_edge - 450n
    end
    meas tran m_end avg v(cmp) from=880n to=900n
    echo "settle_tone_$tone_name[$c] = $&t_set cmp_end = $&m_end"
  end

  set bias_name = ( pass max fail none )
  set bias_amp  = ( $s_pass 0.2 $s_fail 0 )
  set bias_want = ( 1 1 0 0 )
  alterparam t_step = 1
  alterparam bias_init = 0
  foreach c 1 2 3 4
    alterparam amp_out = $bias_amp[$c]
    alterparam amp_late = $bias_amp[$c]
    reset
    tran 25p 420n 0 25p
    let t_edge = -1
    if $bias_want[$c] = 1
      meas tran t_edge when v(cmp)=0.6 rise=last td=20n
    else
      meas tran t_edge when v(cmp)=0.6 fall=last td=20n
    end
    let t_set = 0
    if t_edge > 0
      let t_set = t_edge - 20n
    end
    meas tran m_end avg v(cmp) from=400n to=420n
    echo "settle_bias_$bias_name[$c] = $&t_set cmp_end = $&m_end"
  end
end
.endc
.end
