#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model fit at the corner and gain agreement
# ----------------------------------------------------------------------------
"""Simulates the macro and its test blocks at the corner, fits the
parameters of model/nyagnss_lna.va, runs the compiled model in the same
board and prints gain_error_db with the fitted parameters."""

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

# board of benches/common_bench.spice
BOARD = {"r_source": 50.0, "l_gate": 20e-9, "r_gate": 2 * math.pi * F0 * 20e-9 / 30,
         "r_package": 0.5, "l_package": 1e-9}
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

PARAMETERS = ("c_dc", "r_in", "l_in", "c_in", "gm", "v_sat", "r_load", "l_load", "c_load", "g_det", "c_det",
              "r_rail", "c_rail", "en", "r_term", "c_pin", "c_inj", "k_det", "k_ref", "det_offset", "tau_det")
EN_TRIAL = 1e-9

# printed name and scale of each parameter
PRINTED = {
    "c_dc": ("c_dc_ff", 1e-15), "r_in": ("r_in_ohm", 1.0), "l_in": ("l_in_nh", 1e-9),
    "c_in": ("c_in_ff", 1e-15), "gm": ("gm_ms", 1e-3), "v_sat": ("v_sat_mv", 1e-3),
    "r_load": ("r_load_ohm", 1.0), "l_load": ("l_load_nh", 1e-9), "c_load": ("c_load_ff", 1e-15),
    "g_det": ("g_det_ms", 1e-3), "c_det": ("c_det_ff", 1e-15), "r_rail": ("r_rail_ohm", 1.0), "c_rail": ("c_rail_pf", 1e-12), "en": ("en_nv", 1e-9),
    "r_term": ("r_term_ohm", 1.0), "c_pin": ("c_pin_ff", 1e-15), "c_inj": ("c_inj_ff", 1e-15),
    "k_det": ("k_det_per_v", 1.0), "k_ref": ("k_ref", 1.0), "det_offset": ("det_offset_mv", 1e-3),
    "tau_det": ("tau_det_ns", 1e-9),
}


# ---------------------------------------------------------------- deck pieces
def emf_of(level_dbm):
    return math.sqrt(8 * 50 * 10 ** (level_dbm / 10) * 1e-3)


def ac_board(vdd):
    """Board of the noise bench with a noiseless source, a current probe at
    rf_out and sources that hold the test controls for the forced state."""
    return f"""
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u
vrf   src    0      dc 0 ac 1
rsrc  src    a      50 noisy=0
xlg   a      rf_in  board_lg
vtone tsrc   0      dc 0 ac 0
rtone tsrc   test_rf 50
xmix  rf_out 0      mixer_load
iout  0      rf_out dc 0 ac 0
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50
"""


def ac_control(vdd, gate, prefix=""):
    """AC runs: band, output impedance, test pin, noise, forced test state."""
    return f"""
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
alter vtone acmag=1
ac lin 1 {F0} {F0}
write {prefix}pin.raw v(test_rf)
alter vtone acmag=0
alter vrf acmag=1
noise v(rf_out) vrf lin 1 {F0} {F0}
write {prefix}onoise.raw onoise_spectrum
alter vforce_tone dc={vdd}
alter vforce_bias dc={vdd}
alter vrf acmag=0
alter vtone acmag=1
ac lin 1 {F0} {F0}
write {prefix}forced_tone.raw v(rf_out) v(test_rf)
alter vtone acmag=0
alter iout acmag=1
ac lin 1 {F0} {F0}
write {prefix}forced_output.raw v(rf_out)
.endc
"""


# ---------------------------------------------------------------- transistor runs
def transistor_ac(setting):
    text = runs.top_lines(setting, runs.COSIM) + ac_board(setting.vdd) + runs.MACRO + """
* test controls, held at the reset level until the forced runs
vforce_tone xdut.tone_on 0 dc 0
vforce_bias xdut.bias_on 0 dc 0
""" + ac_control(setting.vdd, "v(xdut.g1)")
    log = runs.run(setting, "macro_ac", text)
    folder = setting.folder
    band = measure.read_raw(folder / "band.raw")
    freq = band["frequency"].real
    source_current = (1 - band["v(a)"]) / BOARD["r_source"]
    return {
        "vout_dc": runs.values(log)["vout_dc"],
        "freq": freq,
        "gain": band["v(rf_out)"],
        "z_gate": band["v(xdut.g1)"] / source_current,
        "z_dc": (band["v(rf_in)"] - band["v(xdut.g1)"]) / source_current,
        "z_out": measure.read_raw(folder / "output.raw")["v(rf_out)"],
        "pin": measure.read_raw(folder / "pin.raw")["v(test_rf)"][0],
        "onoise": measure.read_raw(folder / "onoise.raw")["onoise_spectrum"].real[0],
        "forced_tone": measure.read_raw(folder / "forced_tone.raw")["v(rf_out)"][0],
        "forced_pin": measure.read_raw(folder / "forced_tone.raw")["v(test_rf)"][0],
        "forced_output": measure.read_raw(folder / "forced_output.raw")["v(rf_out)"][0],
    }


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
def model_deck(params, vdd):
    values = instance_values(params)
    return f"""* model at the corner
.include "{runs.ROOT / 'benches/common_bench.spice'}"
{ac_board(vdd)}
rbias ibias  0      10k
nlna  rf_in rf_out test_rf tone_on 0 bias_on cmp det vdd 0  lna_va
.model lna_va nyagnss_lna_va {values}
vforce_tone tone_on 0 dc 0
vforce_bias bias_on 0 dc 0
""" + ac_control(vdd, "", "model_").replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)


def run_model(setting, name, params):
    if not OSDI.exists():
        raise SystemExit(f"{OSDI} is missing: run make model")
    folder = setting.folder
    runs.run(setting, name, model_deck(params, setting.vdd))
    band = measure.read_raw(folder / "model_band.raw")
    gain = abs(band["v(rf_out)"][np.argmin(abs(band["frequency"].real - F0))])
    onoise = measure.read_raw(folder / "model_onoise.raw")["onoise_spectrum"].real[0]
    forced = measure.read_raw(folder / "model_forced_tone.raw")
    return {
        "gain": gain,
        "nf_db": measure.noise_figure_db(onoise ** 2, gain),
        "tone_out": abs(forced["v(rf_out)"][0]),
        "tone_pin": abs(forced["v(test_rf)"][0]),
    }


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
def fit(setting):
    """Every model parameter at the corner, the model's gain and flip gain,
    and the transistor figures that they were fitted to."""
    macro = transistor_ac(setting)
    freq = macro["freq"]
    at_f0 = int(np.argmin(abs(freq - F0)))
    if abs(freq[at_f0] - F0) > 1e3:
        raise ValueError("the band has no point at 1.575 GHz")
    params = dict(RAIL)

    # input match and loaded tank
    params["c_dc"] = equations.series_capacitance(freq, macro["z_dc"])
    params["r_in"], params["l_in"], params["c_in"] = equations.series_rlc(freq, macro["z_gate"])
    params["r_load"], params["l_load"], params["c_load"] = equations.tank_rlc(freq, macro["z_out"], params, BOARD,
                                                                             C_MIXER)

    # transconductance over the band
    shape = equations.input_transfer(freq, params, BOARD) * equations.output_impedance(freq, params, BOARD, C_MIXER)
    params["gm"] = equations.fit_gm(macro["gain"], shape)

    # detector load, biased
    params["g_det"], params["c_det"] = equations.detector_load(F0, macro["z_out"][at_f0], macro["forced_output"])

    # test pin and injection
    tone_admittance = (1 - macro["pin"]) / 50 / macro["pin"]
    params["r_term"], params["c_pin"] = equations.pin_admittance(F0, tone_admittance)
    # tone at c_in per signal at c_in, output networks divided out
    ratio = abs(macro["forced_tone"] / macro["gain"][at_f0] * macro["z_out"][at_f0] / macro["forced_output"])
    params["c_inj"] = equations.injection_capacitance(F0, ratio, params, BOARD, R_SWITCH)

    # compression, set by the transistors' 1 dB point
    gains_db = transistor_compression(setting)
    p1db = equations.one_db_point(LEVELS_DBM, gains_db)
    gate = abs(equations.input_transfer(F0, params, BOARD))
    params["v_sat"] = equations.v_sat_for_p1db(gate * emf_of(p1db))

    # detector law
    phase = np.angle(macro["forced_tone"] / macro["forced_pin"] * macro["pin"])
    phases, params["tau_det"] = transistor_detector(setting, macro["vout_dc"], phase)
    params["k_det"], params["k_ref"], params["det_offset"] = equations.detector_law(phases)

    # noise, scaled from a trial run of the model
    gain_t = abs(macro["gain"][at_f0])
    nf_t = measure.noise_figure_db(macro["onoise"] ** 2, gain_t)
    params["en"] = 0.0
    silent = run_model(setting, "model_silent", params)
    params["en"] = EN_TRIAL
    trial = run_model(setting, "model_trial", params)
    params["en"] = equations.noise_density(EN_TRIAL, silent["nf_db"], trial["nf_db"], nf_t)

    # the fitted model
    model = run_model(setting, "model_fitted", params)
    model_gains_db = model_compression(setting, params)
    gain_db = 20 * math.log10(2 * gain_t)
    model_gain_db = 20 * math.log10(2 * model["gain"])
    flip = equations.flip_gain_db(params, model_gain_db, model["tone_out"] * TONE_EMF, model["tone_pin"] * TONE_EMF)

    return {
        "params": params,
        "gain_db": model_gain_db,
        "flip_gain_db": flip,
        "transistor_gain_db": gain_db,
        "transistor_nf_db": nf_t,
        "model_nf_db": model["nf_db"],
        "compression_db": gains_db[1:] - gains_db[0],
        "transistor_p1db_dbm": p1db,
        "model_p1db_dbm": equations.one_db_point(LEVELS_DBM, model_gains_db),
    }


def instance_values(params, **changes):
    """Parameters for the instance line of nyagnss_lna_model."""
    merged = dict(params, **changes)
    return " ".join(f"{name}={merged[name]:.6g}" for name in PARAMETERS)


def parameters_from(figures):
    """The parameters back from the figures that a run of this bench printed."""
    missing = [printed for printed, _ in PRINTED.values() if printed not in figures]
    if missing:
        raise ValueError(f"the model run printed no {', '.join(missing)}")
    return {name: figures[printed] * scale for name, (printed, scale) in PRINTED.items()}


def main():
    setting = runs.Setting()
    result = fit(setting)
    params = result["params"]
    figures = {
        "gain_error_db": abs(result["gain_db"] - result["transistor_gain_db"]),
        "transistor_gain_db": result["transistor_gain_db"],
        "model_gain_db": result["gain_db"],
        "transistor_nf_db": result["transistor_nf_db"],
        "model_nf_db": result["model_nf_db"],
        "model_flip_gain_db": result["flip_gain_db"],
        "transistor_p1db_dbm": result["transistor_p1db_dbm"],
        "model_p1db_dbm": result["model_p1db_dbm"],
        "p1db_error_db": abs(result["model_p1db_dbm"] - result["transistor_p1db_dbm"]),
    }
    figures.update({printed: params[name] / scale for name, (printed, scale) in PRINTED.items()})
    for level, value in zip(LEVELS_DBM[1:], result["compression_db"]):
        figures[f"compression_{-int(level)}dbm_db"] = value
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
