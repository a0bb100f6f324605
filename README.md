<!-- ---------------------------------------------------------------------------
     README.md    nyagnss-lna, L1 LNA macro with built-in gain test
     ------------------------------------------------------------------------ -->

# nyagnss-lna

nyagnss-lna is a 1.575 GHz GPS L1 low-noise amplifier hard macro in IHP SG13G2.
It is an inductively degenerated cascode common-source stage, biased by a
replica mirror from a 50 uA reference, with an rppd resistor across the load
inductor that sets the gain. Two logic pins set its mode: enable low powers it
down to under 1 uA, and gain_low high steers part of the signal current away
from the load for about 10 dB less gain. A built-in go/no-go test injects the
tester's -20 dBm tone into the amplifier input and compares the output, through
one square-law detector, with the tone itself, through a capacitive attenuator
and a matched second detector. A comparator and a small sequencer turn the
result into PASS and DONE, so the production tester needs no RF probe on the
output; test_en forces the amplifier on and in high gain for the test.
rf_in and test_rf, the two pins that are pads of the chip, each carry the
kit's 2 kV ESD diode pair in the macro, and the input match is centred with
the pair and a 72 fF chip pad in place.

## 1. Block diagram

Blocks marked (D) are drawn by layout/draw_core.py, and layout/draw_macro.py
assembles them into one drawn cell, lna_macro; every kit device of the
macro sits in one of them. Ls and Ld are lumped Q-10 models outside the
macro, Lg (15 nH, Q 30) is on the board, and the sequencer is a routed
block placed beside the macro.

```
 50 ohm    Lg 15 nH (board, Q 30)                     vdd pin (1 nH, 0.5 ohm package)
 rf ------[Lg]------ rf_in --+-- rf_esd (D)                |
                             |                       rail_filter (D): 12.7 ohm rppd,
 test_rf --+-- tone_injector (D) ---+ g1                  8 x 7.5 pF cap_cmim
 (50 ohm)  |   (series and shunt    |                      | vdd_lna
 rf_esd (D)|    switches, Cinj)     |                Ld 7 nH (Q 10)
           |   bias_replica (D) ----+ (rhigh feed, fast-start switches)
           |   lna_core (D): Cdc, M1 gate g1, M2 gate vcasc,
           |                 M2s gate vsteer, Rload ------- rf_out --> 1 pF mixer gate
           |   Ls 1.2 nH (Q 10) to vss                     |
           +-- ref_attenuator (D) --> detector_pair (D) <--+
                                       ref        out
                                         \        /
                                       comparator (D) -- cmp --> lna_sequencer --> pass, done
                                                                   clk, test_en, test_start
 enable, gain_low, test_en --> mode_control (D) --> vcasc, vsteer, fast-start pulse, ibias switch
```

## 2. Results

The macro is one drawn cell, lna_macro, of 511 by 406 um (0.207 mm2). The
picture below is made from the GDS that `make` builds (layout/plot_layout.py,
`make plots`); no GDS or LEF is committed. The input is at the west edge
with its ESD pair beside it, rf_out and vdd_lna (the two ends of Ld) at the
east edge, test_rf with its ESD pair at the east edge too, src and vss at
the south edge, and the sequencer's four nets at the east edge beside the
comparator (doc/datasheet.rst, sections 9 and 10).

![lna_macro](doc/plots/lna_macro.png)

The figures below come from the CI run of commit 644f323 (`.ci/run` on a
clean clone, 2026-12-25), which ran `signoff run` on every configuration in
signoff/. Every bench of the macro simulated lna_macro from its extracted
netlist: Magic's extraction of the whole macro but its two ESD pairs, with
each device's fingers merged back, every wiring capacitance and Magic's
pre_layout=0 kept, and the matching dummies whose four terminals share one
rail left out, joined with each pair's own netlist (the kit's ESD devices
and Magic's wiring capacitance of the pair), because Magic draws no device
for the kit's ESD diodes ("extracted macro" below). Every bench of the
macro has the chip's bondpad at rf_in and at test_rf as 72 fF to vss, and
Lg is 15 nH. The model bench's detector fit places the four test blocks
alone, each from its own merged extraction. The Q-10 inductors and the
sequencer's standard cells are simulated from their SPICE netlists;
because of those cells signoff marks the rows "met on the schematic".
Worst is taken over the four corners tt, ss_hot, ss_cold and ff_cold
unless the row names one corner. In these rows enable is high and
gain_low low.

| row | limit | worst | where | netlist | bench |
|---|---|---|---|---|---|
| voltage gain at 1.575 GHz, Vs/2 to the 1 pF loaded output | >= 14 dB | 17.55 dB | ff_cold | extracted macro | sp, AC |
| noise figure at 1.575 GHz, from .noise | <= 4.0 dB | 1.24 dB | ss_hot | extracted macro | noise, .noise |
| largest S11, 1.565 to 1.585 GHz | <= -7 dB | -18.4 dB | ss_hot | extracted macro | sp, AC |
| signal gain less supply-pin gain | >= 20 dB | 28.0 dB | ff_cold | extracted macro | sp, AC |
| smallest Rollett K, 0.1 to 10 GHz | > 1 | 12.31 | ff_cold | extracted macro | sp, S-parameters |
| largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.931 | ss_cold | extracted macro | sp, S-parameters |
| supply current, normal mode | <= 9 mA | 5.27 mA | tt | extracted macro | current, transient |
| whole macro gain, rippled supply, sequencer idle | >= 14 dB | 17.39 dB | ff_cold | extracted macro | tran, transient with d_cosim |
| clock cycles from test_start to DONE | <= 32 | 28 | every corner | extracted macro | testmode, transient with d_cosim |
| PASS of the healthy amplifier | 1 | 1 | every corner | extracted macro | testmode, transient with d_cosim |
| PASS with the gain cut to 8 dB | 0 | 0 | every corner | extracted macro | testmode, transient with d_cosim |
| gain of the cut amplifier | 7.8 to 8.0 dB | 7.90 to 7.94 dB | every corner | extracted macro | testmode, AC |
| flip gain, 16 mismatch samples | 9 to 13 dB | 10.04 to 11.51 dB | tt | extracted macro | threshold, transient and AC |
| standard deviation of the flip gain | <= 0.5 dB | 0.37 dB | tt | extracted macro | threshold, 16 samples |
| model gain against transistors at 1.575 GHz | <= 1 dB | 0.059 dB | ss_hot | model and extracted macro | model, AC |
| model input P1dB against transistors (project row) | <= 1 dB | 0.180 dB | ss_hot | model and extracted macro | model, transients |
| failed checks of the sequencer bench around the model (46 checks) | 0 | 0 | tt fit | model, d_cosim | logic |
| outputs unknown after reset | 0 | 0 | | RTL, Icarus | logic |
| worst setup / hold slack, slow and fast, 5% derate | >= 0 ns | 39.0 / 0.116 ns | | routed sequencer | flow, stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | routed sequencer | flow |
| IIP3 at -40 dBm per tone (stretch) | >= -12 dBm | -0.47 dBm | tt | extracted macro | iip3, two-tone transient |
| noise figure at typical (stretch) | <= 3.0 dB | 1.06 dB | tt | extracted macro | noise, .noise |

The modes are the project's own rows, in signoff/nyagnss_lna_modes.toml, at
the four corners above and at ff_hot (ff, 1.32 V, 85 C, bcs), where leakage
peaks. They come from the same CI run, on the same extracted macro; the
standby and turn-off rows count the supply and the ibias pin together, with
the 50 uA from a PMOS mirror.

| row | limit | worst | where | netlist | bench |
|---|---|---|---|---|---|
| supply and ibias pin current, enable low | <= 1 uA | 0.515 uA | ff_hot | extracted macro | power_down, operating point |
| supply and ibias pin current 1 us after enable falls | <= 1 uA | 0.527 uA | ff_hot | extracted macro | power_down, transient |
| gain within 0.5 dB of its final value, after enable rises | <= 1 us | 0.371 us | ss_cold | extracted macro | turn_on, transient with a tone |
| gain step, high gain less low gain | 8.5 to 11.5 dB | 10.20 to 10.55 dB | ss_hot, ff_hot | extracted macro | gain_step, AC |
| gain with test_en high, enable low, gain_low high, against high gain | <= 0.1 dB | 0.00028 dB | ff_cold | extracted macro | gain_step, AC |
| S11 in low gain, 1.565 to 1.585 GHz | <= -7 dB | -11.9 dB | ff_hot | extracted macro | sp, AC |
| Rollett K in low gain, 0.1 to 10 GHz | > 1 | 14.40 | ss_hot | extracted macro | sp, S-parameters |
| \|Delta\| in low gain, 0.1 to 10 GHz | < 1 | 0.927 | ss_cold | extracted macro | sp, S-parameters |
| noise figure in low gain | <= 6 dB | 5.20 dB | ff_hot | extracted macro | noise, .noise |
| model gain against transistors in low gain | <= 1 dB | 0.059 dB | ss_hot | model and extracted macro | model_low_gain, AC |

The last line of every configuration's run is `SIGNOFF PASS`, and
signoff/pending is empty. The six planted faults (a coupling capacitor and
a load resistor a decade off, each patched into the schematic and the
layout script and re-extracted with the macro, a dropped substrate tie,
PASS formed from the tone-on decision alone, the vcasc switch driven from
the wrong polarity of the power state, and the comparator's ground bridges
left out of the macro) were each caught. The datasheet,
doc/datasheet.rst, gives every figure with its run, the modes with their
turn-on and turn-off curves, the tester procedure and thresholds, the
model's fitted parameters at each corner in both gains and its sweeps.
The crossed corners (fast and hot at low supply, slow and hot with bcs
passives, fast and cold with wcs passives, and the skewed sf and fs) and
the flip gain without mismatch at all nine corners are in doc/crossings.rst,
made by `make crossings` (run of 2026-12-25 on the same design, extracted
outside CI, in high gain); every row there is met. There S11 is at most
-16.99 dB (ss_hot_bcs), K at least 10.14 (ff_cold_wcs), and the flip gain
without mismatch lies from 10.16 dB (ff_cold_wcs) to 11.87 dB
(ss_hot_bcs). The datasheet also gives S11 and the noise figure against
the pad's capacitance and Lg's tolerance, the flip gain against the
tester's tone level, the intercept against level, compression and a
1.71 GHz blocker, each from its make target on the same design.

The drawn macro and each drawn block have a configuration of their own
with DRC, LVS and one row at tt, ss_hot and ff_cold, the macro's with its
LEF abstract checked too. In the same CI run all ten gave `SIGNOFF PASS`.
signoff's LVS matches the macro and rf_esd with the kit's KLayout deck,
which knows the ESD devices, and the others with Magic and netgen. These
rows simulate Magic's netlist of the cell, a device per finger, so the
macro's gain row reads about 2.2 dB under the merged netlist of the rows
above (doc/datasheet.rst, section 9.1):

| cell | size | LVS | DRC | row | worst | limit |
|---|---|---|---|---|---|---|
| lna_macro | 511.0 x 406.0 um | 129 devices, 15 ports match; LEF: 15 pins, all metal under PIN or OBS | no violation | gain at 1.575 GHz, whole macro extracted | 15.54 dB | >= 14 dB |
| rf_esd | 24.9 x 37.1 um | 2 devices, 3 ports match | no violation | load of one pair at 0 V, 1.575 GHz | 77.5 to 84.0 fF | 70 to 92 fF |
| lna_core | 120.8 x 41.1 um | 6 devices, 8 ports match | no violation | core gain in its own bench | 16.91 dB | >= 14 dB |
| bias_replica | 57.8 x 48.2 um | 7 devices, 5 ports match | no violation | core current | 5.22 to 5.51 mA | 4.5 to 6.5 mA |
| rail_filter | 292.8 x 162.9 um | 9 devices, 3 ports match | no violation | attenuation from vdd to vdd_lna at 1.575 GHz | 16.12 dB | >= 12 dB |
| tone_injector | 84.9 x 23.9 um | 6 devices, 6 ports match | no violation | tone at g1, test mode over normal mode | 46.23 dB | >= 40 dB |
| tone_injector | | | | tone at g1 in test mode | 17.39 to 20.21 mV | 15.5 to 22.8 mV |
| ref_attenuator | 39.6 x 85.8 um | 2 devices, 3 ports match | no violation | ratio k_ref | 0.786 to 0.857 | 0.77 to 0.87 |
| detector_pair | 224.0 x 132.5 um | 33 devices, 7 ports match | no violation | detector difference at equal tones, output 160.4 degrees ahead | 0.110 mV | -0.14 to 0.14 mV |
| comparator | 155.2 x 188.6 um | 29 devices, 6 ports match | no violation | decision offset | -0.064 mV | -0.3 to 0.3 mV |
| mode_control | 208.0 x 71.9 um | 33 devices, 12 ports match | no violation | fast-start pulse after enable rises | 174 to 271 ns | 120 to 400 ns |

The block pictures below are made by layout/plot_layout.py (`make plots`)
from the GDS that `make layout` draws; no GDS is committed.

| lna_core | bias_replica | tone_injector |
|---|---|---|
| ![lna_core](doc/plots/lna_core.png) | ![bias_replica](doc/plots/bias_replica.png) | ![tone_injector](doc/plots/tone_injector.png) |
| **ref_attenuator** | **rail_filter** | **detector_pair** |
| ![ref_attenuator](doc/plots/ref_attenuator.png) | ![rail_filter](doc/plots/rail_filter.png) | ![detector_pair](doc/plots/detector_pair.png) |
| **comparator** | **mode_control** | **rf_esd** |
| ![comparator](doc/plots/comparator.png) | ![mode_control](doc/plots/mode_control.png) | ![rf_esd](doc/plots/rf_esd.png) |

CI (`.ci/run` on a clean clone of this repository, 8 cores, with an empty
HOME) took 24.4 minutes of wall time and 128.5 CPU minutes in all in the
run of commit 644f323 (user and system time of the run, from
/usr/bin/time), against the limits of 30 minutes and 150 CPU minutes.
The run of commit 52c25f7, with the same figures in every values.csv of
the macro's configurations, took 28.0 minutes and 148.5 CPU minutes on
the same machine, its threshold samples 22 % slower, so the margin to
the CPU limit is thin. The run before the ESD pairs took 19.2 minutes
and 105.5 CPU minutes; the diodes and the pads slow every transient of
the macro. The threshold and testmode benches take most of it, then the
whole-macro transients and the model fits at four corners; the drawn
macro's configuration takes under a minute, its planted fault included.
On 2 cores the run would take about an hour; that is an estimate from the
CPU time, not a run.

The model (model/nyagnss_lna.va, compiled with OpenVAF) is fitted at each
corner by benches/model.py from AC, .noise and short transients of the
blocks, in both gains, and carries the compression, detector-transfer and
two-tone sweeps (`make compression`, `make detector-transfer`, `make iip3`).
The sequencer goes through the kit's stock OpenROAD flow by
flow/run_flow.py (`make flow`).

## 3. Set-up

Two commands are needed. The first builds the sequencer's co-simulation
library, draws and extracts the nine blocks and the macro, writes the
macro's LEF abstract, runs the sign-off of every configuration and prints
the tables of results. The second also runs the
project's own tests and its layout rule script before the sign-off.

```
make
make check
```

Other targets:

| target | what it does |
|---|---|
| `make model` | compiles model/nyagnss_lna.va with OpenVAF into build/model |
| `make flow` | the sequencer through the stock OpenROAD flow, slow and fast corners with a 5% derate |
| `make sequencer` | the routed sequencer block for the top level: GDS, abstract LEF and DEF in build/sequencer, and its pin table |
| `make logic` | the sequencer's self-checking bench around the model, and its Icarus reset test |
| `make iip3` | two-tone intercept and IM3 slope on transistors at -45 to -25 dBm per tone (5 dB steps) at tt, ss_hot and ff_cold, and on the model fitted at tt |
| `make blocker` | the level of a 1.71 GHz blocker that lowers the gain of a -50 dBm carrier by 1 dB, at tt, ss_hot and ff_cold |
| `make pad-sweep` | S11 and noise figure at tt against the chip pad (30 to 100 fF) and against Lg within 5 % |
| `make tone-sweep` | flip gain at tt without mismatch against the tester's tone level, -26 to -14 dBm |
| `make compression` | gain against input level on the model fitted at tt |
| `make detector-transfer` | detector difference against output level on the model at the tt, ss_hot and ff_cold fits |
| `make test-noise` | noise of the test path at the comparator input, from .noise |
| `make crossings` | the crossed-corner table doc/crossings.rst (outside CI) |
| `make layout`, `make extract` | the nine drawn blocks and lna_macro in build/gds, their merged extracted netlists (rf_esd and the macro's pairs by layout/esd_netlist.py) |
| `make lef` | the macro's LEF abstract build/lef/lna_macro.lef (layout/write_lef.py) |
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
| ip/ | one hand-written SPICE subcircuit per leaf block, the drawn macro lna_macro.spice (instances only), top level nyagnss_lna.spice |
| rtl/ | sequencer in SystemVerilog and its ngspice co-simulation wrapper |
| model/ | Verilog-A model (nyagnss_lna.va), its view with the macro's pins, the fit (lna_fit.py) and the model sweeps |
| flow/ | the stock OpenROAD flow of the sequencer: configuration, constraints, pin sides, run_flow.py, and pin_table.py for the pin tables of the datasheet |
| layout/ | draw_core.py (the nine drawn blocks), draw_macro.py (lna_macro from the blocks), merge_fingers.py (extracted fingers back into schematic devices, through the macro's hierarchy), esd_netlist.py (netlists of the cells with the kit's ESD diodes) and macro_bare.toml (its extraction of the macro without them), write_lef.py (LEF abstract), check_rules.py (LU.b and wide-metal spacing), plot_layout.py |
| benches/ | ngspice decks, command benches, the measurement module, the macro's shared bench set (macro.toml) and the macro's and test blocks' extracted netlists (cells.toml) |
| design/ | sizing script of the signal path, crossed-corner configuration and its table writer, datasheet plots |
| signoff/ | macro configuration, modes configuration, the drawn macro's configuration, one configuration per drawn block, copy of the specification limits, pending list |
| tests/ | pytest tests, project inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, design notes, sizing table, crossed corners, plots |
