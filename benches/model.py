#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model fit at the corner and gain agreement
# ----------------------------------------------------------------------------
"""Simulates the macro and its test blocks at the corner, fits the
parameters of model/nyagnss_lna.va, runs the compiled model in the same
board and prints gain_error_db and gain_error_low_db with the fitted
parameters. With the argument low-gain it fits and compares the small-signal
part alone, in both gain modes, without transients.

Usage: model.py [low-gain]"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
import lna_fit as equations    # noqa: E402
import lna_measure as measure  # noqa: E402
import lna_runs as runs        # noqa: E402

F0 = 1.575e9
BAND = (1.45e9, 1.70e9, 13)                 # 1.575 GHz is the middle point
OSDI = runs.ROOT / "build/model/nyagnss_lna.osdi"

# board of benches/common_bench.spice, with the bondpad at each RF pin
BOARD = {"r_source": 50.0, "l_gate": 15e-9, "r_gate": 2 * math.pi * F0 * 15e-9 / 30,
         "r_package": 0.5, "l_package": 1e-9, "c_pad": 72e-15}
C_MIXER = 1e-12

# load rail filter of the schematic, held at its typical values
RAIL = {"r_rail": 12.7, "c_rail": 60e-12}

# series switch of the tone injector, on
R_SWITCH = 10.0

# tester's tone, EMF of -20 dBm into 50 ohm
TONE_EMF = 63.2e-3

# compression levels, available power per level; the first is the
# small-signal reference and the others bracket the 1 dB point
LEVELS_DBM = (-30.0, -16.0, -13.0, -10.0, -7.0)
LEVEL_TIME = 16e-9

# detector phases: output tone, test tone, both; each settles for about
# four of its time constants before it is averaged
PHASE_STARTS = (350e-9, 600e-9, 850e-9, 1100e-9)
PHASE_AVERAGE = 60e-9
OUT_EMF = 28e-3

PARAMETERS = ("c_esd", "c_dc", "r_in", "l_in", "c_in", "r_in_low", "l_in_low", "c_in_low", "gm", "gm_low",
              "v_sat", "r_load", "l_load", "c_load", "g_det", "c_det", "r_rail", "c_rail", "en", "en_low",
              "r_term", "c_pin", "c_inj", "k_det", "k_ref", "det_offset", "tau_det", "i_leak")
SMALL_SIGNAL = ("c_esd", "c_dc", "r_in", "l_in", "c_in", "r_in_low", "l_in_low", "c_in_low", "gm", "gm_low",
                "r_load", "l_load", "c_load", "r_rail", "c_rail", "en", "en_low")
EN_TRIAL = 1e-9

# set by the benches that use the model, never fitted
BENCH_PARAMETERS = ("tau_on",)

# printed name and scale of each parameter
PRINTED = {
    "c_esd": ("c_esd_ff", 1e-15), "c_dc": ("c_dc_ff", 1e-15), "r_in": ("r_in_ohm", 1.0),
    "r_in_low": ("r_in_low_ohm", 1.0),
    "l_in": ("l_in_nh", 1e-9), "l_in_low": ("l_in_low_nh", 1e-9), "c_in": ("c_in_ff", 1e-15),
    "c_in_low": ("c_in_low_ff", 1e-15), "gm": ("gm_ms", 1e-3), "gm_low": ("gm_low_ms", 1e-3),
    "v_sat": ("v_sat_mv", 1e-3), "r_load": ("r_load_ohm", 1.0), "l_load": ("l_load_nh", 1e-9),
    "c_load": ("c_load_ff", 1e-15), "g_det": ("g_det_ms", 1e-3), "c_det": ("c_det_ff", 1e-15),
    "r_rail": ("r_rail_ohm", 1.0), "c_rail": ("c_rail_pf", 1e-12), "en": ("en_nv", 1e-9),
    "en_low": ("en_low_nv", 1e-9), "r_term": ("r_term_ohm", 1.0), "c_pin": ("c_pin_ff", 1e-15),
    "c_inj": ("c_inj_ff", 1e-15), "k_det": ("k_det_per_v", 1.0), "k_ref": ("k_ref", 1.0),
    "det_offset": ("det_offset_mv", 1e-3), "tau_det": ("tau_det_ns", 1e-9), "i_leak": ("i_leak_na", 1e-9),
}


# ---------------------------------------------------------------- deck pieces
emf_of = runs.emf_of


def ac_board(vdd):
    """Board of the noise bench with a noiseless source, a current probe at
    rf_out, enable high and gain_low low through 50 ohm, and sources that
    hold the test controls for the forced state."""
    return f"""
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u
vrf   src    0      dc 0 ac 1
rsrc  src    a      50 noisy=0
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad
vtone tsrc   0      dc 0 ac 0
rtone tsrc   test_rf 50
xpdt  test_rf 0     chip_pad
xmix  rf_out 0      mixer_load
iout  0      rf_out dc 0 ac 0
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50
venb  enablep 0     dc {vdd}
renb  enablep enable 50
vgl   gain_lowp 0   dc 0
rgl   gain_lowp gain_low 50
"""


def ac_control(vdd, gate, prefix="", test_path=True):
    """AC runs: band, output impedance, test pin, noise, the band and noise
    again in low gain, and the forced test state. test_path=False leaves out
    the test pin and the forced state."""
    text = f"""
.control
set filetype=ascii
op
let vout_dc = v(rf_out)
echo vout_dc = $&vout_dc
ac lin {BAND[2]} {BAND[0]} {BAND[1]}
write {prefix}band.raw v(rf_out) v(rf_in) v(a) {gate}
alter vrf acmag=0
alter iout acmag=1
ac lin {BAND[2]} {BAND[0]} {BAND[1]}
write {prefix}output.raw v(rf_out)
alter iout acmag=0
"""
    if test_path:
        text += f"""alter vtone acmag=1
ac lin 1 {F0} {F0}
write {prefix}pin.raw v(test_rf)
alter vtone acmag=0
"""
    text += f"""alter vrf acmag=1
noise v(rf_out) vrf lin 1 {F0} {F0}
write {prefix}onoise.raw onoise_spectrum

* low gain
alter vgl dc={vdd}
ac lin {BAND[2]} {BAND[0]} {BAND[1]}
write {prefix}low_band.raw v(rf_out) v(rf_in) v(a) {gate}
noise v(rf_out) vrf lin 1 {F0} {F0}
write {prefix}low_onoise.raw onoise_spectrum
alter vgl dc=0
"""
    if test_path:
        text += f"""alter vforce_tone dc={vdd}
alter vforce_bias dc={vdd}
alter vrf acmag=0
alter vtone acmag=1
ac lin 1 {F0} {F0}
write {prefix}forced_tone.raw v(rf_out) v(test_rf)
alter vtone acmag=0
alter iout acmag=1
ac lin 1 {F0} {F0}
write {prefix}forced_output.raw v(rf_out)
"""
    return text + ".endc\n"


# ---------------------------------------------------------------- transistor runs
def band_of(folder, name):
    """Gain, gate impedance and coupling impedance over the band. The
    coupling capacitor takes the source current less the bondpad's and the
    ESD pair's, the latter measured on a copy of the pair beside the macro."""
    band = measure.read_raw(folder / name)
    omega = 2 * math.pi * band["frequency"].real
    pin = band["v(rf_in)"] * (1j * omega * BOARD["c_pad"] - band["i(vesdp)"])
    source_current = (1 - band["v(a)"]) / BOARD["r_source"] - pin
    return band["frequency"].real, {
        "gain": band["v(rf_out)"],
        "z_gate": band["v(xdut.xmacro.g1)"] / source_current,
        "z_dc": (band["v(rf_in)"] - band["v(xdut.xmacro.g1)"]) / source_current,
        "y_esd": -band["i(vesdp)"],
    }


def transistor_ac(setting, test_path=True):
    text = runs.top_lines(setting, runs.COSIM) + ac_board(setting.vdd) + runs.MACRO + f"""
* test controls, held at the reset level until the forced runs
vforce_tone xdut.tone_on 0 dc 0
vforce_bias xdut.bias_on 0 dc 0

* a copy of the input's ESD pair, alone at 0 V with a unit drive
vesdv esd_vdd 0     dc {setting.vdd}
vesdp esd_pad 0     dc 0 ac 1
xesdp esd_pad esd_vdd 0  rf_esd
""" + ac_control(setting.vdd, "v(xdut.xmacro.g1) i(vesdp)", test_path=test_path)
    log = runs.run(setting, "macro_ac", text)
    folder = setting.folder
    freq, high = band_of(folder, "band.raw")
    low_freq, low = band_of(folder, "low_band.raw")
    if not np.array_equal(freq, low_freq):
        raise ValueError("the two gain modes were run over different bands")
    macro = dict(high, **{f"{name}_low": value for name, value in low.items()})
    macro.update({
        "vout_dc": runs.values(log)["vout_dc"],
        "freq": freq,
        "z_out": measure.read_raw(folder / "output.raw")["v(rf_out)"],
        "onoise": measure.read_raw(folder / "onoise.raw")["onoise_spectrum"].real[0],
        "onoise_low": measure.read_raw(folder / "low_onoise.raw")["onoise_spectrum"].real[0],
    })
    if test_path:
        macro.update({
            "pin": measure.read_raw(folder / "pin.raw")["v(test_rf)"][0],
            "forced_tone": measure.read_raw(folder / "forced_tone.raw")["v(rf_out)"][0],
            "forced_pin": measure.read_raw(folder / "forced_tone.raw")["v(test_rf)"][0],
            "forced_output": measure.read_raw(folder / "forced_output.raw")["v(rf_out)"][0],
        })
    return macro


def transistor_standby(setting):
    """Supply pin current with enable low. The reference is the PMOS mirror
    with its real compliance, because the opened ibias pin would drive an
    ideal source to volts."""
    text = runs.top_lines(setting, runs.COSIM) + f"""
vsup  vpin   0      dc {setting.vdd}
vidd  vpin   pkg    dc 0
xpkg  pkg    vdd    package
xref  ibias  vpin   reference_mirror
rsrc  a      0      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad
rtone test_rf 0     50
xpdt  test_rf 0     chip_pad
xmix  rf_out 0      mixer_load
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50
renb  enable 0      50
rgl   gain_low 0    50
""" + runs.MACRO + """
.control
op
let supply_na = i(vidd) * 1e9
echo supply_na = $&supply_na
.endc
"""
    found = runs.values(runs.run(setting, "macro_standby", text))
    if "supply_na" not in found:
        raise ValueError("the standby run printed no supply current")
    return found["supply_na"] * 1e-9


def compression_control(prefix=""):
    # XSPICE bridges would cut trtol to 1; the usual 7, as in every other transient
    text = f".param emf={emf_of(LEVELS_DBM[0])}\n.control\nset xtrtol=7\nset filetype=ascii\n"
    for index, level in enumerate(LEVELS_DBM):
        text += (f"alterparam emf={emf_of(level)}\nreset\ntran 8p {LEVEL_TIME} 0 8p\n"
                 f"write {prefix}level{index}.raw v(rf_out)\n")
    return text + ".endc\n"


def compression_gains_db(folder, prefix=""):
    """Gain from the source EMF to rf_out at each level, over the second
    half of each run."""
    gains = []
    for index, level in enumerate(LEVELS_DBM):
        wave = measure.read_raw(folder / f"{prefix}level{index}.raw")
        amplitude = measure.tone_amplitude(wave["time"].real, wave["v(rf_out)"].real, F0, LEVEL_TIME / 2, LEVEL_TIME)
        gains.append(20 * math.log10(amplitude / emf_of(level)))
    return np.array(gains)


def transistor_compression(setting):
    text = runs.top_lines(setting, runs.COSIM) + runs.board(
        setting.vdd, rf=f"dc 0 sin(0 {{emf}} {F0} 0)") + runs.MACRO + compression_control()
    runs.run(setting, "macro_compression", text)
    return compression_gains_db(setting.folder)


def transistor_detector(setting, vout_dc, phase):
    """Test blocks alone: injector (off), attenuator, detector pair and
    comparator, with the output tone from the amplifier's DC level and at
    its phase to the test tone in the macro (radians)."""
    first, second, third, stop = PHASE_STARTS
    text = f"""
.include "{setting.header}"
.include "{setting.netlist}"
vsup  vdd     0       dc {setting.vdd}
vbias en_src  0       dc 0 pwl(0 0 1n 0 2n {setting.vdd})
rbias en_src  bias_on 200
vpo   out_on  0       dc 0 pwl(0 0 {first} 0 {first + 1e-9} 1 {second} 1 {second + 1e-9} 0 {third} 0 {third + 1e-9} 1)
vpt   tone_on 0       dc 0 pwl(0 0 {second} 0 {second + 1e-9} 1)
bout  out_src 0       v = {vout_dc} + {OUT_EMF}*v(out_on)*sin(2*pi*{F0}*time+{phase:.4f})
rout  out_src out_pin 50
btone tone_src 0      v = {TONE_EMF}*v(tone_on)*sin(2*pi*{F0}*time)
rtone tone_src test_rf 50
xinj  test_rf 0 0 0 0 0                           tone_injector
xatt  test_rf ref 0                               ref_attenuator
xdet  out_pin ref det_p det_n bias_on vdd 0       detector_pair
xcmp  det_p det_n cmp bias_on vdd 0               comparator
ccmp  cmp     0       5f
.tran 40p {stop} 0 40p
.control
set filetype=ascii
save v(det_p) v(det_n) v(out_pin) v(test_rf)
run
write detector.raw v(det_p) v(det_n) v(out_pin) v(test_rf)
.endc
"""
    runs.run(setting, "detector_law", text)
    wave = measure.read_raw(setting.folder / "detector.raw")
    time = wave["time"].real
    difference = (wave["v(det_p)"] - wave["v(det_n)"]).real
    phases = []
    for end in PHASE_STARTS[1:]:
        grid = np.linspace(end - PHASE_AVERAGE, end, 2001)
        phases.append((measure.tone_amplitude(time, wave["v(out_pin)"].real, F0, end - PHASE_AVERAGE, end),
                       measure.tone_amplitude(time, wave["v(test_rf)"].real, F0, end - PHASE_AVERAGE, end),
                       float(np.mean(np.interp(grid, time, difference)))))
    return phases, equations.settling_time(time, difference, first, second, 1 / F0)


# ---------------------------------------------------------------- model runs
def model_deck(params, vdd, test_path=True):
    values = instance_values(params, PARAMETERS if test_path else SMALL_SIGNAL)
    return f"""* model at the corner
.include "{runs.ROOT / 'benches/common_bench.spice'}"
{ac_board(vdd)}
rbias ibias  0      10k
nlna  rf_in rf_out test_rf tone_on 0 bias_on cmp det enable gain_low test_en vdd 0  lna_va
.model lna_va nyagnss_lna_va {values}
vforce_tone tone_on 0 dc 0
vforce_bias bias_on 0 dc 0
""" + ac_control(vdd, "", "model_", test_path).replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)


def run_model(setting, name, params, test_path=True):
    """Gain at 1.575 GHz and noise figure of the model in both modes, and
    its forced tone with the test path."""
    if not OSDI.exists():
        raise SystemExit(f"{OSDI} is missing: run make model")
    folder = setting.folder
    runs.run(setting, name, model_deck(params, setting.vdd, test_path))
    found = {}
    for mode, prefix in (("", "model_"), ("_low", "model_low_")):
        band = measure.read_raw(folder / f"{prefix}band.raw")
        gain = abs(band["v(rf_out)"][np.argmin(abs(band["frequency"].real - F0))])
        onoise = measure.read_raw(folder / f"{prefix}onoise.raw")["onoise_spectrum"].real[0]
        found[f"gain{mode}"] = gain
        found[f"nf{mode}_db"] = measure.noise_figure_db(onoise ** 2, gain)
    if test_path:
        forced = measure.read_raw(folder / "model_forced_tone.raw")
        found["tone_out"] = abs(forced["v(rf_out)"][0])
        found["tone_pin"] = abs(forced["v(test_rf)"][0])
    return found


def model_compression(setting, params):
    """The fitted model at the compression levels, in the same board."""
    if not OSDI.exists():
        raise SystemExit(f"{OSDI} is missing: run make model")
    deck = model_deck(params, setting.vdd)
    deck = deck[:deck.index(".control")].replace("vrf   src    0      dc 0 ac 1", f"vrf   src    0      dc 0 sin(0 {{emf}} {F0} 0)")
    control = compression_control("model_").replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    runs.run(setting, "model_compression", deck + control)
    return compression_gains_db(setting.folder, "model_")


# ---------------------------------------------------------------- fit
def low_gain(params):
    """The parameters with the low-gain gate branch in place of the high-gain one."""
    return dict(params, r_in=params["r_in_low"], l_in=params["l_in_low"], c_in=params["c_in_low"])


def carrier_index(freq):
    at_f0 = int(np.argmin(abs(freq - F0)))
    if abs(freq[at_f0] - F0) > 1e3:
        raise ValueError("the band has no point at 1.575 GHz")
    return at_f0


def fit_small_signal(macro):
    """Input match and loaded tank, and in each gain mode its gate branch
    and transconductance. The tank is taken in high gain and kept in low
    gain."""
    freq = macro["freq"]
    params = dict(RAIL)
    params["c_esd"] = float(macro["y_esd"][carrier_index(freq)].imag / (2 * math.pi * F0))
    params["c_dc"] = equations.series_capacitance(freq, macro["z_dc"])
    params["r_in"], params["l_in"], params["c_in"] = equations.series_rlc(freq, macro["z_gate"])
    params["r_in_low"], params["l_in_low"], params["c_in_low"] = equations.series_rlc(freq, macro["z_gate_low"])
    params["r_load"], params["l_load"], params["c_load"] = equations.tank_rlc(freq, macro["z_out"], params, BOARD,
                                                                             C_MIXER)

    # transconductance over the band
    load = equations.output_impedance(freq, params, BOARD, C_MIXER)
    params["gm"] = equations.fit_gm(macro["gain"], equations.input_transfer(freq, params, BOARD) * load)
    params["gm_low"] = equations.fit_gm(macro["gain_low"],
                                        equations.input_transfer(freq, low_gain(params), BOARD) * load)
    return params


def fit_noise(setting, macro, params, test_path=True):
    """en and en_low, each scaled from a silent and a trial run of the model
    to the transistors' noise figure in its own mode. Returns the noise
    figures of the transistors."""
    at_f0 = carrier_index(macro["freq"])
    nf = {mode: measure.noise_figure_db(macro[f"onoise{mode}"] ** 2, abs(macro[f"gain{mode}"][at_f0]))
          for mode in ("", "_low")}
    silent = run_model(setting, "model_silent", dict(params, en=0.0, en_low=0.0), test_path)
    trial = run_model(setting, "model_trial", dict(params, en=EN_TRIAL, en_low=EN_TRIAL), test_path)
    for mode in ("", "_low"):
        params[f"en{mode}"] = equations.noise_density(EN_TRIAL, silent[f"nf{mode}_db"], trial[f"nf{mode}_db"],
                                                      nf[mode])
    return nf


def gain_db(amplitude):
    """Gain from Vs/2, the available source voltage, per volt of source EMF."""
    return 20 * math.log10(2 * abs(amplitude))


def mode_figures(macro, model, nf):
    """Transistor and model gain and noise figure in both modes."""
    at_f0 = carrier_index(macro["freq"])
    transistor = {mode: gain_db(macro[f"gain{mode}"][at_f0]) for mode in ("", "_low")}
    fitted = {mode: gain_db(model[f"gain{mode}"]) for mode in ("", "_low")}
    figures = {f"gain_error{mode}_db": abs(fitted[mode] - transistor[mode]) for mode in ("", "_low")}
    for mode in ("", "_low"):
        figures[f"transistor_gain{mode}_db"] = transistor[mode]
        figures[f"model_gain{mode}_db"] = fitted[mode]
        figures[f"transistor_nf{mode}_db"] = nf[mode]
        figures[f"model_nf{mode}_db"] = model[f"nf{mode}_db"]
    return figures


def fit(setting):
    """Every model parameter at the corner, the model's gain in both modes
    and flip gain, and the transistor figures that they were fitted to."""
    macro = transistor_ac(setting)
    at_f0 = carrier_index(macro["freq"])
    params = fit_small_signal(macro)

    # detector load, biased
    params["g_det"], params["c_det"] = equations.detector_load(F0, macro["z_out"][at_f0], macro["forced_output"])

    # test pin and injection
    tone_admittance = (1 - macro["pin"]) / 50 / macro["pin"] - 2j * math.pi * F0 * BOARD["c_pad"]
    params["r_term"], params["c_pin"] = equations.pin_admittance(F0, tone_admittance)
    # tone at c_in per signal at c_in, output networks divided out
    ratio = abs(macro["forced_tone"] / macro["gain"][at_f0] * macro["z_out"][at_f0] / macro["forced_output"])
    params["c_inj"] = equations.injection_capacitance(F0, ratio, params, BOARD, R_SWITCH)

    # standby leakage of the supply pin
    params["i_leak"] = equations.leakage_current(transistor_standby(setting))

    # compression, set by the transistors' 1 dB point
    gains_db = transistor_compression(setting)
    p1db = equations.one_db_point(LEVELS_DBM, gains_db)
    gate = abs(equations.input_transfer(F0, params, BOARD))
    params["v_sat"] = equations.v_sat_for_p1db(gate * emf_of(p1db))

    # detector law
    phase = np.angle(macro["forced_tone"] / macro["forced_pin"] * macro["pin"])
    phases, params["tau_det"] = transistor_detector(setting, macro["vout_dc"], phase)
    params["k_det"], params["k_ref"], params["det_offset"] = equations.detector_law(phases)

    # noise, then the fitted model
    nf = fit_noise(setting, macro, params)
    model = run_model(setting, "model_fitted", params)
    model_gains_db = model_compression(setting, params)
    figures = mode_figures(macro, model, nf)
    flip = equations.flip_gain_db(params, figures["model_gain_db"], model["tone_out"] * TONE_EMF,
                                  model["tone_pin"] * TONE_EMF)

    return {
        "params": params,
        "figures": figures,
        "gain_db": figures["model_gain_db"],
        "flip_gain_db": flip,
        "compression_db": gains_db[1:] - gains_db[0],
        "transistor_p1db_dbm": p1db,
        "model_p1db_dbm": equations.one_db_point(LEVELS_DBM, model_gains_db),
    }


def fit_low_gain(setting):
    """The small-signal parameters in both modes and the model's gain in
    both, without the test path, the leakage or any transient."""
    macro = transistor_ac(setting, test_path=False)
    params = fit_small_signal(macro)
    nf = fit_noise(setting, macro, params, test_path=False)
    model = run_model(setting, "model_fitted", params, test_path=False)
    return {"params": params, "figures": mode_figures(macro, model, nf)}


def instance_values(params, names=PARAMETERS, **changes):
    """Parameters for the instance line of nyagnss_lna_model, with those
    that a bench sets where it gives them."""
    merged = dict(params, **changes)
    names = list(names) + [name for name in BENCH_PARAMETERS if name in merged]
    return " ".join(f"{name}={merged[name]:.6g}" for name in names)


def parameters_from(figures):
    """The parameters back from the figures that a run of this bench printed."""
    missing = [printed for printed, _ in PRINTED.values() if printed not in figures]
    if missing:
        raise ValueError(f"the model run printed no {', '.join(missing)}")
    return {name: figures[printed] * scale for name, (printed, scale) in PRINTED.items()}


def printed(params, names):
    return {PRINTED[name][0]: params[name] / PRINTED[name][1] for name in names}


def main():
    if sys.argv[1:] not in ([], ["low-gain"]):
        sys.exit("usage: model.py [low-gain]")
    setting = runs.Setting()

    # small-signal part in both modes
    if sys.argv[1:] == ["low-gain"]:
        result = fit_low_gain(setting)
        figures = dict(result["figures"])
        figures.update(printed(result["params"], SMALL_SIGNAL))
        measure.print_figures(figures)
        return

    result = fit(setting)
    params = result["params"]
    figures = dict(result["figures"])
    figures.update({
        "model_flip_gain_db": result["flip_gain_db"],
        "transistor_p1db_dbm": result["transistor_p1db_dbm"],
        "model_p1db_dbm": result["model_p1db_dbm"],
        "p1db_error_db": abs(result["model_p1db_dbm"] - result["transistor_p1db_dbm"]),
    })
    figures.update(printed(params, PRINTED))
    for level, value in zip(LEVELS_DBM[1:], result["compression_db"]):
        figures[f"compression_{-int(level)}dbm_db"] = value
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
