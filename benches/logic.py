#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    sequencer bench around the macro model
# ----------------------------------------------------------------------------
"""Fits the Verilog-A model at the corner with the model bench's fit, runs
the sequencer (d_cosim) against it through self-checking cases and runs the
sequencer's reset test in Icarus. Prints a line for each failed check, then
failures and unknown_outputs."""

import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_measure as measure  # noqa: E402
import lna_runs as runs        # noqa: E402
import model                   # noqa: E402

ROOT = runs.ROOT
OSDI = model.OSDI
COSIM_LIBRARY = ROOT / "build/rtl/lna_sequencer_cosim.so"
MODEL = ROOT / "model/nyagnss_lna_model.spice"
COMMON = ROOT / "benches/common_bench.spice"
SEQUENCER = ROOT / "rtl/lna_sequencer.sv"
RESET_BENCH = ROOT / "benches/sequencer_reset_tb.sv"

# ---------------------------------------------------------------- timing
PERIOD        = 50e-9
FIRST_EDGE    = 10.5e-9     # mid-swing of the first rising clock edge
EDGE          = 1e-9
STEP          = 25e-12
QUIET_STEP    = 1e-9        # longest step of a run without the tone
START_OFFSET  = 23.3e-9     # start edges lie between clock edges
DROP_OFFSET   = 33e-9       # test_en falls 8 ns after a falling clock edge
MAX_CYCLES    = 32
RESPONSE      = 5e-9        # test_en to cleared outputs, no clock edge within
CLEAR_CYCLES  = 5           # new start edge to the check of cleared flags

# Clock edges from the one before a start edge to the middle of the tone
# phase and of the shunt phase.
TONE_MIDDLE   = 12
SHUNT_MIDDLE  = 23

# ---------------------------------------------------------------- cases
CUT_DB           = 8.0
FLIP_MARGIN_DB   = 1.0
STUCK_OFFSET     = 1.0      # V of detector difference, far beyond any tone
CUT_CONDUCTANCES = [2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 64e-3, 128e-3]   # S
WORKERS          = 3

# ---------------------------------------------------------------- modes
# The turn-on row allows 1 us for the gain to come within 0.5 dB of its
# final value; a first-order turn-on that just meets it has this time
# constant. The tester waits the same 1 us from test_en to test_start.
TURN_ON          = 1e-6
TAU_ON_SLOWEST   = TURN_ON / -math.log(1 - 10 ** (-0.5 / 20))

SAVED = "v(clk) v(test_en) v(test_start) v(done) v(pass) v(xdut.tone_on) v(xdut.shunt_on) v(xdut.cmp)"


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


# ============================================================================
# Model parameters
# ============================================================================

def gm_for(fit, target_db):
    return model.equations.gm_for_gain(fit["params"], fit["gain_db"], target_db)


# ============================================================================
# Decks
# ============================================================================

class Pin:
    """Drive of a pin, switched between 0 and vdd with 1 ns edges from its
    level at the start."""

    def __init__(self, level=0):
        self.level = level
        self.steps = []

    def switch(self, at, level):
        self.steps.append((at, level))
        return self

    def pwl(self, vdd):
        points, level = [(0.0, self.level)], self.level
        for at, new in sorted(self.steps):
            points += [(at, level), (at + EDGE, new)]
            level = new
        return "pwl(" + " ".join(f"{time:.6g} {value * vdd:.6g}" for time, value in points) + ")"


class Run:
    """One transient: parameters, tone, pin drives and the cases it judges."""

    def __init__(self, name, params, tone=True):
        self.name = name
        self.params = params
        self.tone = tone
        self.test_en = Pin()
        self.test_start = Pin()
        self.enable = Pin(1)
        self.gain_low = Pin(0)
        self.cut = None          # (time, conductance) of the switched load
        self.stop = 0.0
        self.cases = []

    def case(self, name, judge):
        self.cases.append((name, judge))


def write_view(setting):
    """The sequencer cell with the path of its library, once per bench run."""
    view = setting.folder / runs.COSIM.name
    view.write_text(runs.COSIM.read_text().replace("$ROOT", str(ROOT)))


def includes(setting):
    files = [setting.header, runs.STDCELLS, COMMON, setting.folder / runs.COSIM.name, MODEL]
    return "\n".join(f'.include "{path}"' for path in files) + "\n"


def instance(params):
    values = model.instance_values(params)
    return ("xdut  rf_in rf_out test_rf ibias clk test_en test_start enable gain_low pass done vdd 0"
            f" nyagnss_lna_model {values}\n")


# A conductance behind a DC block, from rf_out to ground, stands for a gain
# cut that can be switched on during a run.
CUT_LOAD = """ccut  rf_out cut_mid 10p
rcut  cut_mid 0     1meg
bcut  cut_mid 0     i = v(cut_mid) * v(cut_on) * {gcut}
"""


def transient(setting, run):
    vdd = setting.vdd
    text = includes(setting) + runs.board(vdd, tone=runs.TONE if run.tone else "dc 0", pins=False, modes=False)
    text += f"""
vclk  clkp   0      pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rclk  clkp   clk    50
ven   enp    0      {run.test_en.pwl(vdd)}
ren   enp    test_en 50
vst   stp    0      {run.test_start.pwl(vdd)}
rst   stp    test_start 50
venb  enablep 0     {run.enable.pwl(vdd)}
renb  enablep enable 50
vgl   gain_lowp 0   {run.gain_low.pwl(vdd)}
rgl   gain_lowp gain_low 50
""" + instance(run.params)
    if run.cut:
        at, conductance = run.cut
        text += f".param gcut={conductance:.6g}\n" + CUT_LOAD
        text += f"vcut  cut_on 0 pwl(0 0 {at:.6g} 0 {at + EDGE:.6g} 1)\n"

    # Trapezoidal integration with the usual truncation tolerance holds the
    # tank's tone within 0.1 dB at 25 ps steps. Gear, with the tolerance
    # that XSPICE otherwise sets, is three times slower for the same.
    longest = STEP if run.tone else QUIET_STEP
    return text + f"""
.option method=trap
.tran {STEP:.6g} {run.stop:.6g} 0 {longest:.6g}
.control
set xtrtol=7
pre_osdi {OSDI}
set filetype=ascii
save {SAVED}
run
write {run.name}.raw {SAVED}
.endc
"""


def cut_gain_table(setting, params, conductances):
    """Gain at 1.575 GHz with the switched load on, for each conductance."""
    text = includes(setting) + runs.board(setting.vdd, rf="dc 0 ac 2") + instance(params)
    text += ".param gcut=0\n" + CUT_LOAD + "vcut  cut_on 0 dc 1\n.control\n" + f"pre_osdi {OSDI}\n"
    for index, conductance in enumerate(conductances):
        text += (f"alterparam gcut={conductance:.6g}\nreset\nac lin 1 1.575e9 1.575e9\n"
                 f"let g = db(v(rf_out))\necho cut{index} = $&g\n")
    text += ".endc\n"
    found = runs.values(runs.run(setting, f"cut_gain_{len(conductances)}", text))
    return [found[f"cut{index}"] for index in range(len(conductances))]


def find_cut(setting, params, target_db):
    """Conductance that cuts the gain to target_db, and the gain it gives."""
    gains = cut_gain_table(setting, params, CUT_CONDUCTANCES)
    points = [(math.log(conductance), gain - target_db) for conductance, gain in zip(CUT_CONDUCTANCES, gains)]
    conductance = math.exp(measure.find_flip(points))
    return conductance, cut_gain_table(setting, params, [conductance])[0]


# ============================================================================
# Checks
# ============================================================================

class Checks:
    def __init__(self):
        self.made = 0
        self.failed = []

    def expect(self, case, what, expected, seen):
        self.made += 1
        if seen != expected:
            self.failed.append(f"{case}: {what}, expected {expected}, saw {seen}")

    def at_most(self, case, what, limit, seen):
        self.made += 1
        if not seen <= limit:
            self.failed.append(f"{case}: {what}, expected at most {limit}, saw {seen}")

    def unmade(self, case, reason):
        self.made += 1
        self.failed.append(f"{case}: check not made, {reason}")


class Wave:
    """Logic view of a run's raw file, every level judged at vdd/2."""

    def __init__(self, path, half):
        self.path = path
        self.vectors = measure.read_raw(path)
        self.time = self.vectors["time"].real
        self.half = half

    def signal(self, node):
        name = f"v({node})"
        if name not in self.vectors:
            raise ValueError(f"no vector {name} in {self.path.name}")
        return self.vectors[name].real

    def level(self, node, at):
        return measure.level_at(self.time, self.signal(node), self.half, at)

    def rises(self, node, after, before=math.inf):
        return measure.crossings(self.time, self.signal(node), self.half, True, after, before)

    def falls(self, node, after, before=math.inf):
        return measure.crossings(self.time, self.signal(node), self.half, False, after, before)

    def first_rise(self, node, after):
        return measure.first_crossing(self.time, self.signal(node), self.half, after=after)

    def first_fall(self, node, after):
        return measure.first_crossing(self.time, self.signal(node), self.half, rising=False, after=after)

    def cycles(self, after, until):
        return len(self.rises("clk", after, until))


def result(wave, checks, case, start_ramp, expect_pass):
    """Start edge, done within 32 clock cycles of it, and pass when done rose."""
    start = wave.first_rise("test_start", start_ramp)
    done = wave.first_rise("done", start)
    checks.at_most(case, "clock cycles from test_start to done", MAX_CYCLES, wave.cycles(start, done))
    checks.expect(case, "pass when done rose", expect_pass, wave.level("pass", done + RESPONSE))
    return start, done


def cleared_by_test_en(wave, checks, case, drop_ramp, nodes):
    """nodes that are high when test_en falls fall within RESPONSE; the
    others read low after it."""
    drop = wave.first_fall("test_en", drop_ramp)
    for node in nodes:
        if wave.level(node, drop - 1e-9):
            checks.expect(case, f"{node} falling within {RESPONSE * 1e9:g} ns of test_en", 1,
                          len(wave.falls(node, drop, drop + RESPONSE)))
        else:
            checks.expect(case, f"{node} {RESPONSE * 1e9:g} ns after test_en fell", 0,
                          wave.level(node, drop + RESPONSE))


def required_high(wave, checks, case, node, at):
    """A case that needs node high at a time counts as failed without it."""
    checks.expect(case, f"{node} at {at * 1e9:.1f} ns", 1, wave.level(node, at))


# ============================================================================
# Runs and cases
# ============================================================================

def one_test(name, params):
    """Enabled at once, one start edge, stopped 32 cycles after it."""
    run = Run(name, params)
    run.test_en.switch(2e-9, 1)
    start = edge(2) + START_OFFSET
    run.test_start.switch(start, 1).switch(start + 3 * PERIOD, 0)
    run.stop = start + MAX_CYCLES * PERIOD + 2 * RESPONSE
    return run, start


def single_test(name, params, case, expect_pass):
    run, start = one_test(name, params)
    run.case(case, lambda wave, checks: result(wave, checks, case, start, expect_pass))
    return run


def healthy_then_cut(params, conductance):
    """A passing test, then the gain cut while idle and a second start edge."""
    run = Run("restart", params)
    run.test_en.switch(2e-9, 1)
    first = edge(2) + START_OFFSET
    second = edge(2 + MAX_CYCLES + 1) + START_OFFSET
    for start in (first, second):
        run.test_start.switch(start, 1).switch(start + 3 * PERIOD, 0)
    run.cut = (first + MAX_CYCLES * PERIOD + 2 * RESPONSE, conductance)
    run.stop = second + MAX_CYCLES * PERIOD + 2 * RESPONSE

    def healthy(wave, checks):
        result(wave, checks, "healthy", first, 1)

    def restart(wave, checks):
        start = wave.first_rise("test_start", second)
        for node in ("done", "pass"):
            required_high(wave, checks, "restart", node, start - 1e-9)
        for node in ("done", "pass"):
            checks.expect("restart", f"{node} {CLEAR_CYCLES} cycles after the new start edge", 0,
                          wave.level(node, start + CLEAR_CYCLES * PERIOD))
        result(wave, checks, "restart", second, 0)

    run.case("healthy", healthy)
    run.case("restart", restart)
    return run


def above_flip_then_disable(params):
    """A passing test near the flip, then test_en dropped with pass and done high."""
    run = single_test("above_flip", params, "above flip", 1)
    drop = edge(2 + MAX_CYCLES + 1) + DROP_OFFSET
    run.test_en.switch(drop, 0)
    run.stop = drop + 4 * RESPONSE

    def disabled(wave, checks):
        end = wave.first_fall("test_en", drop)
        for node in ("done", "pass"):
            required_high(wave, checks, "disable after pass", node, end - 1e-9)
        cleared_by_test_en(wave, checks, "disable after pass", drop, ("done", "pass"))

    run.case("disable after pass", disabled)
    return run


def stuck_comparator(params):
    run, start = one_test("stuck", params)

    def stuck(wave, checks):
        begin, done = result(wave, checks, "stuck comparator", start, 0)
        required_high(wave, checks, "stuck comparator", "xdut.cmp", begin)
        checks.expect("stuck comparator", "falls of cmp during the test", 0, len(wave.falls("xdut.cmp", begin, done)))

    run.case("stuck comparator", stuck)
    return run


def control_cases(params):
    """Tone off: start held through reset release, a short start pulse (the
    dead-tone test), and test_en dropped in the tone and in the shunt phase."""
    run = Run("control", params, tone=False)

    # start held high through reset release
    release = edge(1) + START_OFFSET
    held_until = edge(17)
    run.test_start.switch(1e-9, 1).switch(edge(13) + START_OFFSET, 0)
    run.test_en.switch(release, 1)

    # start pulse of 27 ns over the rising clock edge 19 alone
    pulse = edge(19) - 12e-9
    run.test_start.switch(pulse, 1).switch(edge(19) + 15e-9, 0)

    # test_en dropped in the middle of the tone phase and of the shunt phase
    tone_start = edge(59) + START_OFFSET
    tone_drop = edge(59 + TONE_MIDDLE) + DROP_OFFSET
    shunt_start = edge(78) + START_OFFSET
    shunt_drop = edge(78 + SHUNT_MIDDLE) + DROP_OFFSET
    for start in (tone_start, shunt_start):
        run.test_start.switch(start, 1).switch(start + 3 * PERIOD, 0)
    run.test_en.switch(tone_drop, 0).switch(tone_drop + 3 * PERIOD, 1).switch(shunt_drop, 0)
    run.stop = shunt_drop + 4 * RESPONSE

    def held(wave, checks):
        begin = wave.first_rise("test_en", release)
        required_high(wave, checks, "start held", "test_start", begin)
        for node in ("xdut.tone_on", "done"):
            checks.expect("start held", f"rises of {node} after release", 0, len(wave.rises(node, begin, held_until)))

    def short_pulse(wave, checks):
        begin = wave.first_rise("test_start", pulse)
        end = wave.first_fall("test_start", begin)
        checks.expect("short pulse", "rising clock edges under the pulse", 1, wave.cycles(begin, end))
        for node in ("xdut.tone_on", "xdut.shunt_on", "done"):
            checks.expect("short pulse", f"rises of {node}", 1, len(wave.rises(node, begin, tone_start)))

    def dead_tone(wave, checks):
        result(wave, checks, "dead tone", pulse, 0)

    def tone_phase(wave, checks):
        drop = wave.first_fall("test_en", tone_drop)
        required_high(wave, checks, "disable in tone phase", "xdut.tone_on", drop - 1e-9)
        cleared_by_test_en(wave, checks, "disable in tone phase", tone_drop, ("xdut.tone_on", "done", "pass"))

    def shunt_phase(wave, checks):
        drop = wave.first_fall("test_en", shunt_drop)
        required_high(wave, checks, "disable in shunt phase", "xdut.shunt_on", drop - 1e-9)
        cleared_by_test_en(wave, checks, "disable in shunt phase", shunt_drop, ("xdut.shunt_on", "done", "pass"))

    run.case("start held", held)
    run.case("short pulse", short_pulse)
    run.case("dead tone", dead_tone)
    run.case("disable in tone phase", tone_phase)
    run.case("disable in shunt phase", shunt_phase)
    return run


def from_power_down(params):
    """test_en raised with enable low and gain_low high, the tone at the
    flip plus the margin, and the start edge after the tester's wait; the
    test runs in high gain and passes even at the slowest allowed turn-on."""
    run = Run("from_power_down", dict(params, tau_on=TAU_ON_SLOWEST))
    run.enable, run.gain_low = Pin(0), Pin(1)
    run.test_en.switch(2e-9, 1)
    cycle = math.ceil((2e-9 + TURN_ON - START_OFFSET - FIRST_EDGE) / PERIOD)
    start = edge(cycle) + START_OFFSET
    run.test_start.switch(start, 1).switch(start + 3 * PERIOD, 0)
    run.stop = start + MAX_CYCLES * PERIOD + 2 * RESPONSE
    run.case("test from power-down", lambda wave, checks: result(wave, checks, "test from power-down", start, 1))
    return run


def gain_low_in_test(params):
    """gain_low raised one cycle into a test near the flip, and held; the
    test ignores it and passes."""
    run, start = one_test("gain_low_in_test", params)
    run.gain_low.switch(start + PERIOD, 1)
    run.case("gain_low during a test", lambda wave, checks: result(wave, checks, "gain_low during a test", start, 1))
    return run


def early_start(params):
    """A cut amplifier out of power-down at the slowest allowed turn-on,
    started two cycles after test_en rose: it must not pass while the gain
    settles."""
    run, start = one_test("early_start", dict(params, tau_on=TAU_ON_SLOWEST))
    run.enable = Pin(0)
    run.case("early start", lambda wave, checks: result(wave, checks, "early start", start, 0))
    return run


def simulate(setting, run):
    """The run's wave, or the reason there is none."""
    try:
        runs.run(setting, run.name, transient(setting, run))
        return Wave(setting.folder / f"{run.name}.raw", setting.vdd / 2)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        return f"run {run.name} failed: {error}"


def judge(run, wave, checks):
    for case, check in run.cases:
        if isinstance(wave, str):
            checks.unmade(case, wave)
            continue
        try:
            check(wave, checks)
        except ValueError as error:
            checks.unmade(case, str(error))


# ============================================================================
# Reset test in Icarus
# ============================================================================

RESET_RESULT = re.compile(r"(?m)^reset test: (\d+) of 5 outputs unknown in (\d+) samples$")


def reset_test(folder, sequencer=SEQUENCER):
    """Number of outputs found unknown, or None when no count was made."""
    image = folder / "sequencer_reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH), str(sequencer)],
                              capture_output=True, text=True)
    if compiled.returncode:
        print(f"reset test: iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:400]}")
        return None
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "sequencer_reset_tb.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("reset test: unknown output"):
            print(line)
    found = RESET_RESULT.findall(done.stdout)
    if done.returncode or len(found) != 1 or int(found[0][1]) == 0:
        print(f"reset test: no count (vvp exited with {done.returncode}); see {folder / 'sequencer_reset_tb.log'}")
        return None
    return int(found[0][0])


# ============================================================================
# Main
# ============================================================================

def require_built(target, sources, make_target):
    if not target.exists() or any(source.stat().st_mtime > target.stat().st_mtime for source in sources):
        raise SystemExit(f"{target.relative_to(ROOT)} is missing or older than its sources: run make {make_target}")


def main():
    setting = runs.Setting()
    require_built(OSDI, [ROOT / "model/nyagnss_lna.va"], "model")
    require_built(COSIM_LIBRARY, [SEQUENCER, ROOT / "rtl/lna_sequencer_cosim.sv"], "rtl")

    unknown = reset_test(setting.folder)
    write_view(setting)

    fit = model.fit(setting)
    params = dict(fit["params"])
    flip = fit["flip_gain_db"]
    conductance, restart_gain = find_cut(setting, params, CUT_DB)

    plan = [
        healthy_then_cut(params, conductance),
        single_test("cut", dict(params, gm=gm_for(fit, CUT_DB)), "cut to 8 dB", 0),
        above_flip_then_disable(dict(params, gm=gm_for(fit, flip + FLIP_MARGIN_DB))),
        single_test("below_flip", dict(params, gm=gm_for(fit, flip - FLIP_MARGIN_DB)), "below flip", 0),
        stuck_comparator(dict(params, det_offset=STUCK_OFFSET)),
        control_cases(params),
        from_power_down(dict(params, gm=gm_for(fit, flip + FLIP_MARGIN_DB))),
        gain_low_in_test(dict(params, gm=gm_for(fit, flip + FLIP_MARGIN_DB))),
        early_start(dict(params, gm=gm_for(fit, CUT_DB))),
    ]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        waves = list(pool.map(lambda run: simulate(setting, run), plan))

    checks = Checks()
    checks.at_most("restart", "gain after the cut, dB", flip - FLIP_MARGIN_DB, round(restart_gain, 2))
    for run, wave in zip(plan, waves):
        judge(run, wave, checks)

    for line in checks.failed:
        print(line)
    figures = {"failures": len(checks.failed), "checks": checks.made, "gain_db": fit["gain_db"],
               "flip_gain_db": flip, "restart_gain_db": restart_gain}
    if unknown is not None:
        figures["unknown_outputs"] = unknown
    measure.print_figures(figures)

    if unknown is None or any(isinstance(wave, str) for wave in waves):
        sys.exit(1)


if __name__ == "__main__":
    main()
