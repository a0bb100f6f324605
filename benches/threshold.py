#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# threshold.py    gain at which the built-in test flips
# ----------------------------------------------------------------------------
"""One mismatch sample per run. The tone-on state is held by kit tie cells in
place of the sequencer, the cut resistor is stepped by a secant search on the
comparator's first-stage balance, and the flip gain is the normal-mode AC gain
at the cut where the balance crosses zero."""

import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_measure as measure  # noqa: E402
import lna_runs as runs        # noqa: E402
from testmode import CUT_WIDTH, gain_table  # noqa: E402

CUT_LENGTHS = [0.6, 0.8, 1.0, 1.3, 1.7, 2.2, 3.0, 4.0, 6.0, 9.0, 14.0]   # um
SEARCH_STEPS = 4
GAIN_LOW, GAIN_HIGH = 7.0, 15.0
SETTLE = 200e-9


def balance(setting, length_um, index):
    """v(stage1) - v(diode) of the comparator after 200 ns of tone, from a settled start."""
    text = runs.top_lines(setting, runs.TONE_ON) + runs.board(setting) + f"""
rclk  clk    0      50
ren   test_en 0     50
rst   test_start 0  50
xdut  rf_in rf_out test_rf ibias clk test_en test_start pass done vdd 0 nyagnss_lna
xrcut xdut.vdd_lna rf_out 0 rppd w={CUT_WIDTH} l={length_um:.4f}u
.tran 25p {SETTLE} 0 25p
.meas tran balance avg par('v(xdut.xcmp.stage1)-v(xdut.xcmp.diode)') from={SETTLE - 20e-9} to={SETTLE}
"""
    return runs.values(runs.run(setting, f"balance{index}", text))["balance"]


def main():
    setting = runs.Setting()
    began = time.monotonic()

    # gain against cut length, interpolated in log length
    gains = gain_table(setting, CUT_LENGTHS)
    table = sorted(zip(gains, (math.log(length) for length in CUT_LENGTHS)))

    def length_for(gain):
        for (g0, l0), (g1, l1) in zip(table, table[1:]):
            if g0 <= gain <= g1:
                return math.exp(l0 + (l1 - l0) * (gain - g0) / (g1 - g0))
        raise ValueError(f"{gain:.2f} dB lies outside the cut table {table[0][0]:.2f} to {table[-1][0]:.2f} dB")

    # secant search on the balance, limited by count
    points = []
    for index, gain in enumerate((9.0, 13.0)):
        points.append((gain, balance(setting, length_for(gain), index)))
    for index in range(2, 2 + SEARCH_STEPS):
        try:
            gain = measure.next_secant(points, GAIN_LOW, GAIN_HIGH)
        except ValueError:
            break
        points.append((gain, balance(setting, length_for(gain), index)))
        if abs(points[-1][1]) < 1e-3:
            break
    flip = measure.find_flip(points)

    # the flip gain is read back by AC at the interpolated cut
    flip_gain = gain_table(setting, [length_for(flip)])[0]
    measure.print_figures({"flip_gain_db": flip_gain, "search_steps": len(points),
                           "sample_seconds": time.monotonic() - began})


if __name__ == "__main__":
    main()
