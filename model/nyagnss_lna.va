// ----------------------------------------------------------------------------
// nyagnss_lna.va    pin-level model of the L1 LNA macro
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module nyagnss_lna_va (rf_in, rf_out, test_rf, tone_on, shunt_on, bias_on, cmp, det, enable, gain_low, test_en,
                      vdd, vss);
  inout rf_in, rf_out, test_rf, tone_on, shunt_on, bias_on, cmp, det, enable, gain_low, test_en, vdd, vss;
  electrical rf_in, rf_out, test_rf, tone_on, shunt_on, bias_on, cmp, det, enable, gain_low, test_en, vdd, vss;
  electrical gate, mid, inner, rail, inj, env_out, env_ref, powered;
  branch (mid, inner)    input_coil;
  branch (rail, rf_out)  load_coil;

  // ------------------------------------------------------------ input match
  parameter real c_esd      = 0      from [0:inf);     // F, ESD pair at rf_in
  parameter real c_dc       = 2e-12  from (0:inf);     // F, coupling to the gate
  parameter real r_in       = 50     from (0:inf);     // ohm, gate branch real part
  parameter real l_in       = 1e-9   from [0:inf);     // H
  parameter real c_in       = 1e-12  from (0:inf);     // F, its voltage drives gm
  parameter real r_feed     = 30e3   from (0:inf);     // ohm, bias feed, the gate's DC path
  parameter real r_in_low   = 50     from (0:inf);     // ohm, the same branch in low gain
  parameter real l_in_low   = 1e-9   from [0:inf);     // H
  parameter real c_in_low   = 1e-12  from (0:inf);     // F

  // ------------------------------------------------------------ gain
  parameter real gm         = 0.05   from (0:inf);     // S
  parameter real gm_low     = 0.016  from (0:inf);     // S, in low gain
  parameter real v_sat      = 0.1    from (0:inf);     // V, gate swing of the tanh
  parameter real r_load     = 300    from (0:inf);     // ohm, loaded tank to vdd
  parameter real l_load     = 7e-9   from (0:inf);     // H
  parameter real c_load     = 0.5e-12 from [0:inf);    // F, without the mixer gate
  parameter real g_det      = 0      from [0:inf);     // S, detector load on rf_out, biased
  parameter real c_det      = 0;                       // F, its change of capacitance
  parameter real r_rail     = 10     from (0:inf);     // ohm, load rail filter
  parameter real c_rail     = 60e-12 from (0:inf);     // F

  // ------------------------------------------------------------ noise
  parameter real en         = 0.5e-9 from [0:inf);     // V/sqrt(Hz), at the gate
  parameter real en_low     = 0.8e-9 from [0:inf);     // V/sqrt(Hz), in low gain

  // ------------------------------------------------------------ modes
  parameter real tau_on     = 100e-9 from (0:inf);     // s, lag of the power state
  parameter real i_leak     = 10e-9  from [0:inf);     // A, vdd to vss in power-down

  // ------------------------------------------------------------ tone path
  parameter real r_term     = 50     from (0:inf);     // ohm, test pin termination
  parameter real c_pin      = 0.3e-12 from [0:inf);    // F, test pin and reference divider
  parameter real r_switch   = 10     from (0:inf);     // ohm, series switch on
  parameter real r_shunt    = 20     from (0:inf);     // ohm, shunt switch on
  parameter real r_return   = 200e3  from (0:inf);     // ohm, DC return of inj
  parameter real c_inj      = 0.6e-12 from [0:inf);    // F

  // ------------------------------------------------------------ detector law
  parameter real k_det      = 10     from [0:inf);     // 1/V, difference per V^2
  parameter real k_ref      = 0.8    from [0:inf);     // reference amplitude per pin amplitude
  parameter real det_offset = 0;                       // V
  parameter real tau_det    = 20e-9  from (0:inf);     // s

  // ------------------------------------------------------------ comparator
  parameter real v_cmp      = 1e-3   from (0:inf);     // V, input for 88 % of the swing
  parameter real tau_cmp    = 2e-9   from (0:inf);     // s
  parameter real v_logic    = 0.05   from (0:inf);     // V, width of a switch threshold

  real supply, tone_state, shunt_state, bias_state, difference, decision;
  real enable_state, low_state, test_state, on_state, power;
  real r_gate, l_gate, c_gate, gm_now, en_now;

  analog begin
    supply       = V(vdd, vss);
    tone_state   = 0.5 * (1 + tanh((V(tone_on, vss)  - supply / 2) / v_logic));
    shunt_state  = 0.5 * (1 + tanh((V(shunt_on, vss) - supply / 2) / v_logic));
    bias_state   = 0.5 * (1 + tanh((V(bias_on, vss)  - supply / 2) / v_logic));
    enable_state = 0.5 * (1 + tanh((V(enable, vss)   - supply / 2) / v_logic));
    low_state    = 0.5 * (1 + tanh((V(gain_low, vss) - supply / 2) / v_logic));
    test_state   = 0.5 * (1 + tanh((V(test_en, vss)  - supply / 2) / v_logic));

    // pin logic, test_en forces on and high gain
    on_state  = 1 - (1 - enable_state) * (1 - test_state);
    low_state = low_state * (1 - test_state);

    // power state, a first-order lag behind on
    I(powered, vss) <+ V(powered, vss) - on_state + tau_on * ddt(V(powered, vss));
    power = V(powered, vss);

    // The model draws no supply current while on; the bias of the
    // amplifier is not modelled. In power-down the pins leak i_leak.
    I(vdd, vss)     <+ (1 - power) * i_leak;

    // each mode's gate branch, transconductance and noise
    r_gate = r_in   + low_state * (r_in_low - r_in);
    l_gate = l_in   + low_state * (l_in_low - l_in);
    c_gate = c_in   + low_state * (c_in_low - c_in);
    gm_now = power * (gm + low_state * (gm_low - gm));
    en_now = en     + low_state * (en_low - en);

    // coupling capacitor and series RLC gate branch
    // The values move with gain_low, so the coil and capacitor are written
    // as flux and charge; a ddt() times a varying value stalled a transient.
    I(rf_in, vss)   <+ c_esd * ddt(V(rf_in, vss));
    I(rf_in, gate)  <+ c_dc * ddt(V(rf_in, gate));
    I(gate, vss)    <+ V(gate, vss) / r_feed;
    I(gate, mid)    <+ V(gate, mid) / r_gate;
    V(input_coil)   <+ ddt(l_gate * I(input_coil));
    I(inner, vss)   <+ ddt(c_gate * V(inner, vss));

    // transconductance with third-order compression, gm v - gm v^3 / (3 v_sat^2)
    I(rf_out, vss)  <+ gm_now * v_sat * tanh(V(inner, vss) / v_sat);
    I(rf_out, vss)  <+ white_noise(gm_now * gm_now * en_now * en_now, "input");

    // loaded tank on its filtered rail
    I(vdd, rail)    <+ V(vdd, rail) / r_rail;
    I(rail, vss)    <+ c_rail * ddt(V(rail, vss));
    I(rail, rf_out) <+ V(rail, rf_out) / r_load;
    I(rf_out, rail) <+ bias_state * g_det * V(rf_out, rail) + ddt(bias_state * c_det * V(rf_out, rail));
    V(load_coil)    <+ l_load * ddt(I(load_coil));
    I(rf_out, vss)  <+ c_load * ddt(V(rf_out, vss));

    // tone injection at the gate
    I(test_rf, vss) <+ V(test_rf, vss) / r_term + c_pin * ddt(V(test_rf, vss));
    I(test_rf, inj) <+ tone_state * V(test_rf, inj) / r_switch;
    I(inj, vss)     <+ V(inj, vss) * (shunt_state / r_shunt + 1 / r_return);
    I(inj, gate)    <+ c_inj * ddt(V(inj, gate));

    // square-law detectors, mean square times 2 (the amplitude squared)
    I(env_out, vss) <+ V(env_out, vss) + tau_det * ddt(V(env_out, vss)) - 2 * pow(V(rf_out, rail), 2);
    I(env_ref, vss) <+ V(env_ref, vss) + tau_det * ddt(V(env_ref, vss)) - 2 * pow(V(test_rf, vss), 2);
    difference = bias_state * (k_det * (V(env_out, vss) - k_ref * k_ref * V(env_ref, vss)) + det_offset);
    V(det, vss)     <+ difference;

    // comparator
    decision = bias_state * supply * 0.5 * (1 + tanh(difference / v_cmp));
    I(cmp, vss)     <+ (V(cmp, vss) - decision) / 1e3 + tau_cmp / 1e3 * ddt(V(cmp, vss));
  end
endmodule
