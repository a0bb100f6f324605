#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# testmode.py    built-in gain test on the whole circuit
# ----------------------------------------------------------------------------
"""Finds the kit resistor across the load that cuts the gain to 8 dB, then
runs the whole macro with its sequencer (d_cosim) through one test, healthy
and cut, and prints done_cycles, pass_healthy, pass_cut and cut_gain_db."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_measure as measure  # noqa: E402
import lna_runs as runs        # noqa: E402

CUT_TARGET_DB = 7.9
CUT_TOLERANCE_DB = 0.05
CUT_WIDTH = "20u"
CUT_LENGTHS = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.7, 2.0, 2.5, 3.0, 4.0]   # um
SEARCH_STEPS = 4

PERIOD = 50e-9
T_ENABLE = 100e-9
T_START = 237e-9          # asynchronous to the clock on purpose
CYCLES_RUN = 34
F0 = 1.575e9


def cut_resistor(length_um):
    return f"xrcut xdut.vdd_lna rf_out 0 rppd w={CUT_WIDTH} l={length_um:.4f}u\n" if length_um else ""


def gain_table(setting, lengths):
    text = runs.top_lines(setting, runs.COSIM) + runs.board(setting.vdd, rf="dc 0 ac 2") + runs.MACRO + f"""
.param lcut=1
xrcut xdut.vdd_lna rf_out 0 rppd w={CUT_WIDTH} l={{lcut*1e-6}}
.control
"""
    for index, length in enumerate(lengths):
        text += f"alterparam lcut={length}\nreset\nac lin 1 {F0} {F0}\nlet g = db(v(rf_out))\necho cut{index} = $&g\n"
    text += ".endc\n"
    log = runs.run(setting, "cut_gain", text)
    found = runs.values(log)
    return [found[f"cut{index}"] for index in range(len(lengths))]


def find_cut(setting):
    """Cut length for 7.9 dB: a table, then secant steps limited by count."""
    gains = gain_table(setting, CUT_LENGTHS)
    points = [(length, gain - CUT_TARGET_DB) for length, gain in zip(CUT_LENGTHS, gains)]
    length = measure.find_flip(points)
    for _ in range(SEARCH_STEPS):
        gain = gain_table(setting, [length])[0]
        points.append((length, gain - CUT_TARGET_DB))
        if abs(gain - CUT_TARGET_DB) <= CUT_TOLERANCE_DB:
            return length, gain
        length = measure.find_flip(points)
    return length, gain


def whole_run(setting, name, cut_length):
    start_edge = T_START + 1e-9
    stop = T_START + CYCLES_RUN * PERIOD
    text = runs.top_lines(setting, runs.COSIM) + runs.board(setting.vdd, tone=runs.TONE, pins=False) + f"""
vclk  clkp   0      pulse(0 {setting.vdd} 10n 1n 1n 24n 50n)
rclk  clkp   clk    50
ven   enp    0      pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 1e-9} {setting.vdd})
ren   enp    test_en 50
vst   stp    0      pwl(0 0 {T_START} 0 {start_edge} {setting.vdd})
rst   stp    test_start 50
{runs.MACRO}{cut_resistor(cut_length)}
.tran 25p {stop} 0 25p
.control
* XSPICE bridges would cut trtol to 1; the usual 7, as in every other transient
set xtrtol=7
set filetype=ascii
save v(clk) v(test_start) v(done) v(pass) v(rf_out) v(xdut.tone_on)
run
write {name}.raw v(clk) v(test_start) v(done) v(pass) v(rf_out) v(xdut.tone_on)
.endc
"""
    runs.run(setting, name, text, timeout_minutes=35)
    wave = measure.read_raw(setting.folder / f"{name}.raw")
    time = wave["time"].real
    half = setting.vdd / 2
    cycles = measure.count_cycles(time, wave["v(clk)"].real, wave["v(test_start)"].real, wave["v(done)"].real, half)
    done_at = measure.first_crossing(time, wave["v(done)"].real, half, after=T_START)
    passed = int(wave["v(pass)"].real[time >= done_at + PERIOD / 2][0] > half)
    tone_on = measure.first_crossing(time, wave["v(xdut.tone_on)"].real, half, after=T_START)
    tone_off = measure.first_crossing(time, wave["v(xdut.tone_on)"].real, half, rising=False, after=tone_on)
    amplitude = measure.tone_amplitude(time, wave["v(rf_out)"].real, F0, tone_off - 100e-9, tone_off - 1e-9)
    return cycles, passed, amplitude


def main():
    setting = runs.Setting()
    cut_length, cut_gain = find_cut(setting)
    cycles, pass_healthy, amplitude = whole_run(setting, "healthy", 0)
    cut_cycles, pass_cut, cut_amplitude = whole_run(setting, "cut", cut_length)
    measure.print_figures({
        "done_cycles": max(cycles, cut_cycles),
        "pass_healthy": pass_healthy,
        "pass_cut": pass_cut,
        "cut_gain_db": cut_gain,
        "cut_length_um": cut_length,
        "healthy_out_mv": amplitude * 1e3,
        "cut_out_mv": cut_amplitude * 1e3,
    })


if __name__ == "__main__":
    main()
