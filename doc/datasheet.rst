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
stage (M1, sg13_lv_nmos, 480/0.13 um) biased by a replica current mirror
from a 50 uA reference. The cascode is split in two: M2 (160/0.13 um)
carries the signal to the load, and the steering device M2s (400/0.13 um)
beside it turns about five sevenths of the signal current to the load rail
in low gain, so M1 and its bias stay as they are (section 5.3). Both
cascode gates sit on their own node vcasc, fed from the load rail by a
PMOS switch and held at RF by a local cap_cmim. An rppd resistor across the
load inductor lowers the tank Q below 1 and sets the gain near 20 dB. The
load rail is fed through a local rppd and cap_cmim filter (12.7 ohm, 60 pF)
from the supply that the receiver's baseband DSP shares.

Two logic pins set the mode. enable low powers the amplifier down: the
bias feed and vcasc are pulled to vss and a series switch opens the ibias
pin, so that the reference current stops. When enable rises, a timer of the
macro's own shorts the two bias feed resistors for about 200 ns, so that
the gain settles within 0.4 us. gain_low high lowers the gain by about
10 dB. test_en forces the amplifier on and in high gain, so the production
test always checks the high-gain path. The block mode_control holds the pin
logic, the timer and the switches.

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

    50 ohm   Lg 18 nH (board, Q 30)                     vdd pin (1 nH, 0.5 ohm package)
    rf ------[Lg]------ rf_in --+                             |
                                |                       rail_filter (D): 12.7 ohm, 60 pF
    test_rf --+-- tone_injector (D) ---+ g1                   | vdd_lna
    (50 ohm)  |   (series and shunt    |                Ld 7 nH (Q 10)
              |    switch, Cinj 568 fF)|                      |
              |   bias_replica (D) ----+ (rhigh feed, fast-start switches)
              |   lna_core (D): Cdc 2 pF, M1 gate g1, M2 gate vcasc,
              |                 M2s gate vsteer, Rload ------- rf_out --> 1 pF
              |   Ls 0.7 nH (Q 10) to vss                     |
              +-- ref_attenuator (D) --> detector_pair (D) <--+
                                          ref        out
                                            \        /
                                          comparator (D) -- cmp --> lna_sequencer --> pass, done
                                                                      clk, test_en, test_start
    enable, gain_low, test_en --> mode_control (D) --> vcasc, vsteer, fast, ibias switch

2. Ports
--------

The macro has the ports below. Logic levels are vss and vdd.

==========  =========  ==========================================================
port        direction  function
==========  =========  ==========================================================
rf_in       input      RF input, after the off-chip gate inductor
rf_out      output     RF output to the mixer gate (1 pF), DC at the load rail
test_rf     input      test tone, terminated on chip in 50 ohm
ibias       input      50 uA reference current, sunk by the macro; open in power-down
clk         input      20 MHz clock
test_en     input      high enables the test blocks and forces enable and high gain;
                       low resets the sequencer
test_start  input      a rising edge starts one test
enable      input      high turns the amplifier on, low powers it down
gain_low    input      high selects low gain (ignored while test_en is high)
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
reference current                  50 uA into ibias (in the benches of the modes, a
                                   PMOS mirror from vdd with its real compliance)
RF source                          50 ohm, through an 18 nH board inductor of Q 30
load                               1 pF mixer gate
clock                              20 MHz, 1 ns edges
logic inputs                       vss and vdd levels from 50 ohm, 1 ns edges
                                   (2 ns in the fast-start bench)
test tone                          -20 dBm at 1.575 GHz from 50 ohm (31.6 mV peak at the pin)
corners signed off                 tt (1.20 V, 27 C), ss_hot (ss, 1.08 V, 85 C, wcs),
                                   ss_cold (ss, 1.08 V, -40 C, wcs), ff_cold (ff, 1.32 V,
                                   -40 C, bcs); the modes also at ff_hot (ff, 1.32 V,
                                   85 C, bcs), where leakage peaks
=================================  =================================================

4. Electrical characteristics
-----------------------------

The table below gives each figure of the specification with its worst
value over the four corners, and the project's own row on the model's
compression. All of them come from one sign-off run,
`signoff run signoff/nyagnss_lna.toml` in the CI run of 2026-12-25 (`.ci/run`
on a clean clone), in which all eight drawn blocks (lna_core,
bias_replica, rail_filter, tone_injector, ref_attenuator, detector_pair,
comparator, mode_control) were simulated from their merged extracted
netlists and the Q-10 inductors and the sequencer's standard cells from
their SPICE netlists; signoff marks such rows "met on the schematic",
because those cells have no layout. In these benches enable is high and
gain_low low, each through 50 ohm. The noise figure comes from ngspice's
.noise analysis with a noiseless 50 ohm source, taken against 4kTR at
290 K, and includes the losses of Lg, Ls and Ld.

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
     - 19.80 dB
     - ff_cold
     - extracted blocks
     - sp, AC
   * - noise figure at 1.575 GHz, from .noise
     - <= 4.0 dB
     - 1.21 dB
     - ss_hot
     - extracted blocks
     - noise, .noise
   * - noise figure at tt (stretch)
     - <= 3.0 dB
     - 1.03 dB
     - tt
     - extracted blocks
     - noise, .noise
   * - largest S11, 1.565 to 1.585 GHz
     - <= -7 dB
     - -20.9 dB
     - ff_cold
     - extracted blocks
     - sp, AC
   * - signal gain less supply-pin gain
     - >= 20 dB
     - 36.6 dB
     - ff_cold
     - extracted blocks
     - sp, AC
   * - smallest Rollett K, 0.1 to 10 GHz
     - > 1
     - 10.76
     - ss_hot
     - extracted blocks
     - sp, S-parameters
   * - largest abs(Delta), 0.1 to 10 GHz
     - < 1
     - 0.925
     - ss_hot
     - extracted blocks
     - sp, S-parameters
   * - supply current, normal mode
     - <= 9 mA
     - 5.45 mA
     - tt
     - extracted blocks
     - current, transient
   * - whole macro gain, rippled supply, sequencer idle
     - >= 14 dB
     - 19.63 dB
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
     - 10.51 to 11.50 dB
     - tt
     - extracted blocks
     - threshold
   * - standard deviation of the flip gain
     - <= 0.5 dB
     - 0.30 dB
     - tt
     - extracted blocks
     - threshold
   * - model gain against transistor gain at 1.575 GHz
     - <= 1 dB
     - 0.075 dB
     - ss_hot
     - model and extracted blocks
     - model
   * - model input P1dB against the transistors' (project row)
     - <= 1 dB
     - 0.152 dB
     - ss_cold
     - model and extracted blocks
     - model
   * - input IIP3 at -40 dBm per tone (stretch)
     - >= -12 dBm
     - -0.69 dBm
     - tt
     - extracted blocks
     - iip3, two-tone transient

Against the CI run of 2026-12-24, before the modes, the gain at tt fell
from 21.1 to 20.3 dB, the smallest K rose from 1.18 to 10.8 and the
intercept fell from +6.9 to -0.7 dBm. The three moved with the modes'
changes to the signal path: the split cascode on its own gate node
(section 1) and Lg re-centred from 20 to 18 nH. abs(S12) at 1.575 GHz is
now -41.7 dB at tt (sp run of this sign-off run). No run separated the
share of vcasc's local capacitor from that of the narrower M2 and the
steering device's capacitance on the cascode node.

Figure 2 shows the gain and S11 over the band at the four corners
(doc/plots/gain_s11.png), and Figure 3 the noise figure from 1.45 to
1.70 GHz (doc/plots/noise_figure.png). Both are drawn by
design/datasheet_plots.py from the sp and noise runs of the same sign-off
run.

.. image:: plots/gain_s11.png
.. image:: plots/noise_figure.png

The two-tone intercept of the sign-off row is taken at tt with two tones
at 1.570 and 1.580 GHz of -40 dBm each and one set 5 dB above. `make iip3`
of 2026-12-25 repeats it on the blocks extracted in the CI run at three
levels per tone and three corners; the table below gives the input
intercept and the slope of the third-order products in dB per dB.

==================  ================  ================  ================
level per tone      tt                ss_hot            ff_cold
==================  ================  ================  ================
-40 dBm             -0.69 dBm, 3.02   -3.65 dBm, 3.04   +0.42 dBm, 3.04
-30 dBm             -0.84 dBm, 3.11   -4.16 dBm, 3.47   +0.19 dBm, 3.11
-25 dBm             -1.15 dBm, 3.69   -5.42 dBm, 3.42   -0.10 dBm, 3.50
==================  ================  ================  ================

At -40 dBm the products rise 3:1 at every corner; from -30 dBm up they
rise faster and the intercept falls, most at ss_hot. Every figure lies
above the -12 dBm of the specification.

5. Modes
--------

5.1 Pins and states
~~~~~~~~~~~~~~~~~~~

Three pins set the amplifier's state, as the table below gives. The
detectors, the comparator and the injector stay off in every state while
test_en is low.

======  ========  =======  ===================================================
enable  gain_low  test_en  state
======  ========  =======  ===================================================
0       any       0        power-down: bias feed and vcasc at vss, ibias open
1       0         0        high gain, the state of section 4
1       1         0        low gain, about 10 dB less
any     any       1        high gain with the test blocks on (section 6)
======  ========  =======  ===================================================

The project's own configuration signoff/nyagnss_lna_modes.toml holds the
rows of the modes at the four corners of section 3 and at ff_hot. The
table below gives each row with its worst value from
`signoff run signoff/nyagnss_lna_modes.toml` in the CI run of 2026-12-25,
with the eight drawn blocks simulated from their merged extracted netlists
as in section 4. The standby and turn-off rows count the supply pin and
the ibias pin together; the 50 uA comes from a PMOS mirror from vdd, so
that the open pin sees a real compliance.

.. list-table::
   :header-rows: 1
   :widths: 38 14 14 12 22

   * - row
     - limit
     - worst
     - where
     - bench
   * - supply and ibias pin current, enable low
     - <= 1 uA
     - 0.517 uA
     - ff_hot
     - power_down, operating point
   * - supply and ibias pin current 1 us after enable falls
     - <= 1 uA
     - 0.528 uA
     - ff_hot
     - power_down, transient
   * - gain within 0.5 dB of its final value, after enable rises
     - <= 1 us
     - 0.371 us
     - ss_cold
     - turn_on, transient with a tone
   * - gain step, high gain less low gain
     - 8.5 to 11.5 dB
     - 10.12 to 10.62 dB
     - ss_cold, ff_hot
     - gain_step, AC
   * - gain with test_en high, enable low and gain_low high, against high
       gain (project row)
     - <= 0.1 dB
     - 0.00036 dB
     - ff_hot
     - gain_step, AC
   * - largest S11 in low gain, 1.565 to 1.585 GHz
     - <= -7 dB
     - -9.49 dB
     - ff_hot
     - sp, AC
   * - smallest Rollett K in low gain, 0.1 to 10 GHz
     - > 1
     - 13.90
     - ss_cold
     - sp, S-parameters
   * - largest abs(Delta) in low gain, 0.1 to 10 GHz
     - < 1
     - 0.921
     - ss_cold
     - sp, S-parameters
   * - noise figure in low gain, from .noise
     - <= 6 dB
     - 4.07 dB
     - ff_hot
     - noise, .noise
   * - model gain against transistors in low gain
     - <= 1 dB
     - 0.070 dB
     - ss_hot
     - model_low_gain, AC

5.2 Power-down, turn-on and turn-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In power-down the feed to g1 and the cascode gate node vcasc are pulled to
vss and a series PMOS opens the ibias pin, so that M1, the replica and the
reference all stop. What remains is leakage, largest fast and hot. When
enable rises, the bias feed (35.9 kohm at tt) against some 2.9 pF on g1
would take 1.05 us at tt and 1.78 us at ss_cold to bring M1's current
within 5% of its final value, so two PMOS switches short both feed
resistors for the length of a pulse from the timer in mode_control
(an rhigh resistor and a cap_cmim, 174 to 271 ns over tt, ss_hot and
ff_cold, section 9). The table below gives the three figures at every
corner of the modes configuration, from the same run.

===========  ============  ===================  ============
corner       standby (uA)  1 us after off (uA)  turn-on (us)
===========  ============  ===================  ============
tt           0.0080        0.0250               0.225
ss_hot       0.0262        0.0501               0.275
ss_cold      0.0001        0.0014               0.371
ff_cold      0.0068        0.0172               0.177
ff_hot       0.517         0.528                0.135
===========  ============  ===================  ============

The turn-on time is read from a transient that starts in standby with a
1 mV tone at 1.575 GHz on from the start: the same run without the tone
is subtracted, and the tone's envelope at rf_out is taken against its
value from 0.6 to 0.8 us. Figure 4 shows that envelope against its final
value at the five corners. While the fast-start pulse lasts the gain is
2.0 to 2.7 dB low, because its switches also tie g1 to the replica at RF,
and it comes within 0.5 dB as the pulse ends, so the turn-on time is the
length of the pulse at every corner. Figure 5 shows the
supply and ibias current after enable falls. Both are drawn by
design/datasheet_plots.py from the turn_on and power_down runs of the
same sign-off run; the turn-off bench has no tone, so Figure 5 shows the
current, the quantity of its row, and not the gain.

.. image:: plots/turn_on.png
.. image:: plots/turn_off.png

A test started out of power-down needs the amplifier settled: the tester
waits at least 1 us from test_en rising to test_start (section 6.2), the
limit of the turn-on row.

5.3 Low gain
~~~~~~~~~~~~

gain_low high turns the steering device M2s on: its gate goes from vss to
vcasc, and it takes about five sevenths of the signal current from the
cascode node to vdd_lna. M1 and the bias stay as they are, so the
current does not change. The input match does move, from -20.9 dB or
better in high gain to -9.5 dB or better in low gain, because the cascode
node's load changes with the steering device on, and M1's gate-drain
capacitance couples that node back to g1; Lg is centred for high gain,
the mode of the specification. The table below gives the low-gain
figures at every corner of the modes configuration, the gains from the
model bench's AC runs of the transistors and the others from the rows'
benches, all from the same run.

===========  ==========  ==========  ==========  ========  ========  ==========
corner       high gain   low gain    step (dB)   S11 (dB)  K         NF (dB)
             (dB)        (dB)
===========  ==========  ==========  ==========  ========  ========  ==========
tt           20.27       9.87        10.41       -11.4     14.61     3.38
ss_hot       20.68       10.52       10.16       -11.9     14.02     3.69
ss_cold      21.23       11.11       10.12       -13.8     13.90     2.59
ff_cold      19.80       9.31        10.49       -11.2     16.11     2.95
ff_hot       19.53       8.91        10.62       -9.5      16.64     4.07
===========  ==========  ==========  ==========  ========  ========  ==========

The noise figure rises in low gain because the noise of the load and of
the cascode pair is referred to the input through 10 dB less gain; no
breakdown of the noise by device was run.

6. Built-in test
----------------

6.1 Sequence
~~~~~~~~~~~~

test_en low holds the sequencer in reset, opens both injector switches and
turns the detector and comparator tails off, so the test blocks draw no
current in normal mode, in either gain or in power-down. test_en high
also turns the amplifier on in high gain (section 5.1). After test_en rises, the reset is released on the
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

6.2 Tester procedure
~~~~~~~~~~~~~~~~~~~~

The tester must:

1. raise test_en and apply the -20 dBm tone to test_rf, and leave both on
   for the whole test;
2. let at least 3 rising clock edges pass with test_start low after test_en
   rises, and at least 1 us if enable was low (test_en turns the amplifier
   on, and the turn-on row of section 5.1 allows it 1 us), then raise
   test_start and hold it high for at least one clock period (a shorter
   pulse can fall between two clock edges and be missed);
3. wait until done has been seen low and then high, or count 32 clock
   cycles from the test_start edge, because done stays high from an
   earlier test until the new edge is detected;
4. read pass while done is high and test_en is still high.

A part passes when pass = 1. A second test needs a new rising edge of
test_start, and test_en low ends the test mode. enable and gain_low may
be at any level during the test: test_en forces high gain with the
amplifier on (section 5.1).

6.3 Thresholds
~~~~~~~~~~~~~~

The gain at which pass turns from 0 to 1 (the flip gain) is set by Cinj
against the gate node and by the attenuator's ratio. The table below gives
it without mismatch at every locked corner and at the crossed corners
(`make crossings`, doc/crossings.rst, run of 2026-12-25 on the blocks
extracted in the CI run of section 4).

===========  ==============
corner       flip gain (dB)
===========  ==============
tt           10.93
ss_hot       11.63
ss_cold      10.89
ff_cold      10.61
ff_hot_low   11.62
ss_hot_bcs   11.96
ff_cold_wcs  10.35
sf           10.89
fs           11.00
===========  ==============

With mismatch, 16 fixed-seed samples at tt gave flips from 10.51 to
11.50 dB with a standard deviation of 0.30 dB (sign-off rows
test_threshold and test_threshold_spread of section 4, Figure 6, extracted
blocks). The threshold bench holds the tone-on state and reads the
decision at the sequencer's sampling time; near the flip the full
sequence and this bench differ by up to 0.5 dB, because the comparator's
gain stage is still switching at the deciding sample. The tester's guard
band takes the corner spread, 3 sigma of mismatch and that 0.5 dB together:
a part reads pass = 1 only if its gain is above 8.9 dB (10.35 dB less
3 sigma and 0.5 dB), and every part with a gain above 13.4 dB (11.96 dB
plus 3 sigma and 0.5 dB) reads pass = 1. A part that meets the
specification (at least 14 dB) therefore always passes, and a part under
8.9 dB, such as the part cut to 8 dB of the sign-off row test_flags_cut,
always fails.

.. image:: plots/flip_samples.png

6.4 Noise of the test path
~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the test path is an estimate from .noise. With
the detectors and the comparator biased and the tones off, the noise at
the comparator's first stage, referred back to the detector difference by
that stage's gain (14.1) and integrated from 1 kHz to 10 GHz, is
138 uV rms (`make test-noise` of 2026-12-25, tt, detector pair and
comparator extracted). Near the flip the detector difference moves about
2.1 mV per dB of gain (the model's detector transfer at tt, section 7.2),
so this noise moves the flip gain by about 0.07 dB rms, small against the
0.30 dB sigma of mismatch. The amplifier's own output noise, folded down
by the tone in the square-law detector, adds about 2 nV per root hertz at
the detector difference by hand (2 k_det A_out times the 2.4 nV per root
hertz at rf_out of the noise run of section 4), some 5 uV over the
comparator's bandwidth, which is negligible. Neither figure is a periodic noise analysis.

6.5 Faults that the test does not catch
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
low gain and power-down                        not measured: test_en forces the amplifier on
                                               in high gain
=============================================  ================================================

7. Model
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
detector's mean square taken through a first-order lag tau_det. The mode
pins set two states: in low gain the gate branch, gm and en take their
low-gain values (r_in_low, l_in_low, c_in_low, gm_low, en_low); in
power-down gm is zero and the supply leaks i_leak, and the power state
follows enable through a first-order lag tau_on. test_en forces the
power state on and the gain state high, as in the macro.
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
transistor gain (dB)                      20.27     20.68     21.23     19.8
model gain (dB)                           20.2      20.6      21.16     19.73
gain error (dB)                           0.07027   0.07538   0.07131   0.06383
noise figure, both (dB)                   1.023     1.206     0.7624    0.8086
model flip gain, fitted law (dB)          10.71     11.04     10.54     10.59
transistor input P1dB (dBm)               -12.52    -15.32    -15.64    -11.24
model input P1dB (dBm)                    -12.47    -15.22    -15.49    -11.28
c_dc (fF)                                 2026      2228      2227      1825
r_in (ohm)                                42.43     41.24     43.77     44.26
l_in (nH)                                 0         0         0         0
c_in (fF)                                 758.6     749.5     773.1     779.6
gm (mS)                                   59.62     55.89     63.31     64.88
v_sat (mV)                                283.8     211       192.2     314.1
r_load (ohm)                              67.06     73.14     72.82     61.14
l_load (nH)                               7.448     7.478     7.481     7.425
c_load (fF)                               323.7     317.5     297.8     325.1
g_det (mS)                                0.5453    0.315     0.4505    0.8349
c_det (fF)                                33.77     4.347     42.94     85.36
en (nV/rtHz)                              0.4539    0.5467    0.3057    0.3279
r_term (ohm)                              49.07     53.38     53.23     44.96
c_pin (fF)                                208.1     213.3     210.8     204.5
c_inj (fF)                                517.5     510.8     534.8     490.3
k_det (1/V)                               16.71     12.13     23.26     22.77
k_ref                                     0.857     0.8628    0.8431    0.832
det_offset (mV)                           1.464     0.7469    1.437     2.031
tau_det (ns)                              42.99     44.29     42.98     42.91
i_leak (nA)                               7.263     25.17     0.1493    6.511
transistor compression at -16 dBm (dB)    -0.2749   -0.7589   -0.8553   -0.1959
transistor compression at -13 dBm (dB)    -0.7931   -1.823    -2.055    -0.5454
transistor compression at -10 dBm (dB)    -2.098    -3.695    -4.052    -1.319
transistor compression at -7 dBm (dB)     -4.242    -6.102    -6.483    -2.954
========================================  ========  ========  ========  ========

The model's flip gain is taken where its tone-on detector difference
crosses zero. From the fitted law it lies within 0.6 dB of the
transistors' flip without mismatch at the four corners (section 6.3).
i_leak is the supply pin current with enable low, from the model
bench's own operating point at that corner.

The modes configuration fits the model in low gain at each of its five
corners by the same bench (model_low_gain, `signoff run
signoff/nyagnss_lna_modes.toml` of the same CI run, extracted blocks), and
compares its gain with the transistors' in low gain (row
model_gain_low_gain of section 5.1). The table below gives the low-gain
parameters; the others are those of the table above, and at ff_hot they
come from the same fit.

========================================  ========  ========  ========  ========  ========
parameter                                 tt        ss_hot    ss_cold   ff_cold   ff_hot
========================================  ========  ========  ========  ========  ========
transistor gain, low gain (dB)            9.866     10.52     11.11     9.307     8.911
model gain, low gain (dB)                 9.801     10.45     11.04     9.249     8.853
gain error, low gain (dB)                 0.06474   0.06974   0.06867   0.05885   0.05709
noise figure, low gain, both (dB)         3.377     3.68      2.583     2.951     4.066
r_in, low gain (ohm)                      44.05     43.08     45.98     45.96     44.75
l_in, low gain (nH)                       0         0         0         0         0
c_in, low gain (fF)                       656.4     645.1     666.4     675.3     646.6
gm, low gain (mS)                         16.34     15.67     17.71     17.65     16.2
en, low gain (nV/rtHz)                    1.358     1.501     1.078     1.162     1.562
========================================  ========  ========  ========  ========  ========

7.1 Compression
~~~~~~~~~~~~~~~

`make compression` sweeps a single tone from -40 to 0 dBm on the model
fitted at tt. Figure 7 shows the model's gain with the transistors' levels
of the fit. The model's input 1 dB compression point is -12.48 dBm
(single tone, 2 dB steps, `make compression` of 2026-12-25, on a fit of
the blocks extracted in the CI run of section 4) against the transistors'
-12.52 dBm at tt (table above), and the transistors' gain has fallen
0.27, 0.79, 2.10 and 4.24 dB at -16, -13, -10 and -7 dBm. The model's
curve lies above the transistors' beyond -10 dBm, because its single
tanh law is set by the 1 dB point.

.. image:: plots/compression.png

7.2 Detector transfer
~~~~~~~~~~~~~~~~~~~~~

`make detector-transfer` runs the model with the tone injected and the
output level set through gm, at the tt, ss_hot and ff_cold fits (Figure 8).
The difference crosses zero at 10.52, 10.82 and 10.40 dB of normal-mode
gain at tt, ss_hot and ff_cold (`make detector-transfer` of 2026-12-25, on
fits of the blocks extracted in the CI run of section 4), against 10.71,
11.04 and 10.59 dB from the fitted law. The model's law is square at every
level, while the transistor detectors compress, so at the healthy output
the model gives a larger difference than the transistors. The decision only needs the sign
near the flip, where the law was fitted.

.. image:: plots/detector_transfer.png

7.3 Intercept on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

`make iip3` also runs two tones of -30 dBm on the model fitted at tt. It
gives -3.4 dBm, as the tanh law predicts from the fitted v_sat
(-3.6 dBm), against -0.7 dBm on transistors at -40 dBm per tone and
-0.8 dBm at -30 dBm. The model's single third-order term is set by the
1 dB point, where the transistors' products already rise faster than
3:1, so it overstates their third-order term at low levels by about
2.6 dB of intercept.

8. Sequencer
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
   * - self-checking bench around the model fitted at tt, 46 checks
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
the gain cut to 8 dB, 1 dB on each side of the model's flip gain (10.71 dB),
a dead tone, a comparator stuck high, a second test after a pass with the
gain cut to 7.95 dB (done and pass clear at the detected edge and the
second result is 0), test_en dropped in the tone phase, in the shunt phase
and after a pass (switches open and outputs fall 0.5 ns after test_en), a
test_start held high through reset release (no test starts) and a 27 ns
start pulse over one clock edge (exactly one test). Three cases cover the
modes, each with the model's power state lagging enable by the slowest
time constant that the turn-on row allows (0.5 dB within 1 us):
test_en raised with enable low and gain_low high, at 1 dB above the flip,
and test_start after the tester's 1 us wait (the test runs in high gain
and passes); gain_low raised one cycle into a test at 1 dB above the flip
and held (ignored, pass = 1); and an amplifier cut to 8 dB started out of
power-down two cycles after test_en (pass = 0). The RTL did not change
for the modes, which are analog; the reset test runs on it as before.
The flow places the sequencer in a 100 by 100 um core of a 140 by 140 um
die; its run took 72 s in the CI run of section 4.

9. Layout
---------

Eight blocks are drawn by layout/draw_core.py from the kit's PCells and
straight metal, and checked by signoff with the kit's DRC deck, Magic and
netgen. The table below gives their size and checks from the block
configurations of the CI run of section 4; no GDS is committed.

==============  ==================  ==========================  ============
block           size                LVS                         DRC
==============  ==================  ==========================  ============
lna_core        120.8 x 41.1 um     5 devices, 8 ports match    no violation
bias_replica    57.8 x 48.2 um      7 devices, 5 ports match    no violation
rail_filter     292.8 x 162.9 um    9 devices, 3 ports match    no violation
tone_injector   83.6 x 22.0 um      6 devices, 6 ports match    no violation
ref_attenuator  39.6 x 85.8 um      2 devices, 3 ports match    no violation
detector_pair   224.0 x 132.5 um    33 devices, 7 ports match   no violation
comparator      155.8 x 188.6 um    26 devices, 6 ports match   no violation
mode_control    208.0 x 71.9 um     33 devices, 12 ports match  no violation
==============  ==================  ==========================  ============

The rail filter's 60 pF is eight cap_cmim units of 70.66 um square, each
under the kit's 5625 um2 limit for one device (MIM.g). lna_core holds M1,
M2 and M2s, the coupling capacitor and the load resistor. bias_replica
holds the two fast-start switches in one well tied to ibias, and the tone
injector the hold switch of Cinj's inner node. In the tone injector
test_rf runs away from g1, which sits on Cinj's top plate. mode_control is
one stack of device rows, as in the comparator, with the timer's, vcasc's
and vsteer's capacitors beside them. Each block also has a configuration
of its own with one row at tt, ss_hot and ff_cold, and all eight gave
SIGNOFF PASS in the same CI run; the table below gives those rows.

==============  ==============================================  ================  ==============
block           row                                             worst             limit
==============  ==============================================  ================  ==============
lna_core        macro gain with this block extracted            18.54 dB          >= 14 dB
bias_replica    core current                                    5.42 to 5.77 mA   4.5 to 6.5 mA
rail_filter     attenuation from vdd to vdd_lna at 1.575 GHz    16.12 dB          >= 12 dB
tone_injector   tone at g1, test mode over normal mode          43.60 dB          >= 40 dB
ref_attenuator  ratio k_ref                                     0.786 to 0.857    0.77 to 0.87
detector_pair   difference at equal tones, 170 degrees apart    -0.090 mV         -0.14 to 0.14 mV
comparator      decision offset                                 -0.066 mV         -0.3 to 0.3 mV
mode_control    fast-start pulse after enable rises             174 to 271 ns     120 to 400 ns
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
.. image:: plots/mode_control.png

10. Open and waived items
-------------------------

Every row of the specification and every row of the modes was met in the
CI run of section 4, whose last line was SIGNOFF PASS for all eleven
configurations (the macro, the modes and one per drawn block), and
signoff/pending is empty. The items below were not run or are estimates,
and are stated as such.

* The noise of the test path (section 6.4) is an estimate from .noise with
  the tones off and a hand figure for the folded amplifier noise, because
  ngspice has no periodic noise analysis.
* The Q-10 inductors Ls and Ld are lumped models outside the drawn
  blocks, and the sequencer's standard cells are simulated from their
  SPICE netlists; the sequencer's routed layout is not extracted.
* The flow's `make lvs` fails as installed and was not run; the
  sequencer's layout is judged by the flow's routing and timing reports.
* Antenna and density rules were not run on the drawn blocks.
* The modes were run at the five corners of their configuration only;
  the crossed corners of doc/crossings.rst run the benches of the
  specification in high gain.
* The turn-off bench has no tone, so its figure and Figure 5 give the
  current after enable falls, not the gain.
* The five planted faults (coupling_cap_decade, load_resistor_decade,
  dropped_substrate_tie, pass_without_tone_off and vcasc_switch_polarity,
  the last a vcasc switch driven from the wrong polarity of the power
  state, caught by the standby row) were each caught in the same CI run.
