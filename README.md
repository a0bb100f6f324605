<!-- ---------------------------------------------------------------------------
     README.md    nyagnss-lna, L1 LNA macro with built-in gain test
     ------------------------------------------------------------------------ -->

# nyagnss-lna

nyagnss-lna is a 1.575 GHz GPS L1 low-noise amplifier hard macro in IHP SG13G2.
It is an inductively degenerated cascode common-source stage, biased by a
replica mirror from a 50 uA reference, with an rppd resistor across the load
inductor that sets the gain. A built-in go/no-go test injects the tester's
-20 dBm tone into the amplifier input and compares the output, through one
square-law detector, with the tone itself, through a capacitive attenuator and
a matched second detector. A comparator and a small sequencer turn the result
into PASS and DONE, so the production tester needs no RF probe on the output.

## 1. Block diagram

Blocks marked (D) are drawn by layout/draw_core.py; every kit device of the
macro sits in one of them. Ls and Ld are lumped Q-10 models outside the
drawn blocks, and Lg (20 nH, Q 30) is on the board.

```
 50 ohm    Lg 20 nH (board, Q 30)                     vdd pin (1 nH, 0.5 ohm package)
 rf ------[Lg]------ rf_in --+                             |
                             |                       rail_filter (D): 12.7 ohm rppd,
 test_rf --+-- tone_injector (D) ---+ g1                  8 x 7.5 pF cap_cmim
 (50 ohm)  |   (series and shunt    |                      | vdd_lna
           |    switches, Cinj)     |                Ld 7 nH (Q 10)
           |   bias_replica (D) ----+ (rhigh feed)         |
           |   lna_core (D): Cdc, M1 gate g1, M2 gate vdd_lna, Rload -- rf_out --> 1 pF mixer gate
           |   Ls (Q 10) to vss                            |
           +-- ref_attenuator (D) --> detector_pair (D) <--+
                                       ref        out
                                         \        /
                                       comparator (D) -- cmp --> lna_sequencer --> pass, done
                                                                   clk, test_en, test_start
```

## 2. Results

The figures below come from the last CI run (`.ci/run` on a clean clone,
2026-12-24), which ran `signoff run signoff/nyagnss_lna.toml`. All seven
drawn blocks were simulated from their extracted netlists (Magic's
extraction with each device's fingers merged back, every wiring capacitance
and Magic's pre_layout=0 kept, and the matching dummies whose four
terminals share one rail left out), the Q-10 inductors and the sequencer's
standard cells from their SPICE netlists. Worst is taken over the four
corners tt, ss_hot, ss_cold and ff_cold unless the row names one corner.

| row | limit | worst | where | netlist | bench |
|---|---|---|---|---|---|
| voltage gain at 1.575 GHz, Vs/2 to the 1 pF loaded output | >= 14 dB | 20.69 dB | ff_cold | extracted blocks | sp, AC |
| noise figure at 1.575 GHz, from .noise | <= 4.0 dB | 1.17 dB | ss_hot | extracted blocks | noise, .noise |
| largest S11, 1.565 to 1.585 GHz | <= -7 dB | -21.7 dB | ff_cold | extracted blocks | sp, AC |
| signal gain less supply-pin gain | >= 20 dB | 33.6 dB | ff_cold | extracted blocks | sp, AC |
| smallest Rollett K, 0.1 to 10 GHz | > 1 | 1.182 | ss_cold | extracted blocks | sp, S-parameters |
| largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.944 | ss_hot | extracted blocks | sp, S-parameters |
| supply current, normal mode | <= 9 mA | 5.36 mA | tt | extracted blocks | current, transient |
| whole macro gain, rippled supply, sequencer idle | >= 14 dB | 20.50 dB | ff_cold | extracted blocks | tran, transient with d_cosim |
| clock cycles from test_start to DONE | <= 32 | 28 | every corner | extracted blocks | testmode, transient with d_cosim |
| PASS of the healthy amplifier | 1 | 1 | every corner | extracted blocks | testmode, transient with d_cosim |
| PASS with the gain cut to 8 dB | 0 | 0 | every corner | extracted blocks | testmode, transient with d_cosim |
| gain of the cut amplifier | 7.8 to 8.0 dB | 7.91 to 7.92 dB | every corner | extracted blocks | testmode, AC |
| flip gain, 16 mismatch samples | 9 to 13 dB | 10.37 to 11.40 dB | tt | extracted blocks | threshold, transient and AC |
| standard deviation of the flip gain | <= 0.5 dB | 0.34 dB | tt | extracted blocks | threshold, 16 samples |
| model gain against transistors at 1.575 GHz | <= 1 dB | 0.097 dB | ss_hot | model and extracted blocks | model, AC |
| model input P1dB against transistors (project row) | <= 1 dB | 0.134 dB | tt | model and extracted blocks | model, transients |
| failed checks of the sequencer bench around the model | 0 | 0 | tt fit | model, d_cosim | logic |
| outputs unknown after reset | 0 | 0 | | RTL, Icarus | logic |
| worst setup / hold slack, slow and fast, 5% derate | >= 0 ns | 39.0 / 0.123 ns | | routed sequencer | flow, stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | routed sequencer | flow |
| IIP3 at -40 dBm per tone (stretch) | >= -12 dBm | +6.9 dBm | tt | extracted blocks | iip3, two-tone transient |
| noise figure at typical (stretch) | <= 3.0 dB | 1.00 dB | tt | extracted blocks | noise, .noise |

The last line of the run is `SIGNOFF PASS`. The four planted faults (a
coupling capacitor and a load resistor a decade off, each patched into the
schematic and the layout script and re-extracted, a dropped substrate tie
and PASS formed from the tone-on decision alone) were each caught. The
datasheet, doc/datasheet.rst, gives every figure with its run, the tester
procedure and thresholds, the model's fitted parameters at each corner and
its sweeps. The crossed corners (fast and hot at low supply, slow and hot
with bcs passives, fast and cold with wcs passives, and the skewed sf and
fs) and the flip gain without mismatch at all nine corners are in
doc/crossings.rst, made by `make crossings` (run of 2026-12-24 on the
same extracted blocks, outside CI); every row there is met. There
S11 is at most -18.19 dB (ss_hot_bcs), K at least 1.136 (ff_cold_wcs), and
the flip gain without mismatch lies from 10.30 dB (ff_cold_wcs) to
11.76 dB (ss_hot_bcs).

Each drawn block has a configuration of its own with DRC, LVS and one row at
tt, ss_hot and ff_cold. In the same CI run all seven gave `SIGNOFF PASS`:

| block | size | LVS | DRC | row | worst | limit |
|---|---|---|---|---|---|---|
| lna_core | 107.6 x 41.1 um | 4 devices, 7 ports match | no violation | macro gain with this block extracted | 19.28 dB | >= 14 dB |
| bias_replica | 57.8 x 48.2 um | 5 devices, 4 ports match | no violation | core current | 5.92 mA | 4.5 to 6.5 mA |
| rail_filter | 292.8 x 162.9 um | 9 devices, 3 ports match | no violation | attenuation from vdd to vdd_lna at 1.575 GHz | 16.12 dB | >= 12 dB |
| tone_injector | 83.6 x 22.0 um | 5 devices, 5 ports match | no violation | tone at g1, test mode over normal mode | 42.63 dB | >= 40 dB |
| ref_attenuator | 39.6 x 85.8 um | 2 devices, 3 ports match | no violation | ratio k_ref | 0.786 to 0.857 | 0.77 to 0.87 |
| detector_pair | 224.0 x 132.5 um | 33 devices, 7 ports match | no violation | detector difference at equal tones, 170 degrees apart | -0.090 mV | -0.14 to 0.14 mV |
| comparator | 155.8 x 188.6 um | 26 devices, 6 ports match | no violation | decision offset | -0.066 mV | -0.3 to 0.3 mV |

The layout pictures below are made by layout/plot_layout.py (`make plots`)
from the GDS that `make layout` draws; no GDS is committed.

| lna_core | bias_replica | tone_injector |
|---|---|---|
| ![lna_core](doc/plots/lna_core.png) | ![bias_replica](doc/plots/bias_replica.png) | ![tone_injector](doc/plots/tone_injector.png) |
| **ref_attenuator** | **rail_filter** | **detector_pair** |
| ![ref_attenuator](doc/plots/ref_attenuator.png) | ![rail_filter](doc/plots/rail_filter.png) | ![detector_pair](doc/plots/detector_pair.png) |
| **comparator** | | |
| ![comparator](doc/plots/comparator.png) | | |

CI (`.ci/run` on a clean clone of this repository, 8 cores, with an empty
HOME) took 20.1 minutes of wall time and 115.1 CPU minutes in all in its
last run (user and system time of the run, from /usr/bin/time); the run
before it, on the same benches and with the same table of results, took
15.4 minutes and 89.5 CPU minutes on the same machine. The threshold and
testmode benches take most of it, then the whole-macro transients and the
model fits at four corners. On 2 cores the run would take about an hour;
that is an estimate from the CPU time, not a run.

The model (model/nyagnss_lna.va, compiled with OpenVAF) is fitted at each
corner by benches/model.py from AC, .noise and short transients of the
blocks, and carries the compression, detector-transfer and two-tone sweeps
(`make compression`, `make detector-transfer`, `make iip3`). The sequencer
goes through the kit's stock OpenROAD flow by flow/run_flow.py
(`make flow`).

## 3. Set-up

Two commands are needed. The first builds the sequencer's co-simulation
library, draws and extracts the seven blocks, runs the sign-off and prints
the table of results. The second also runs the project's own tests and its
layout rule script before the sign-off.

```
make
make check
```

Other targets:

| target | what it does |
|---|---|
| `make model` | compiles model/nyagnss_lna.va with OpenVAF into build/model |
| `make flow` | the sequencer through the stock OpenROAD flow, slow and fast corners with a 5% derate |
| `make logic` | the sequencer's self-checking bench around the model, and its Icarus reset test |
| `make iip3` | two-tone intercept and IM3 slope on transistors at -40, -30 and -25 dBm per tone at tt, ss_hot and ff_cold, and on the model fitted at tt |
| `make compression` | gain against input level on the model fitted at tt |
| `make detector-transfer` | detector difference against output level on the model at the tt, ss_hot and ff_cold fits |
| `make test-noise` | noise of the test path at the comparator input, from .noise |
| `make crossings` | the crossed-corner table doc/crossings.rst (outside CI) |
| `make layout`, `make extract` | the seven drawn blocks in build/gds, their merged extracted netlists |
| `make rules` | the project's own LU.b and wide-metal spacing check |
| `make plots`, `make datasheet-plots` | layout pictures, and the datasheet's curves from the last sign-off run and sweeps |
| `make sizing` | the sizing table doc/sizing.rst |

The build needs ngspice 45 (with its Verilator code-model generator
`ngspice vlnggen`), Verilator, Icarus Verilog, OpenVAF, OpenROAD with Yosys
and OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout with
its Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3), Python 3
with NumPy, pytest and the klayout module, and the IHP SG13G2 PDK under
`$PDK_ROOT`. The datasheet plots also need matplotlib, which CI does not
use. `.ci/run` installs the system and Python packages and then calls
`make check`.

The sign-off is made by the command `signoff`, which the project needs and
does not contain. Only its last line `SIGNOFF PASS` means signed off. While
a failing row stands in `signoff/pending`, the last line is `SIGNOFF OPEN`.

## 4. Files

The project is laid out as follows.

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per leaf block, top level nyagnss_lna.spice |
| rtl/ | sequencer in SystemVerilog and its ngspice co-simulation wrapper |
| model/ | Verilog-A model (nyagnss_lna.va), its view with the macro's pins, the fit (lna_fit.py) and the model sweeps |
| flow/ | the stock OpenROAD flow of the sequencer: configuration, constraints and run_flow.py |
| layout/ | draw_core.py (the seven drawn blocks), merge_fingers.py (extracted fingers back into schematic devices), check_rules.py (LU.b and wide-metal spacing), plot_layout.py |
| benches/ | ngspice decks, command benches, the measurement module and the macro's shared bench set (macro.toml) |
| design/ | sizing script of the signal path, crossed-corner configuration and its table writer, datasheet plots |
| signoff/ | macro configuration, one configuration per drawn block, copy of the specification limits, pending list |
| tests/ | pytest tests, project inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, design notes, sizing table, crossed corners, plots |
