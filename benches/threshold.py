#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# threshold.py    gain at which the built-in test flips
# ----------------------------------------------------------------------------
"""One mismatch sample per run. The tone-on state is held by kit tie cells in
place of the sequencer, and the cut resistor is stepped until the comparator
output, as the sequencer's input cell sees it, changes its decision. The flip
gain is the normal-mode AC gain at the cut where the decision changes."""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_measure as measure  # noqa: E402
import lna_runs as runs        # noqa: E402
from testmode import CUT_WIDTH, gain_table  # noqa: E402

CUT_LENGTHS = [0.6, 0.8, 1.0, 1.3, 1.7, 2.2, 3.0, 4.0, 6.0, 9.0, 14.0]   # um
# The sequencer's input flops take cmp 8 clock cycles (400 ns) after the
# tone is switched on, and their result is the one that it keeps.
SETTLE = 400e-9


def tone_on_run(setting, length_um, index):
    """First-stage balance and the sampled decision after 400 ns of tone,
    from a settled start. The decision is the input cell's voltage against
    mid-supply, where the sequencer's bridge samples it. The gain stage
    starts at its fail side, where the sequencer's warm-up leaves it with
    the reference tone alone."""
    # a run with --at tone_dbm=L takes the tester's tone at L dBm
    tone = runs.tone_at(os.environ["SIGNOFF_TONE_DBM"]) if "SIGNOFF_TONE_DBM" in os.environ else runs.TONE
    text = runs.top_lines(setting, runs.TONE_ON) + runs.board(setting.vdd, tone=tone) + runs.MACRO + f"""
xrcut xdut.vdd_lna rf_out 0 rppd w={CUT_WIDTH} l={length_um:.4f}u
.ic v(xdut.xmacro.xcmp_stage2)={setting.vdd}
.tran 25p {SETTLE} 0 25p
.meas tran balance avg par('v(xdut.xmacro.xcmp_stage1)-v(xdut.xmacro.xcmp_diode)') from={SETTLE - 20e-9} to={SETTLE}
.meas tran sampled avg v(xdut.xseq.cmp_cell) from={SETTLE - 5e-9} to={SETTLE}
"""
    found = runs.values(runs.run(setting, f"tone_on{index}", text))
    return found["balance"], found["sampled"] - setting.vdd / 2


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

    runs_made = []

    def evaluate(gain):
        runs_made.append(gain)
        return tone_on_run(setting, length_for(gain), len(runs_made))

    # Guide of the search, from the extracted tt samples: near the flip
    # the first stage's balance rises 10.4 mV per unit of power gain, and
    # the decision turns at 4 to 5 mV of it. 0.1 dB resolves a spread limit
    # of 0.5 dB.
    flip, count = measure.decision_flip(evaluate, start=(11.0,), resolution=0.1, first_step=0.1,
                                        slope=0.0104, aim=0.0045)

    # the flip gain is read back by AC at the interpolated cut
    flip_gain = gain_table(setting, [length_for(flip)])[0]
    measure.print_figures({"flip_gain_db": flip_gain, "search_steps": count,
                           "sample_seconds": time.monotonic() - began})


if __name__ == "__main__":
    main()
