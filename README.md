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

Blocks marked (D) are to be drawn in the core. Ls and Ld are lumped Q-10
models outside the core, and Lg (Q 30) is on the board.

```
 50 ohm    Lg (board, Q 30)                          vdd pin (1 nH, 0.5 ohm package)
 rf ------[Lg]------ rf_in --[Cdc]--+-- g1                |
                                    |               rail_filter (rppd, cap_cmim)
 test_rf --+-- tone_injector -------+                     | vdd_lna
 (50 ohm)  |   (series and shunt    |               Ld (Q 10) || Rload (rppd)
           |    sg13_lv switches)   |                     |
           |   bias_replica (D) ----+ (rhigh feed)        |
           |   lna_core (D): M1 gate g1, M2 gate vdd_lna -+-- rf_out --> 1 pF mixer gate
           |   Ls (Q 10) to vss                           |
           +-- ref_attenuator --> detector_pair (D) <-----+
                                    ref        out
                                      \        /
                                    comparator (D) -- cmp --> lna_sequencer --> pass, done
                                                                clk, test_en, test_start
```

## 2. Results

The figures below come from `signoff run signoff/nyagnss_lna.toml` on
2026-12-24, simulated on the schematic (no layout is extracted yet). Worst is
taken over the four corners tt, ss_hot, ss_cold and ff_cold unless the row
names one corner.

| row | limit | worst | where | source |
|---|---|---|---|---|
| voltage gain at 1.575 GHz, Vs/2 to the 1 pF loaded output | >= 14 dB | 20.34 dB | ff_cold | schematic, AC |
| noise figure at 1.575 GHz, from .noise | <= 4.0 dB | 1.17 dB | ss_hot | schematic, .noise |
| largest S11, 1.565 to 1.585 GHz | <= -7 dB | -20.0 dB | ss_cold | schematic, AC |
| signal gain less supply-pin gain | >= 20 dB | 33.6 dB | ff_cold | schematic, AC |
| smallest Rollett K, 0.1 to 10 GHz | > 1 | 1.10 | ss_cold | schematic, S-parameters |
| largest \|Delta\|, 0.1 to 10 GHz | < 1 | 0.94 | ss_cold | schematic, S-parameters |
| supply current, normal mode | <= 9 mA | 5.39 mA | tt | schematic, transient |
| whole macro gain, rippled supply, sequencer idle | >= 14 dB | 20.24 dB | ff_cold | schematic, transient |
| clock cycles from test_start to DONE | <= 32 | 28 | every corner | schematic, transient with d_cosim |
| PASS of the healthy amplifier | 1 | 1 | every corner | schematic, transient with d_cosim |
| PASS with the gain cut to 8 dB | 0 | 0 | every corner | schematic, transient with d_cosim |
| gain of the cut amplifier | 7.8 to 8.0 dB | 7.90 to 7.92 dB | every corner | schematic, AC |
| flip gain, 16 mismatch samples | 9 to 13 dB | 10.33 to 11.29 dB | tt | schematic, transient and AC |
| 3 sigma spread of the flip gain | <= 1.5 dB | 0.67 dB, listed in pending | tt | schematic, from the run's mean - 3 sigma and mean + 3 sigma |
| model gain agreement | <= 1 dB | not built | | |
| sequencer bench, reset test, flow slack and routing | | not built | | |
| IIP3 (stretch) | >= -12 dBm | not built | | |
| noise figure at typical (stretch) | <= 3.0 dB | 1.00 dB | tt | schematic, .noise |

The last line of the run is `SIGNOFF OPEN`, because the rows that are not
built and the spread row stand in `signoff/pending`.

## 3. Set-up

Two commands are needed. The first builds the sequencer's co-simulation
library, runs the sign-off and prints the table of results. The second runs
the project's own tests and then the sign-off.

```
make
make check
```

The build needs ngspice 45 (with its Verilator code-model generator
`ngspice vlnggen`), Verilator, Python 3 with NumPy and pytest, and the IHP
SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs
the system and Python packages and then calls `make check`.

The sign-off is made by the command `signoff`, which the project needs and
does not contain. Only its last line `SIGNOFF PASS` means signed off. While
any row stands in `signoff/pending`, the last line is `SIGNOFF OPEN`.

## 4. Files

The project is laid out as follows.

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per leaf block, top level nyagnss_lna.spice |
| rtl/ | sequencer in SystemVerilog and its ngspice co-simulation wrapper |
| layout/ | draw_core.py (the four drawn blocks), merge_fingers.py (extracted fingers back into schematic devices), check_rules.py (LU.b and wide-metal spacing), plot_layout.py |
| benches/ | ngspice decks, command benches, the measurement module and the macro's shared bench set (macro.toml) |
| design/ | sizing script of the signal path; crossed-corner configuration and its table writer |
| signoff/ | macro configuration, one configuration per drawn block, copy of the specification limits, pending list |
| tests/ | pytest tests, project inputs in cases/, planted faults in faults/ |
| doc/ | design review, design notes, sizing table, crossed corners, layout plots |
