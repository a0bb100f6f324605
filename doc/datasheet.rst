..
   ---------------------------------------------------------------------------
   datasheet.rst    nyagnss-lna, L1 LNA macro with built-in gain test
   ---------------------------------------------------------------------------

nyagnss-lna datasheet
=====================

1. Description
--------------

nyagnss-lna is a 1.575 GHz GPS L1 low-noise amplifier hard macro in IHP
SG13G2. The signal path is an inductively degenerated cascode common-source
stage (M1 and M2, sg13_lv_nmos, 480/0.13 um) biased by a replica current
mirror from a 50 uA reference. An rppd resistor across the load inductor
lowers the tank Q below 1 and sets the gain near 21 dB. The load rail is fed
through a local rppd and cap_cmim filter (12.7 ohm, 60 pF) from the supply
that the receiver's baseband DSP shares.

A built-in go/no-go test lets the production tester check the gain through
a clocked pin pair, with no RF probe on the output. The tester's -20 dBm
tone is injected into the amplifier input through a switched 568 fF
capacitor, and the amplified tone is compared with the tone itself, taken
through a fixed capacitive attenuator, in a pair of matched square-law
detectors. A comparator and a small sequencer turn a tone-on and a tone-off
decision into PASS and DONE. The threshold is a ratio of capacitors and
matched devices, so nothing is trimmed.

Figure 1 is the block diagram. Blocks marked (D) are drawn, and every kit
device of the macro sits in one of them. Lg is on the board, and Ls and Ld
are lumped Q-10 inductors outside the drawn blocks.

::

    50 ohm   Lg 20 nH (board, Q 30)                     vdd pin (1 nH, 0.5 ohm package)
    rf ------[Lg]------ rf_in --+                             |
                                |                       rail_filter (D): 12.7 ohm, 60 pF
    test_rf --+-- tone_injector (D) ---+ g1                   | vdd_lna
    (50 ohm)  |   (series and shunt    |                Ld 7 nH (Q 10)
              |    switch, Cinj 568 fF)|                      |
              |   bias_replica (D) ----+ (rhigh feed)         |
              |   lna_core (D): Cdc 2 pF, M1 gate g1, M2 gate vdd_lna, Rload -- rf_out --> 1 pF
              |   Ls 0.7 nH (Q 10) to vss                     |
              +-- ref_attenuator (D) --> detector_pair (D) <--+
                                          ref        out
                                            \        /
                                          comparator (D) -- cmp --> lna_sequencer --> pass, done
                                                                      clk, test_en, test_start

2. Ports
--------

The macro has the ports below. Logic levels are vss and vdd.

==========  =========  ==========================================================
port        direction  function
==========  =========  ==========================================================
rf_in       input      RF input, after the off-chip gate inductor
rf_out      output     RF output to the mixer gate (1 pF), DC at the load rail
test_rf     input      test tone, terminated on chip in 50 ohm
ibias       input      50 uA reference current, sunk by the macro
clk         input      20 MHz clock
test_en     input      high enables the test blocks, low resets the sequencer
test_start  input      a rising edge starts one test
pass        output     1 when the gain is above the test threshold, valid while done is high
done        output     1 when a test has finished
vdd, vss    supply     1.08 to 1.32 V through the package
==========  =========  ==========================================================

3. Operating conditions
-----------------------

Every figure of this datasheet holds under the conditions below. The
supply and the reference must rise together, because a reference applied
ahead of vdd drives the bias feed above the supply.

=================================  =================================================
condition                          value
=================================  =================================================
supply                             1.08 to 1.32 V, through 1 nH and 0.5 ohm
temperature                        -40 to 85 C
reference current                  50 uA into ibias
RF source                          50 ohm, through a 20 nH board inductor of Q 30
load                               1 pF mixer gate
clock                              20 MHz, 1 ns edges
test tone                          -20 dBm at 1.575 GHz from 50 ohm (31.6 mV peak at the pin)
corners signed off                 tt (1.20 V, 27 C), ss_hot (ss, 1.08 V, 85 C, wcs),
                                   ss_cold (ss, 1.08 V, -40 C, wcs), ff_cold (ff, 1.32 V,
                                   -40 C, bcs)
=================================  =================================================

4. Electrical characteristics
-----------------------------

The table below gives each figure of the specification with its worst
value over the four corners, and the project's own row on the model's
compression. All of them come from one sign-off run,
`signoff run signoff/nyagnss_lna.toml` in the CI run of 2026-12-24 (`.ci/run`
on a clean clone), in which all seven drawn blocks (lna_core,
bias_replica, rail_filter, tone_injector, ref_attenuator, detector_pair,
comparator) were simulated from their merged extracted netlists and the
Q-10 inductors and the sequencer's standard cells from their SPICE
netlists. The noise figure comes from ngspice's .noise analysis with a
noiseless 50 ohm source, taken against 4kTR at 290 K, and includes the
losses of Lg, Ls and Ld.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - figure
     - limit
     - worst
     - where
     - netlist
     - bench
   * - voltage gain at 1.575 GHz, Vs/2 to the loaded output
     - >= 14 dB
     - 20.69 dB
     - ff_cold
     - extracted blocks
     - sp, AC
   * - noise figure at 1.575 GHz, from .noise
     - <= 4.0 dB
     - 1.17 dB
     - ss_hot
     - extracted blocks
     - noise, .noise
   * - noise figure at tt (stretch)
     - <= 3.0 dB
     - 1.00 dB
     - tt
     - extracted blocks
     - noise, .noise
   * - largest S11, 1.565 to 1.585 GHz
     - <= -7 dB
     - -21.7 dB
     - ff_cold
     - extracted blocks
     - sp, AC
   * - signal gain less supply-pin gain
     - >= 20 dB
     - 33.6 dB
     - ff_cold
     - extracted blocks
     - sp, AC
   * - smallest Rollett K, 0.1 to 10 GHz
     - > 1
     - 1.182
     - ss_cold
     - extracted blocks
     - sp, S-parameters
   * - largest abs(Delta), 0.1 to 10 GHz
     - < 1
     - 0.944
     - ss_hot
     - extracted blocks
     - sp, S-parameters
   * - supply current, normal mode
     - <= 9 mA
     - 5.36 mA
     - tt
     - extracted blocks
     - current, transient
   * - whole macro gain, rippled supply, sequencer idle
     - >= 14 dB
     - 20.50 dB
     - ff_cold
     - extracted blocks
     - tran, transient with d_cosim
   * - clock cycles from test_start to done
     - <= 32
     - 28
     - every corner
     - extracted blocks
     - testmode, transient with d_cosim
   * - pass of the healthy amplifier
     - 1
     - 1
     - every corner
     - extracted blocks
     - testmode
   * - pass with the gain cut to 8 dB
     - 0
     - 0
     - every corner
     - extracted blocks
     - testmode
   * - gain of the cut amplifier
     - 7.8 to 8.0 dB
     - 7.91 to 7.92 dB
     - every corner
     - extracted blocks
     - testmode, AC
   * - flip gain, 16 mismatch samples
     - 9 to 13 dB
     - 10.37 to 11.40 dB
     - tt
     - extracted blocks
     - threshold
   * - standard deviation of the flip gain
     - <= 0.5 dB
     - 0.34 dB
     - tt
     - extracted blocks
     - threshold
   * - model gain against transistor gain at 1.575 GHz
     - <= 1 dB
     - 0.097 dB
     - ss_hot
     - model and extracted blocks
     - model
   * - model input P1dB against the transistors' (project row)
     - <= 1 dB
     - 0.134 dB
     - tt
     - model and extracted blocks
     - model
   * - input IIP3 at -40 dBm per tone (stretch)
     - >= -12 dBm
     - +6.9 dBm
     - tt
     - extracted blocks
     - iip3, two-tone transient

Figure 2 shows the gain and S11 over the band at the four corners
(doc/plots/gain_s11.png), and Figure 3 the noise figure from 1.45 to
1.70 GHz (doc/plots/noise_figure.png). Both are drawn by
design/datasheet_plots.py from the sp and noise runs of the same sign-off
run.

.. image:: plots/gain_s11.png
.. image:: plots/noise_figure.png

The two-tone intercept of the sign-off row is taken at tt with two tones
at 1.570 and 1.580 GHz of -40 dBm each and one set 5 dB above. `make iip3`
of 2026-12-24 repeats it on the same extracted netlists at three levels per
tone and three corners; the table below gives the input intercept and the
slope of the third-order products in dB per dB.

==================  ================  ================  ================
level per tone      tt                ss_hot            ff_cold
==================  ================  ================  ================
-40 dBm             +6.93 dBm, 2.80   +3.62 dBm, 3.10   +1.34 dBm, 2.86
-30 dBm             +6.58 dBm, 3.27   +2.03 dBm, 4.78   +2.48 dBm, 2.48
-25 dBm             +5.91 dBm, 7.21   -2.45 dBm, 4.37   +3.77 dBm, 6.10
==================  ================  ================  ================

At tt and ss_hot the products rise faster than 3:1 from -30 dBm up and
the intercept falls as the level rises, most at ss_hot; at ff_cold it
rises from +1.3 to +3.8 dBm. Every figure lies above the -12 dBm of the
specification.

5. Built-in test
----------------

5.1 Sequence
~~~~~~~~~~~~

test_en low holds the sequencer in reset, opens both injector switches and
turns the detector and comparator tails off, so the test blocks draw no
current in normal mode. After test_en rises, the reset is released on the
second clock edge. A rising edge of test_start, synchronised by two flops,
starts one test and clears done and pass. The table below gives the phases
of one test in clock cycles of 50 ns.

=======================  ======  ================================================
phase                    cycles  action
=======================  ======  ================================================
start detection          3       two synchroniser flops and the edge detector
warm-up                  4       detector and comparator tails on, both switches open
tone on                  8 + 2   series switch closed; the decision is sampled in the last cycle
break                    1       both switches open, so their drivers never overlap
tone off                 8 + 2   shunt switch closed; the decision is sampled in the last cycle
done                     0       done rises with pass = tone-on decision and not tone-off decision
=======================  ======  ================================================

done rises 28 cycles after the test_start edge at every corner (sign-off
row test_done_cycles, limit 32). A dead tone, a comparator stuck at either
level or a gain below the threshold gives pass = 0. test_en falling during
a test opens both switches and clears pass and done at once, without a
clock. A test_start held high while test_en rises starts no test, because
the edge detector leaves reset as if test_start had already been high.

5.2 Tester procedure
~~~~~~~~~~~~~~~~~~~~

The tester must:

1. raise test_en and apply the -20 dBm tone to test_rf, and leave both on
   for the whole test;
2. let at least 3 rising clock edges pass with test_start low after test_en
   rises, then raise test_start and hold it high for at least one clock
   period (a shorter pulse can fall between two clock edges and be missed);
3. wait until done has been seen low and then high, or count 32 clock
   cycles from the test_start edge, because done stays high from an
   earlier test until the new edge is detected;
4. read pass while done is high and test_en is still high.

A part passes when pass = 1. A second test needs a new rising edge of
test_start, and test_en low ends the test mode.

5.3 Thresholds
~~~~~~~~~~~~~~

The gain at which pass turns from 0 to 1 (the flip gain) is set by Cinj
against the gate node and by the attenuator's ratio. The table below gives
it without mismatch at every locked corner and at the crossed corners
(`make crossings`, doc/crossings.rst, run of 2026-12-24 on the extracted
blocks).

===========  ==============
corner       flip gain (dB)
===========  ==============
tt           10.85
ss_hot       11.66
ss_cold      10.87
ff_cold      10.32
ff_hot_low   11.43
ss_hot_bcs   11.76
ff_cold_wcs  10.30
sf           10.81
fs           10.86
===========  ==============

With mismatch, 16 fixed-seed samples at tt gave flips from 10.37 to
11.40 dB with a standard deviation of 0.34 dB (sign-off rows
test_threshold and test_threshold_spread of section 4, Figure 4, extracted
blocks). The threshold bench holds the tone-on state and reads the
decision at the sequencer's sampling time; near the flip the full
sequence and this bench differ by up to 0.5 dB, because the comparator's
gain stage is still switching at the deciding sample. The tester's guard
band takes the corner spread, 3 sigma of mismatch and that 0.5 dB together:
a part reads pass = 1 only if its gain is above 8.8 dB (10.30 dB less
3 sigma and 0.5 dB), and every part with a gain above 13.3 dB (11.76 dB
plus 3 sigma and 0.5 dB) reads pass = 1. A part that meets the
specification (at least 14 dB) therefore always passes, and a part under
8.8 dB, such as the part cut to 8 dB of the sign-off row test_flags_cut,
always fails.

.. image:: plots/flip_samples.png

5.4 Noise of the test path
~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the test path is an estimate from .noise. With
the detectors and the comparator biased and the tones off, the noise at
the comparator's first stage, referred back to the detector difference by
that stage's gain (14.1) and integrated from 1 kHz to 10 GHz, is
138 uV rms (`make test-noise` of 2026-12-24, tt, detector pair and
comparator extracted). Near the flip the detector difference moves about
2.2 mV per dB of gain (the model's detector transfer at tt, section 6),
so this noise moves the flip gain by about 0.06 dB rms, small against the
0.34 dB sigma of mismatch. The amplifier's own output noise, folded down
by the tone in the square-law detector, adds about 2 nV per root hertz at
the detector difference by hand (2 k_det A_out times 2.2 nV per root hertz
at rf_out), some 5 uV over the comparator's bandwidth, which is
negligible. Neither figure is a periodic noise analysis.

5.5 Faults that the test does not catch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test compares the amplified tone with a reference taken from the same
tone, so it catches a loss of gain, a dead tone and a stuck comparator.
It does not catch the test-circuit faults below.

=============================================  ================================================
fault                                          what the test reports
=============================================  ================================================
broken reference path (attenuator open or      the tone-on decision reads 1 and the tone-off
reference detector input open)                 decision follows the sign of the random offset,
                                               so about half of such parts pass
gain above the specification                   pass = 1; the test has no upper threshold
noise figure, match or linearity               not measured by the test
=============================================  ================================================

6. Model
--------

model/nyagnss_lna.va is a Verilog-A model of the macro seen from its pins,
compiled with OpenVAF (`make model`). It holds the coupling capacitor and a
series RLC gate branch (c_dc, r_in, l_in, c_in), a transconductance
gm v_sat tanh(v / v_sat) of the voltage across c_in, which has the
third-order term -gm v^3 / (3 v_sat^2), the loaded tank on a filtered rail
(r_load, l_load, c_load, r_rail, c_rail), the detectors' load on rf_out
when biased (g_det, c_det), an input-referred noise density en at the gate
(contributed as gm^2 en^2 at the output), the test pin and the switched
injection capacitor (r_term, c_pin, c_inj), and the detector law
difference = k_det (A_out^2 - k_ref^2 A_pin^2) + det_offset, with each
detector's mean square taken through a first-order lag tau_det.
model/nyagnss_lna_model.spice joins it with the sequencer into a view with
the macro's pins.

The parameters are fitted at each corner by the model bench
(benches/model.py with model/lna_fit.py) from simulations of the blocks at
that corner: gain and match from AC of the macro (input and output
impedance over 1.45 to 1.70 GHz, the gain fitted over the band), the noise
density from .noise, the compression from five short transients of the
macro (-30, -16, -13, -10 and -7 dBm), with v_sat set so that the model's
input 1 dB point falls on the transistors', and the detector law from a
transient of the test blocks alone in three phases (output tone, test
tone, both). The rail filter is held at the schematic's values (12.7 ohm,
60 pF). The model is then run in the same board and its gain and
compression compared with the transistors' at 1.575 GHz (rows
model_gain_agreement and model_compression). The table below gives the
fitted parameters at each corner from the model runs of the sign-off run
of section 4 (extracted blocks).

========================================  ========  ========  ========  ========
parameter                                 tt        ss_hot    ss_cold   ff_cold
========================================  ========  ========  ========  ========
transistor gain (dB)                      21.13     21.64     22.2      20.7
model gain (dB)                           21.04     21.54     22.1      20.61
gain error (dB)                           0.09099   0.09683   0.09242   0.08306
noise figure, both (dB)                   0.9981    1.166     0.7478    0.7896
model flip gain, fitted law (dB)          10.62     11.06     10.53     10.29
transistor input P1dB (dBm)               -12.87    -14.38    -14.46    -12.28
model input P1dB (dBm)                    -12.74    -14.33    -14.41    -12.26
c_dc (fF)                                 2028      2230      2229      1826
r_in (ohm)                                46.15     44.2      47.54     49.59
l_in (nH)                                 0         0         0         0
c_in (fF)                                 677.7     668       681.5     690.1
gm (mS)                                   62.23     58.38     65.24     68.29
v_sat (mV)                                292.6     254.2     239.1     297.4
r_load (ohm)                              66.16     72.4      72.81     60.33
l_load (nH)                               7.526     7.518     7.38      7.503
c_load (fF)                               452.8     468.9     447.6     427
g_det (mS)                                0.199     0.05221   0.1873    0.3933
c_det (fF)                                31.2      0.09984   60.16     90.74
en (nV/rtHz)                              0.449     0.5505    0.2858    0.3065
r_term (ohm)                              49.07     53.38     53.23     44.96
c_pin (fF)                                208.2     213.4     210.9     204.5
c_inj (fF)                                481.4     472.5     496.8     459.6
k_det (1/V)                               16.7      12.12     23.26     22.77
k_ref                                     0.8578    0.8639    0.8433    0.8319
det_offset (mV)                           1.474     0.7592    1.441     2.028
tau_det (ns)                              42.99     44.3      42.98     42.91
transistor compression at -16 dBm (dB)    -0.2293   -0.4744   -0.4237   -0.1784
transistor compression at -13 dBm (dB)    -0.9496   -1.449    -1.543    -0.7985
transistor compression at -10 dBm (dB)    -2.115    -3.216    -3.56     -1.641
transistor compression at -7 dBm (dB)     -4.17     -5.665    -6.103    -3.107
========================================  ========  ========  ========  ========

The model's flip gain is taken where its tone-on detector difference
crosses zero. From the fitted law it lies within 0.6 dB of the
transistors' flip without mismatch at the four corners (section 5.3).

6.1 Compression
~~~~~~~~~~~~~~~

`make compression` sweeps a single tone from -40 to 0 dBm on the model
fitted at tt. Figure 5 shows the model's gain with the transistors' levels
of the fit. The model's input 1 dB compression point is -12.84 dBm
(single tone, 2 dB steps, `make compression` of 2026-12-24) against the
transistors' -12.87 dBm at tt (table above), and the transistors' gain has
fallen 0.23, 0.95, 2.12 and 4.17 dB at -16, -13, -10 and -7 dBm.

.. image:: plots/compression.png

6.2 Detector transfer
~~~~~~~~~~~~~~~~~~~~~

`make detector-transfer` runs the model with the tone injected and the
output level set through gm, at the tt, ss_hot and ff_cold fits (Figure 6).
The difference crosses zero at 10.44, 10.84 and 10.08 dB of normal-mode
gain at tt, ss_hot and ff_cold (`make detector-transfer` of 2026-12-24),
against 10.62, 11.06 and 10.29 dB from the fitted law. The model's law is square at every level, while the
transistor detectors compress, so at the healthy output the model gives a
larger difference than the transistors. The decision only needs the sign
near the flip, where the law was fitted.

.. image:: plots/detector_transfer.png

6.3 Intercept on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

`make iip3` also runs two tones of -30 dBm on the model fitted at tt. It
gives -3.8 dBm, as the tanh law predicts from the fitted v_sat
(-3.9 dBm), against +6.9 dBm on transistors at -40 dBm per tone and
+6.6 dBm at -30 dBm. The model's single third-order term is set by
the 1 dB point, where the transistors' products already rise faster than
3:1, so it does not reproduce the partial cancellation that lifts the
transistors' intercept at low levels.

7. Sequencer
------------

rtl/lna_sequencer.sv is synthesisable SystemVerilog. In simulation it runs
in ngspice through d_cosim with Verilator, with kit standard-cell buffers at
its pins. The table below gives the checks of the logic, each from the
sign-off run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - check
     - result
     - run
   * - self-checking bench around the model fitted at tt, 40 checks
     - 0 failures
     - logic bench (d_cosim with Verilator, compiled model)
   * - outputs unknown after reset, from power-up with unknown inputs
     - 0
     - logic bench, Icarus reset test
   * - worst setup slack, slow and fast corners, 5% derate
     - 39.0 ns
     - flow bench, stock OpenROAD flow (flow/run_flow.py)
   * - worst hold slack, slow and fast corners, 5% derate
     - 0.123 ns
     - flow bench
   * - violations after detailed routing
     - 0
     - flow bench

The bench's cases are: the healthy part (done after 28 cycles, pass = 1),
the gain cut to 8 dB, 1 dB on each side of the model's flip gain (10.62 dB),
a dead tone, a comparator stuck high, a second test after a pass with the
gain cut to 7.95 dB (done and pass clear at the detected edge and the
second result is 0), test_en dropped in the tone phase, in the shunt phase
and after a pass (switches open and outputs fall 0.5 ns after test_en), a
test_start held high through reset release (no test starts) and a 27 ns
start pulse over one clock edge (exactly one test). The flow places the
sequencer in a 100 by 100 um core of a 140 by 140 um die; one flow run
took 75 s and 90 s in the last two CI runs.

8. Layout
---------

Seven blocks are drawn by layout/draw_core.py from the kit's PCells and
straight metal, and checked by signoff with the kit's DRC deck, Magic and
netgen. The table below gives their size and checks from the block
configurations of the CI run of section 4; no GDS is committed.

==============  ==================  ==========================  ============
block           size                LVS                         DRC
==============  ==================  ==========================  ============
lna_core        107.6 x 41.1 um     4 devices, 7 ports match    no violation
bias_replica    57.8 x 48.2 um      5 devices, 4 ports match    no violation
rail_filter     292.8 x 162.9 um    9 devices, 3 ports match    no violation
tone_injector   83.6 x 22.0 um      5 devices, 5 ports match    no violation
ref_attenuator  39.6 x 85.8 um      2 devices, 3 ports match    no violation
detector_pair   224.0 x 132.5 um    33 devices, 7 ports match   no violation
comparator      155.8 x 188.6 um    26 devices, 6 ports match   no violation
==============  ==================  ==========================  ============

The rail filter's 60 pF is eight cap_cmim units of 70.66 um square, each
under the kit's 5625 um2 limit for one device (MIM.g). lna_core holds M1,
M2, the coupling capacitor and the load resistor. In the tone injector
test_rf runs away from g1, which sits on Cinj's top plate. Each block also
has a configuration of its own with one row at tt, ss_hot and ff_cold, and
all seven gave SIGNOFF PASS in the same CI run; the table below gives
those rows.

==============  ==============================================  ================  ==============
block           row                                             worst             limit
==============  ==============================================  ================  ==============
lna_core        macro gain with this block extracted            19.28 dB          >= 14 dB
bias_replica    core current                                    5.92 mA           4.5 to 6.5 mA
rail_filter     attenuation from vdd to vdd_lna at 1.575 GHz    16.12 dB          >= 12 dB
tone_injector   tone at g1, test mode over normal mode          42.63 dB          >= 40 dB
ref_attenuator  ratio k_ref                                     0.786 to 0.857    0.77 to 0.87
detector_pair   difference at equal tones, 170 degrees apart    -0.090 mV         -0.14 to 0.14 mV
comparator      decision offset                                 -0.066 mV         -0.3 to 0.3 mV
==============  ==============================================  ================  ==============

The project's own rule script (layout/check_rules.py) measures the kit's
LU.b and wide-metal spacing rules on every block and found no violation.
In the merged netlists that the benches simulate, the 36 matching dummies
whose four terminals share one rail (32 in the comparator, 4 in the
detector pair) are left out, as they carry no current and no charge;
signoff's LVS runs on its own extraction, not on the merged netlists.

.. image:: plots/lna_core.png
.. image:: plots/rail_filter.png
.. image:: plots/tone_injector.png
.. image:: plots/ref_attenuator.png
.. image:: plots/detector_pair.png

9. Open and waived items
------------------------

Every row of the specification was met in the sign-off run of section 4,
whose last line was SIGNOFF PASS for all eight configurations. The items
below were not run or are estimates, and are stated as such.

* The noise of the test path (section 5.4) is an estimate from .noise with
  the tones off and a hand figure for the folded amplifier noise, because
  ngspice has no periodic noise analysis.
* The Q-10 inductors Ls and Ld are lumped models outside the drawn
  blocks, and the sequencer's standard cells are simulated from their
  SPICE netlists; the sequencer's routed layout is not extracted.
* The flow's `make lvs` fails as installed and was not run; the
  sequencer's layout is judged by the flow's routing and timing reports.
* Antenna and density rules were not run on the drawn blocks.
* The planted faults (coupling_cap_decade, load_resistor_decade,
  dropped_substrate_tie and pass_without_tone_off) were each caught in the
  same CI run.
