# ----------------------------------------------------------------------------
# lna_runs.py    deck assembly and ngspice runs for command benches
# ----------------------------------------------------------------------------
"""Shared by testmode.py and threshold.py, which run under signoff.

signoff sets SIGNOFF_HEADER (models, seed, temperature, vdd), SIGNOFF_NETLIST
(the leaf cells) and SIGNOFF_DIR (this run's folder). The top level, the board
parts and the sequencer view are added here.
"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# sequencer views
COSIM = ROOT / "rtl/lna_sequencer.spice"
TONE_ON = ROOT / "benches/sequencer_tone_on.spice"

ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|failed!?$")


class Setting:
    """The corner as signoff gives it."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def top_lines(setting, sequencer):
    """Includes of the models, cells, top level and one view of the sequencer."""
    view = setting.folder / sequencer.name
    view.write_text(sequencer.read_text().replace("$ROOT", str(ROOT)))
    files = [setting.header, setting.netlist, STDCELLS, ROOT / "benches/common_bench.spice",
             ROOT / "ip/nyagnss_lna.spice", view]
    return "\n".join(f'.include "{path}"' for path in files)


MACRO = "xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0 nyagnss_lna\n"

# tester's tone: -20 dBm, 31.6 mV peak at the terminated 50 ohm pin
TONE = "dc 0 sin(0 63.2m 1.575e9 0)"


def emf_of(level_dbm):
    """Peak EMF behind 50 ohm of an available level in dBm."""
    return math.sqrt(8 * 50 * 10 ** (float(level_dbm) / 10) * 1e-3)


def tone_at(level_dbm):
    """The tester's tone at another available level, in dBm."""
    return f"dc 0 sin(0 {emf_of(level_dbm) * 1e3:.4g}m 1.575e9 0)"


def board(vdd, rf="dc 0", tone="dc 0", pins=True, modes=True):
    """Supply through the package, the 50 uA reference, the RF source and
    the tester's tone each through 50 ohm, and the mixer load. rf and tone
    are ngspice values of the two source EMFs. pins adds the clock and test
    pins, idle, each through 50 ohm; modes adds enable high and gain_low low,
    each through 50 ohm."""
    text = f"""
vsup  vpin   0      dc {vdd}
xpkg  vpin   vdd    package
ibias vpin   ibias  dc 50u
vrf   src    0      {rf}
rsrc  src    a      50
xlg   a      rf_in  board_lg
xpdin rf_in  0      chip_pad
vtone tsrc   0      {tone}
rtone tsrc   test_rf 50
xpdt  test_rf 0     chip_pad
xmix  rf_out 0      mixer_load
"""
    if modes:
        text += f"""venb  enablep 0     dc {vdd}
renb  enablep enable 50
rgl   gain_low 0    50
"""
    if pins:
        text += """rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50
"""
    return text


def run(setting, name, text, timeout_minutes=30):
    """Runs one deck in the run folder and returns its output; any error raises."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True,
                          timeout=timeout_minutes * 60)
    log = done.stdout + done.stderr
    (setting.folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed on {deck.name}: {bad[:2] or done.returncode}")
    return log


def values(log):
    """name = number lines of an ngspice log."""
    return {name.lower(): float(value) for name, value in
            re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)", log)}
