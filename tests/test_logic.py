# ----------------------------------------------------------------------------
# test_logic.py    tests of the sequencer bench's checks and reset test
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

NS = 1e-9
VDD = 1.2


# ---------------------------------------------------------------- synthetic waves
def logic_wave(time, edges, rise=1 * NS):
    """Wave from 0 switched at (time, level) steps with linear edges."""
    points_t, points_v, level = [time[0]], [0.0], 0.0
    for at, new in edges:
        points_t += [at, at + rise]
        points_v += [level, new * VDD]
        level = new * VDD
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def write_raw(path, time, vectors):
    names = ["time", *vectors]
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(time):
        lines.append(f" {index}\t{point:.15e}")
        lines += [f"\t{vector[index]:.15e}" for vector in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def one_test_wave(tmp_path, done_cycles, passed, with_done=True):
    """A start edge at 134 ns and done after done_cycles rising clock edges."""
    time = np.arange(0.0, 2.2e-6, 0.1 * NS)
    clock_edges = []
    for cycle in range(44):
        clock_edges += [(logic.edge(cycle) - 0.5 * NS, 1), (logic.edge(cycle) + 24.5 * NS, 0)]
    start = logic.edge(2) + logic.START_OFFSET
    done_at = logic.edge(2 + done_cycles) + 0.2 * NS
    vectors = {
        "v(clk)": logic_wave(time, clock_edges),
        "v(test_start)": logic_wave(time, [(start, 1), (start + 150 * NS, 0)]),
        "v(pass)": logic_wave(time, [(done_at, 1)] if passed else []),
    }
    if with_done:
        vectors["v(done)"] = logic_wave(time, [(done_at, 1)])
    path = tmp_path / "one.raw"
    write_raw(path, time, vectors)
    return logic.Wave(path, VDD / 2), start


# ---------------------------------------------------------------- result of a test
@pytest.mark.parametrize("done_cycles, passed", [(28, 1), (32, 0)])
def test_result_within_limit(tmp_path, done_cycles, passed):
    wave, start = one_test_wave(tmp_path, done_cycles, passed)
    checks = logic.Checks()
    logic.result(wave, checks, "case", start, passed)
    assert checks.made == 2 and checks.failed == []


def test_result_counts_late_done_and_wrong_pass(tmp_path):
    wave, start = one_test_wave(tmp_path, 33, 0)
    checks = logic.Checks()
    logic.result(wave, checks, "case", start, 1)
    assert checks.failed == ["case: clock cycles from test_start to done, expected at most 32, saw 33",
                             "case: pass when done rose, expected 1, saw 0"]


def test_missing_vector_counts_as_failure(tmp_path):
    wave, start = one_test_wave(tmp_path, 28, 1, with_done=False)
    run = logic.Run("one", {})
    run.case("case", lambda wave, checks: logic.result(wave, checks, "case", start, 1))
    checks = logic.Checks()
    logic.judge(run, wave, checks)
    assert len(checks.failed) == 1 and "no vector v(done)" in checks.failed[0]


def test_failed_run_fails_every_case():
    run = logic.Run("one", {})
    run.case("first", lambda wave, checks: None)
    run.case("second", lambda wave, checks: None)
    checks = logic.Checks()
    logic.judge(run, "run one failed: timestep too small", checks)
    assert checks.made == 2
    assert checks.failed == ["first: check not made, run one failed: timestep too small",
                             "second: check not made, run one failed: timestep too small"]


# ---------------------------------------------------------------- drives
def test_pin_edges_in_time_order():
    pin = logic.Pin().switch(200 * NS, 0).switch(100 * NS, 1)
    assert pin.pwl(VDD) == "pwl(0 0 1e-07 0 1.01e-07 1.2 2e-07 1.2 2.01e-07 0)"


# ---------------------------------------------------------------- reset test
def test_pin_starts_at_its_initial_level():
    pwl = logic.Pin(1).switch(5 * NS, 0).pwl(VDD)
    assert pwl.startswith("pwl(0 1.2 5e-09 1.2 6e-09 0")
    assert logic.Pin().pwl(VDD) == "pwl(0 0)"


def test_slowest_turn_on_loses_half_a_db_at_the_tester_wait():
    power = 1 - np.exp(-logic.TURN_ON / logic.TAU_ON_SLOWEST)
    assert 20 * np.log10(power) == pytest.approx(-0.5, abs=1e-9)
    assert 300 * NS < logic.TAU_ON_SLOWEST < 400 * NS


def test_mode_runs_drive_their_pins():
    params = {"gm": 0.05}
    start_run = logic.from_power_down(params)
    assert start_run.enable.level == 0 and start_run.gain_low.level == 1
    assert start_run.params["tau_on"] == logic.TAU_ON_SLOWEST
    start = start_run.test_start.steps[0][0]
    assert start - start_run.test_en.steps[0][0] >= logic.TURN_ON
    low_run = logic.gain_low_in_test(params)
    assert low_run.enable.level == 1 and low_run.gain_low.steps[0][0] > low_run.test_start.steps[0][0]
    early = logic.early_start(params)
    assert early.enable.level == 0 and early.test_start.steps[0][0] < logic.TURN_ON / 2


def test_board_without_mode_pins():
    with_pins = logic.runs.board(1.2)
    without = logic.runs.board(1.2, modes=False)
    assert "renb  enablep enable 50" in with_pins and "rgl   gain_low 0    50" in with_pins
    assert "enable" not in without and "gain_low" not in without


def test_reset_test_of_the_sequencer(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_finds_an_unreset_flop(tmp_path):
    source = (ROOT / "rtl/lna_sequencer.sv").read_text()
    reset_line = "      pass_q     <= 1'b0;\n"
    assert source.count(reset_line) == 1
    broken = tmp_path / "lna_sequencer.sv"
    broken.write_text(source.replace(reset_line, ""))
    assert logic.reset_test(tmp_path, broken) == 1


def test_reset_test_without_a_count(tmp_path, capsys):
    broken = tmp_path / "lna_sequencer.sv"
    broken.write_text("module lna_sequencer (input logic clk);\nendmodule\n")
    assert logic.reset_test(tmp_path, broken) is None
    assert "iverilog failed" in capsys.readouterr().out

