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
lowers the tank Q below 1 and sets the gain near 20 dB. The load rail is fed
through a local rppd and cap_cmim filter from the supply that the receiver's
baseband DSP shares.

A built-in go/no-go test lets the production tester check the gain through
a clocked pin pair, with no RF probe on the output. The tester's -20 dBm
tone is injected into the amplifier input through a switched 600 fF
capacitor, and the amplified tone is compared with the tone itself, taken
through a fixed capacitive attenuator, in a pair of matched square-law
detectors. A comparator and a small sequencer turn a tone-on and a tone-off
decision into PASS and DONE. The threshold is a ratio of capacitors and
matched devices, so nothing is trimmed.

Figure 1 is the block diagram. Blocks marked (D) are drawn in the core. Lg
is on the board, and Ls and Ld are lumped Q-10 inductors outside the drawn
core.

::

    50 ohm   Lg (board, Q 30)                          vdd pin (1 nH, 0.5 ohm package)
    rf ------[Lg]------ rf_in --[Cdc 2 pF]--+-- g1            |
                                            |           rail_filter (10 ohm, 60 pF)
    test_rf --+-- tone_injector ------------+                 | vdd_lna
    (50 ohm)  |   (series and shunt switch, |           Ld 7 nH (Q 10) || Rload (rppd)
              |    Cinj 600 fF)             |                 |
              |   bias_replica (D) ---------+ (rhigh feed)    |
              |   lna_core (D): M1 gate g1, M2 gate vdd_lna --+-- rf_out --> 1 pF mixer gate
              |   Ls 0.7 nH (Q 10) to vss                     |
              +-- ref_attenuator --> detector_pair (D) <------+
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
RF source                          50 ohm, through a 17 nH board inductor of Q 30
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
value over the four corners. All of them come from one sign-off run,
`signoff run signoff/nyagnss_lna.toml` in the CI run of RUN_DATE on a
clean clone, in which the four drawn blocks (lna_core, bias_replica,
detector_pair, comparator) were simulated from their extracted netlists and
the rail filter, tone injector, reference attenuator, inductors and the
sequencer's standard cells from their schematics. The noise figure comes
from ngspice's .noise analysis with a noiseless 50 ohm source, taken
against 4kTR at 290 K, and includes the losses of Lg, Ls and Ld.

RESULTS_TABLE

Figure 2 shows the gain and S11 over the band at the four corners
(doc/plots/gain_s11.png), and Figure 3 the noise figure from 1.45 to
1.70 GHz (doc/plots/noise_figure.png). Both are drawn by
design/datasheet_plots.py from the sp and noise runs of the same sign-off
run.

.. image:: plots/gain_s11.png
.. image:: plots/noise_figure.png

The two-tone intercept was taken on transistors at tt alone, as a stretch
figure (`make iip3`). Two tones at 1.570 and 1.580 GHz of -40 and -35 dBm
each gave an input intercept of IIP3_TT dBm with the third-order products
rising IM3_SLOPE dB per dB. The products rise faster than 3:1 from
-35 dBm up, so an intercept taken at -20 dBm is lower (about -1.8 dBm
in the bench's own trial run); both lie above the -12 dBm of the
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
core).

===========  ==============
corner       flip gain (dB)
===========  ==============
tt           10.83
ss_hot       11.48
ss_cold      10.70
ff_cold      10.52
ff_hot_low   11.58
ss_hot_bcs   11.99
ff_cold_wcs  10.13
sf           10.79
fs           10.84
===========  ==============

With mismatch, 16 fixed-seed samples at tt gave flips from FLIP_LOW to
FLIP_HIGH dB with a standard deviation of FLIP_SIGMA dB (sign-off rows
test_threshold and test_threshold_spread, Figure 4, extracted core).
Taking the corner spread and 3 sigma of mismatch together, a part reads
pass = 1 only if its gain is above THRESHOLD_LOW dB, and every part with a
gain above THRESHOLD_HIGH dB reads pass = 1. A healthy part (at least 14 dB
at every corner) therefore always passes, and a part that has lost 6 dB or
more of gain (8 dB, the sign-off row test_flags_cut) always fails.

.. image:: plots/flip_samples.png

5.4 Noise of the test path
~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the test path is an estimate from .noise. With
the detectors and the comparator biased and the tones off, the noise at
the comparator's first stage, referred back to the detector difference by
that stage's gain (14.1) and integrated from 1 kHz to 10 GHz, is
TEST_NOISE_UV uV rms (`make test-noise`, tt, detector pair and comparator
extracted). Near the flip the detector difference moves 1.7 mV per dB of
gain (the model's detector transfer at tt, section 6), so this noise
moves the flip gain by about 0.08 dB rms, small against the 0.3 dB sigma of
mismatch. The amplifier's own output noise, folded down by the tone in the
square-law detector, adds about 2 nV per root hertz at the detector
difference by hand (2 k_det A_out times 2.2 nV per root hertz at rf_out),
some 5 uV over the comparator's bandwidth, which is negligible. Neither
figure is a periodic noise analysis.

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
density from .noise, the compression from three short transients of the
macro (-30, -10 and -6 dBm), and the detector law from a transient of the
test blocks alone in three phases (output tone, test tone, both). The
rail filter is held at the schematic's values. The model is then run in
the same board and its gain compared with the transistors' at 1.575 GHz
(sign-off row model_gain_agreement). The table below gives the fitted
parameters at each corner from `signoff sim signoff/nyagnss_lna.toml model
--corner C` of MODEL_RUN_DATE (extracted core).

MODEL_TABLE

The model's flip gain is taken where its tone-on detector difference
crosses zero. From the fitted law it lies within 0.6 dB of the
transistors' flip without mismatch at the four corners; the detector
transfer sweep of the compiled model (transient) puts it about 0.2 dB
lower than the fitted law's estimate.

6.1 Compression
~~~~~~~~~~~~~~~

`make compression` sweeps a single tone from -40 to 0 dBm on the model
fitted at tt. Figure 5 shows the model's gain with the two transistor
levels of the fit. The model's input 1 dB compression point is
P1DB_MODEL dBm, and the transistors' gain has fallen 1.50 dB at -10 dBm and
3.72 dB at -6 dBm.

.. image:: plots/compression.png

6.2 Detector transfer
~~~~~~~~~~~~~~~~~~~~~

`make detector-transfer` runs the model with the tone injected and the
output level set through gm, at the tt, ss_hot and ff_cold fits (Figure 6).
The difference crosses zero at DETECTOR_FLIPS. The model's law is square
at every level, while the transistor detectors compress: at the healthy
output the transistors give about +68 mV at tt, the model more. The
decision only needs the sign near the flip, where the law was fitted.

.. image:: plots/detector_transfer.png

6.3 Intercept on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

`make iip3` also runs two tones of -30 dBm on the model fitted at tt. It
gives MODEL_IIP3 dBm, as the tanh law predicts from the fitted v_sat, against
IIP3_TT dBm on transistors at -40 dBm. The model's single third-order term
is fitted at -10 and -6 dBm, where the transistors' products already rise
faster than 3:1, so it does not reproduce the partial cancellation that
lifts the transistors' intercept at low levels.

7. Sequencer
------------

rtl/lna_sequencer.sv is synthesisable SystemVerilog. In simulation it runs
in ngspice through d_cosim with Verilator, with kit standard-cell buffers at
its pins. The table below gives the checks of the logic, each from the
sign-off run of section 4.

LOGIC_TABLE

8. Layout
---------

Four blocks are drawn by layout/draw_core.py from the kit's PCells and
checked by signoff with the kit's DRC deck, Magic and netgen. The table
below gives their size and checks; no GDS is committed.

LAYOUT_TABLE

.. image:: plots/lna_core.png
.. image:: plots/detector_pair.png

9. Open and waived items
------------------------

OPEN_ITEMS
