#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# size_lna.py    power-constrained noise sizing of the LNA
# ----------------------------------------------------------------------------
"""Repeats the sizing of the inductively degenerated cascode step by step.

Each derived value is printed beside the value that ngspice gives for the
same quantity on sg13_lv_nmos at the typical corner. The table is written to
doc/sizing.rst, which names this script as its generator.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lna_runs as runs  # noqa: E402

RUN = ROOT / "build" / "design"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# ---------------------------------------------------------------- targets
F0       = 1.575e9
W0       = 2 * math.pi * F0
RS       = 50.0
L_GATE   = 0.13e-6
ID       = 5.5e-3
FINGER   = 4e-6
VDS      = 0.5
C_MIXER  = 1e-12
GAIN_DB  = 21.0
Q_LG     = 30.0
Q_LUMP   = 10.0
TONE_V   = 31.6e-3        # -20 dBm at the 50 ohm test pin
FLIP_DB  = 11.0
BOLTZ    = 1.380649e-23
Q_E      = 1.602176634e-19

# long-channel noise constants of the classical analysis
GAMMA, DELTA, C_CORR = 2 / 3, 4 / 3, 0.395


# cap_cmim per area and per perimeter
MIM_AREA = 1.5e-3         # F/m2
MIM_EDGE = 40e-12         # F/m


def injection_capacitance():
    """Cinj from its drawn size in the injector's schematic."""
    text = (ROOT / "ip/tone_injector.spice").read_text()
    found = re.search(r"(?m)^xc1\s+g1\s+inj\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text)
    if not found:
        raise SystemExit("ip/tone_injector.spice holds no Cinj line to size from")
    width, length = (float(value) * 1e-6 for value in found.groups())
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


# ---------------------------------------------------------------- ngspice
def spice(name, body):
    """Runs a small deck on the kit's typical models and returns name = value pairs."""
    RUN.mkdir(parents=True, exist_ok=True)
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (RUN / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {p}\n" for p in osdi))
    deck = RUN / f"{name}.sp"
    deck.write_text(f"* {name}\n.lib {MODELS}/models/cornerMOSlv.lib mos_tt\n.temp 27\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True, timeout=300)
    values = {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)}
    if done.returncode or re.search(r"(?m)^Error|Timestep too small", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {deck}")
    return values


def device(width, vgs, vds):
    """Drain current, gm and gate capacitance of one input device at a bias."""
    fingers = max(1, round(width / FINGER))
    out = spice("device", f"""
vd d 0 {vds}
vg g 0 dc {vgs} ac 1
xm1 d g 0 0 sg13_lv_nmos w={width:.4g} l={L_GATE} ng={fingers}
.control
op
let id = -i(vd)
print id
ac lin 1 {F0} {F0}
let cgg = -imag(i(vg))/(2*pi*{F0})
let gm = -real(i(vd))
print cgg gm
.endc""")
    return out["id"], out["gm"], out["cgg"]


def macro_transfers():
    """Normal-mode gain G from the co-simulated sequencer in reset, then the
    tone transfer T and the reference ratio with the tone-on state held."""
    cosim = RUN / "lna_sequencer.spice"
    cosim.write_text((ROOT / "rtl/lna_sequencer.spice").read_text().replace("$ROOT", str(ROOT)))
    normal = macro_run(cosim)
    tone = macro_run(ROOT / "benches/sequencer_tone_on.spice")
    return {"g_db": normal["g_db"], "t_db": tone["t_db"], "k_ref": tone["k_ref"]}


def macro_run(sequencer):
    # the macro's own schematic includes its blocks
    included = set(re.findall(r"(?im)^\.include\s+(\S+)", (ROOT / "ip/lna_macro.spice").read_text()))
    leaves = [path for path in sorted((ROOT / "ip").glob("*.spice")) if path.name not in included]
    stdcells = MODELS.parent.parent / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    includes = [*leaves, stdcells, ROOT / "benches/common_bench.spice", sequencer]
    body = "\n".join(f".include {path}" for path in includes) + f"""
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.include {MODELS}/models/sg13g2_esd.lib
.param vdd=1.2
""" + runs.board(1.2, rf="dc 0 ac 0", tone="dc 0 ac 0") + runs.MACRO + f"""
.control
op
alter vrf acmag=2
ac lin 1 {F0} {F0}
let g_db = db(v(rf_out))
print g_db
alter vrf acmag=0
alter vtone acmag=2
ac lin 1 {F0} {F0}
let t_db = db(v(rf_out)/v(test_rf))
let k_ref = mag(v(xdut.xmacro.ref)/v(test_rf))
print t_db k_ref
.endc"""
    return spice("macro_" + sequencer.stem, body)


def vgs_for(width, current):
    low, high = 0.3, 1.0
    for _ in range(40):
        middle = (low + high) / 2
        if device(width, middle, VDS)[0] < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---------------------------------------------------------------- steps
def main():
    rows = []

    def row(step, quantity, derived, simulated=""):
        rows.append((step, quantity, derived, simulated))

    # 1. optimum quality factor of the input loop
    ratio = DELTA / (5 * GAMMA)
    q_opt = C_CORR * math.sqrt(5 * GAMMA / DELTA) * (1 + math.sqrt(1 + 3 / C_CORR ** 2 * (1 + ratio)))
    row("1", "Q_L,opt", f"{q_opt:.2f}")

    # 2. oxide capacitance from a device in strong inversion at Vds = 0
    probe_w = 100e-6
    _, _, c_strong = device(probe_w, 1.2, 0.0)
    cox = c_strong / (probe_w * L_GATE)
    row("2", "Cox (Cgg / W L, Vgs 1.2 V, Vds 0)", "", f"{cox * 1e3:.2f} fF/um2")

    # 3. width
    width = 3 / (2 * W0 * L_GATE * cox * RS * q_opt)
    width = FINGER * round(width / FINGER)
    row("3", "W = 3/(2 w0 L Cox Rs Q_L)", f"{width * 1e6:.0f} um ({round(width / FINGER)} x 4 um)")

    # 4. operating point at the current budget
    vgs = vgs_for(width, ID)
    _, gm, cgg = device(width, vgs, VDS)
    cgs_hand = 2 / 3 * width * L_GATE * cox
    omega_t = gm / cgg
    row("4", "Vgs at 5.5 mA", "", f"{vgs * 1e3:.0f} mV")
    row("4", "Cgs", f"{cgs_hand * 1e15:.0f} fF (2/3 W L Cox)", f"{cgg * 1e15:.0f} fF (Cgg)")
    row("4", "gm", "", f"{gm * 1e3:.1f} mS")
    row("4", "fT = gm / 2 pi Cgg", "", f"{omega_t / 2 / math.pi / 1e9:.1f} GHz")
    q_real = 1 / (W0 * RS * cgg)
    row("4", "Q_L = 1 / (w0 Rs Cgg)", f"{q_opt:.2f}", f"{q_real:.2f}")

    # 5. input match
    l_s = RS / omega_t
    c_dc = 4e-12
    l_total = (1 / cgg + 1 / c_dc) / W0 ** 2
    l_g = l_total - l_s
    row("5", "Ls = Rs / wT", f"{l_s * 1e9:.2f} nH")
    row("5", "Lg = (1/Cgs + 1/Cdc) / w0^2 - Ls", f"{l_g * 1e9:.1f} nH")
    r_lg = W0 * l_g / Q_LG
    nf_lg = 10 * math.log10(1 + r_lg / RS)
    row("5", "Lg loss at Q 30", f"{r_lg:.1f} ohm, {nf_lg:.2f} dB of noise figure")

    # 6. load
    gm_eff = gm / (W0 * cgg * RS)
    c_load = C_MIXER + 0.3e-12
    l_d = 1 / (W0 ** 2 * c_load)
    r_tank = W0 * l_d * Q_LUMP
    gain_tank = 20 * math.log10(gm_eff * r_tank)
    r_total = 10 ** (GAIN_DB / 20) / gm_eff
    r_load = 1 / (1 / r_total - 1 / r_tank)
    row("6", "Gm from Vs/2 = gm / (w0 Cgs Rs)", f"{gm_eff * 1e3:.0f} mS")
    row("6", "Ld for 1.3 pF", f"{l_d * 1e9:.1f} nH")
    row("6", "gain with the Q-10 tank alone", f"{gain_tank:.1f} dB")
    row("6", f"Rload for {GAIN_DB:.0f} dB", f"{r_load:.0f} ohm")
    row("6", "loaded tank Q", f"{r_total / (W0 * l_d):.2f}")

    # 7. injection transfer with Cinj loading the gate node
    x_in = 1 / (W0 * cgg)
    z_gate = (RS ** 2 + x_in ** 2) / (2 * RS)
    c_inj = injection_capacitance()
    z_inj = 1 / (W0 * c_inj)
    divider = z_gate / abs(complex(z_gate + RS / 2, -z_inj))
    t_over_g = divider * RS / x_in
    gain_flip = 10 ** (FLIP_DB / 20)
    k_ref = t_over_g * gain_flip
    whole = macro_transfers()
    row("7", "gate node impedance at resonance", f"{z_gate:.0f} ohm")
    row("7", "Cinj (tone_injector)", f"{c_inj * 1e15:.0f} fF")
    row("7", "T/G, Cinj against the gate node", f"{20 * math.log10(t_over_g):.1f} dB",
        f"{whole['t_db'] - whole['g_db']:.1f} dB (macro, AC)")
    row("7", f"k_ref for a flip at {FLIP_DB:.0f} dB", f"{k_ref:.2f}", f"{whole['k_ref']:.2f} (macro, AC)")
    amplitude = TONE_V * k_ref
    row("7", "detector amplitude at the flip", f"{amplitude * 1e3:.1f} mV")

    # 8. offset budget of the detectors
    # The tone drives the sources of common-gate pairs, so a threshold
    # offset appears divided by n at the source, where the signal is
    # rectified with Ut rather than n Ut.
    u_t = BOLTZ * 300 / Q_E
    n_sub = 1.3
    signal = amplitude ** 2 / (4 * u_t)
    sigma_device = 2.2e-3 * 1e-6 / math.sqrt(300e-6 * 2e-6) / n_sub
    sigma_total = math.sqrt(4) * sigma_device
    row("8", "sigma Vt / n, detector device (PMOS 300 x 2 um)", f"{sigma_device * 1e3:.3f} mV")
    row("8", "input-equivalent detector signal A^2 / 4 Ut", f"{signal * 1e3:.2f} mV")
    row("8", "3 sigma flip spread, four detector devices", f"{3 * 4.34 * sigma_total / signal:.2f} dB")
    row("8", "comparator and loads", "divided by the detector gain", "threshold bench, 16 samples")

    write(rows)


def write(rows):
    widths = [max(len(str(r[i])) for r in rows + [("step", "quantity", "derived", "simulated")]) for i in range(4)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(("step", "quantity", "derived", "simulated"), widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    lines.append(rule)
    table = "\n".join(lines)
    print(table)
    out = ROOT / "doc" / "sizing.rst"
    out.parent.mkdir(exist_ok=True)
    out.write_text("..\n   Generated by design/size_lna.py (make sizing). Do not edit.\n\n"
                   "Sizing steps\n============\n\n"
                   "The steps below were computed by design/size_lna.py with sg13_lv_nmos at the typical corner, "
                   "1.2 V and 27 C, in ngspice.\n\n" + table + "\n")


if __name__ == "__main__":
    sys.exit(main())
