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

RESULTS_TABLE

## 3. Set-up

Two commands are needed. The first builds the sequencer's co-simulation
library, runs the sign-off and prints the table of results. The second runs
the project's own tests and then the sign-off.

```
make
make check
```

The build needs ngspice 45, Verilator, Icarus Verilog, Yosys, Python 3 with
NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs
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
| benches/ | ngspice decks, command benches and the measurement module |
| design/ | sizing script of the signal path |
| signoff/ | configuration, copy of the specification limits, pending list |
| tests/ | pytest tests, project inputs in cases/, planted faults in faults/ |
| doc/ | design review, design notes, sizing table |
