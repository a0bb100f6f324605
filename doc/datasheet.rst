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
tone is injected into the amplifier input through a switched 685 fF
capacitor, and the amplified tone is compared with the tone itself, taken
through a fixed capacitive attenuator, in a pair of matched square-law
detectors. A comparator and a small sequencer turn a tone-on and a tone-off
decision into PASS and DONE. The threshold is a ratio of capacitors and
matched devices, so nothing is trimmed.

rf_in and test_rf are pads of the chip, and each has the kit's 2 kV ESD
diode pair (diodevdd_2kv to vdd, diodevss_2kv to vss) beside its pin in
the macro, the diode to vdd returned to the package-side supply ahead of
the rail filter. The input match is centred with the pair and a 72 fF
chip pad in place (section 10.4).

Figure 1 is the block diagram. Blocks marked (D) are drawn, and every kit
device of the macro sits in one of them. They are assembled into one drawn
cell, lna_macro (section 9.1), with the sequencer as a routed block beside
it (section 10). Lg is on the board, and Ls and Ld are lumped Q-10
inductors outside the macro.

::

    50 ohm   Lg 15 nH (board, Q 30)                     vdd pin (1 nH, 0.5 ohm package)
    rf ------[Lg]------ rf_in --+-- rf_esd (D)                |
                                |                       rail_filter (D): 12.7 ohm, 60 pF
    test_rf --+-- tone_injector (D) ---+ g1                   | vdd_lna
    (50 ohm)  |   (series and shunt    |                Ld 7 nH (Q 10)
    rf_esd (D)|    switch, Cinj 685 fF)|                      |
              |   bias_replica (D) ----+ (rhigh feed, fast-start switches)
              |   lna_core (D): Cdc 2 pF, M1 gate g1, M2 gate vcasc,
              |                 M2s gate vsteer, Rload ------- rf_out --> 1 pF
              |   Ls 1.2 nH (Q 10) to vss                     |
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
rf_in       input      RF input, after the off-chip gate inductor; chip pad, ESD pair in
                       the macro
rf_out      output     RF output to the mixer gate (1 pF), DC at the load rail
test_rf     input      test tone, terminated on chip in 50 ohm; chip pad, ESD pair in
                       the macro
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
RF source                          50 ohm, through a 15 nH board inductor of Q 30
chip pads                          72 fF to vss at rf_in and at test_rf each (the kit's
                                   80 um octagon bondpad, TopMetal2 down to Metal3)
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
on a clean clone of commit 644f323), in which the drawn macro, lna_macro,
was simulated from its merged extracted netlist (the whole macro with the
wiring between its nine blocks, each device's fingers merged back, and
each ESD pair from its own netlist, section 9.1), the
model bench's test blocks alone from their own merged extractions, and
the Q-10 inductors and the sequencer's standard cells from their SPICE
netlists; signoff marks such rows "met on the schematic", because those
cells have no layout. In these benches enable is high and
gain_low low, each through 50 ohm, and the chip pad at rf_in and at
test_rf is 72 fF to vss (section 10.4). The noise figure comes from ngspice's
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
     - 17.55 dB
     - ff_cold
     - extracted macro
     - sp, AC
   * - noise figure at 1.575 GHz, from .noise
     - <= 4.0 dB
     - 1.24 dB
     - ss_hot
     - extracted macro
     - noise, .noise
   * - noise figure at tt (stretch)
     - <= 3.0 dB
     - 1.06 dB
     - tt
     - extracted macro
     - noise, .noise
   * - largest S11, 1.565 to 1.585 GHz
     - <= -7 dB
     - -18.4 dB
     - ss_hot
     - extracted macro
     - sp, AC
   * - signal gain less supply-pin gain
     - >= 20 dB
     - 28.0 dB
     - ff_cold
     - extracted macro
     - sp, AC
   * - smallest Rollett K, 0.1 to 10 GHz
     - > 1
     - 12.31
     - ff_cold
     - extracted macro
     - sp, S-parameters
   * - largest abs(Delta), 0.1 to 10 GHz
     - < 1
     - 0.931
     - ss_cold
     - extracted macro
     - sp, S-parameters
   * - supply current, normal mode
     - <= 9 mA
     - 5.27 mA
     - tt
     - extracted macro
     - current, transient
   * - whole macro gain, rippled supply, sequencer idle
     - >= 14 dB
     - 17.39 dB
     - ff_cold
     - extracted macro
     - tran, transient with d_cosim
   * - clock cycles from test_start to done
     - <= 32
     - 28
     - every corner
     - extracted macro
     - testmode, transient with d_cosim
   * - pass of the healthy amplifier
     - 1
     - 1
     - every corner
     - extracted macro
     - testmode
   * - pass with the gain cut to 8 dB
     - 0
     - 0
     - every corner
     - extracted macro
     - testmode
   * - gain of the cut amplifier
     - 7.8 to 8.0 dB
     - 7.90 to 7.94 dB
     - every corner
     - extracted macro
     - testmode, AC
   * - flip gain, 16 mismatch samples
     - 9 to 13 dB
     - 10.04 to 11.51 dB
     - tt
     - extracted macro
     - threshold
   * - standard deviation of the flip gain
     - <= 0.5 dB
     - 0.37 dB
     - tt
     - extracted macro
     - threshold
   * - model gain against transistor gain at 1.575 GHz
     - <= 1 dB
     - 0.059 dB
     - ss_hot
     - model and extracted macro
     - model
   * - model input P1dB against the transistors' (project row)
     - <= 1 dB
     - 0.180 dB
     - ss_hot
     - model and extracted macro
     - model
   * - input IIP3 at -40 dBm per tone (stretch)
     - >= -12 dBm
     - -0.47 dBm
     - tt
     - extracted macro
     - iip3, two-tone transient

Against the CI run of commit 0fe2d15, on the macro without its pads and
ESD pairs, the protection with the re-centred match (Lg 15 nH, Ls 1.2 nH,
design note 53) moved the worst gain from 19.79 to 17.55 dB, the worst S11
from -22.7 to -18.4 dB, the worst noise figure from 1.21 to 1.24 dB, the
supply margin from 36.6 to 28.0 dB and the smallest K from 10.69 to 12.31,
and with Cinj re-centred for it (section 6.3) the flip gain's spread is
0.37 dB against 0.28 dB. The pair and pad put 153 fF on rf_in at tt (the
pair's 81 fF and the pad's 72 fF). abs(S12) is -42.1 dB at 1.585 GHz, the
S-parameter sweep's nearest point to the carrier, at tt (sp run of this
sign-off run).

Figure 2 shows the gain and S11 over the band at the four corners
(doc/plots/gain_s11.png), and Figure 3 the noise figure from 1.45 to
1.70 GHz (doc/plots/noise_figure.png). Both are drawn by
design/datasheet_plots.py from the sp and noise runs of the same sign-off
run.

.. image:: plots/gain_s11.png
.. image:: plots/noise_figure.png

The two-tone intercept of the sign-off row is taken at tt with two tones
at 1.570 and 1.580 GHz of -40 dBm each and one set 5 dB above. `make iip3`
of 2026-12-25 repeats it on the protected macro at five levels per tone
and three corners; the table below gives the input intercept and the slope
of the third-order products in dB per dB.

==================  ================  ================  ================
level per tone      tt                ss_hot            ff_cold
==================  ================  ================  ================
-45 dBm             -0.40 dBm, 3.03   -2.29 dBm, 3.01   +0.05 dBm, 2.99
-40 dBm             -0.47 dBm, 3.02   -2.30 dBm, 3.02   +0.08 dBm, 3.03
-35 dBm             -0.51 dBm, 3.00   -2.37 dBm, 3.06   +0.00 dBm, 3.02
-30 dBm             -0.52 dBm, 2.97   -2.54 dBm, 3.27   -0.05 dBm, 2.97
-25 dBm             -0.46 dBm, 3.01   -3.26 dBm, 3.35   -0.00 dBm, 2.81
==================  ================  ================  ================

From -45 to -25 dBm per tone the products rise 3:1 within 0.2 at tt and
ff_cold; at ss_hot they rise faster from -30 dBm up and the intercept
falls by 1 dB. Every figure lies above the -12 dBm of the specification.
Compression and the 1.71 GHz blocker are in sections 7.1 and 7.4.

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
with lna_macro simulated from its merged extracted netlist as in section 4. The standby and turn-off rows count the supply pin and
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
     - 0.515 uA
     - ff_hot
     - power_down, operating point
   * - supply and ibias pin current 1 us after enable falls
     - <= 1 uA
     - 0.527 uA
     - ff_hot
     - power_down, transient
   * - gain within 0.5 dB of its final value, after enable rises
     - <= 1 us
     - 0.371 us
     - ss_cold
     - turn_on, transient with a tone
   * - gain step, high gain less low gain
     - 8.5 to 11.5 dB
     - 10.20 to 10.55 dB
     - ss_hot, ff_hot
     - gain_step, AC
   * - gain with test_en high, enable low and gain_low high, against high
       gain (project row)
     - <= 0.1 dB
     - 0.00028 dB
     - ff_cold
     - gain_step, AC
   * - largest S11 in low gain, 1.565 to 1.585 GHz
     - <= -7 dB
     - -11.9 dB
     - ff_hot
     - sp, AC
   * - smallest Rollett K in low gain, 0.1 to 10 GHz
     - > 1
     - 14.40
     - ss_hot
     - sp, S-parameters
   * - largest abs(Delta) in low gain, 0.1 to 10 GHz
     - < 1
     - 0.927
     - ss_cold
     - sp, S-parameters
   * - noise figure in low gain, from .noise
     - <= 6 dB
     - 5.20 dB
     - ff_hot
     - noise, .noise
   * - model gain against transistors in low gain
     - <= 1 dB
     - 0.059 dB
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
ff_cold, section 9.2). The table below gives the three figures at every
corner of the modes configuration, from the same run.

===========  ============  ===================  ============
corner       standby (uA)  1 us after off (uA)  turn-on (us)
===========  ============  ===================  ============
tt           0.0079        0.0250               0.225
ss_hot       0.0261        0.0499               0.275
ss_cold      0.0002        0.0015               0.371
ff_cold      0.0068        0.0173               0.177
ff_hot       0.515         0.527                0.135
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
current does not change. The input match does move, from -18.4 dB or
better in high gain to -11.9 dB or better in low gain, because the cascode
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
tt           18.06       7.65        10.41       -13.2     15.16     4.45
ss_hot       18.50       8.31        10.20       -13.7     14.40     4.80
ss_cold      19.02       8.81        10.21       -14.7     14.52     3.52
ff_cold      17.56       7.06        10.49       -12.9     17.10     3.96
ff_hot       17.33       6.78        10.55       -11.9     17.02     5.20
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
(`make crossings`, doc/crossings.rst, run of 2026-12-25 on the design of
the CI run of section 4, extracted outside CI). Cinj was re-centred for
the assembled macro (design note 47) and again for its pads and ESD pairs
(design note 54), so that the extremes lie 0.16 and 0.13 dB inside 10 to
12 dB.

===========  ==============
corner       flip gain (dB)
===========  ==============
tt           10.79
ss_hot       11.46
ss_cold      10.71
ff_cold      10.44
ff_hot_low   11.53
ss_hot_bcs   11.87
ff_cold_wcs  10.16
sf           10.76
fs           10.90
===========  ==============

With mismatch, 16 fixed-seed samples at tt gave flips from 10.04 to
11.51 dB with a standard deviation of 0.37 dB (sign-off rows
test_threshold and test_threshold_spread of section 4, Figure 6, extracted
macro). The threshold bench holds the tone-on state and reads the
decision at the sequencer's sampling time; near the flip the full
sequence and this bench differ by up to 0.5 dB, because the comparator's
gain stage is still switching at the deciding sample. The tester's guard
band takes the corner spread, 3 sigma of mismatch and that 0.5 dB together:
a part reads pass = 1 only if its gain is above 8.5 dB (10.16 dB less
3 sigma and 0.5 dB), and every part with a gain above 13.5 dB (11.87 dB
plus 3 sigma and 0.5 dB) reads pass = 1. A part that meets the
specification (at least 14 dB) therefore always passes, and a part under
8.5 dB always fails. The part cut to 8 dB of the sign-off row
test_flags_cut fails at every corner.

.. image:: plots/flip_samples.png

6.4 Noise of the test path
~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the test path is an estimate from .noise. With
the detectors and the comparator biased and the tones off, the noise at
the comparator's first stage, referred back to the detector difference by
that stage's gain (14.4) and integrated from 1 kHz to 10 GHz, is
138 uV rms (`make test-noise` of 2026-12-25, tt, detector pair and
comparator extracted). Near the flip the detector difference moves about
1.8 mV per dB of gain (the model's detector transfer at tt, section 7.2),
so this noise moves the flip gain by about 0.08 dB rms, small against the
0.37 dB sigma of mismatch. The amplifier's own output noise, folded down
by the tone in the square-law detector, adds about 1.5 nV per root hertz
at the detector difference by hand (2 k_det A_out at the flip times the
1.9 nV per root hertz at rf_out of the noise run of section 4), some
4 uV over the comparator's bandwidth, which is negligible. Neither figure is a periodic noise analysis.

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
compiled with OpenVAF (`make model`). It holds the ESD pair's load on
rf_in (c_esd), the coupling capacitor and a series RLC gate branch (c_dc,
r_in, l_in, c_in), a transconductance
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
impedance over 1.45 to 1.70 GHz, the gain fitted over the band; c_esd from
a copy of the pair beside the macro, whose current and the pad's are
taken off the source current before the gate branch is fitted, and c_pin
with the pad taken off), the noise
density from .noise, the compression from five short transients of the
macro (-30, -16, -13, -10 and -7 dBm), with v_sat set so that the model's
input 1 dB point falls on the transistors', and the detector law from a
transient of the test blocks alone in three phases (output tone, test
tone, both). The rail filter is held at the schematic's values (12.7 ohm,
60 pF). The model is then run in the same board and its gain and
compression compared with the transistors' at 1.575 GHz (rows
model_gain_agreement and model_compression). The table below gives the
fitted parameters at each corner from the model runs of the sign-off run
of section 4 (extracted macro).

========================================  ========  ========  ========  ========
parameter                                 tt        ss_hot    ss_cold   ff_cold
========================================  ========  ========  ========  ========
transistor gain (dB)                      18.06     18.5      19.02     17.56
model gain (dB)                           18.01     18.45     18.97     17.51
gain error (dB)                           0.05488   0.05861   0.05521   0.0501
noise figure, both (dB)                   1.055     1.24      0.7855    0.8395
model flip gain, fitted law (dB)          10.54     10.86     10.35     10.42
transistor input P1dB (dBm)               -10.39    -13.24    -14.02    -9.062
model input P1dB (dBm)                    -10.32    -13.06    -13.98    -9.124
c_esd (fF)                                81        83.99     78.35     77.52
c_dc (fF)                                 2069      2274      2272      1863
r_in (ohm)                                59.51     57.95     61.44     61.95
l_in (nH)                                 0         0         0         0
c_in (fF)                                 715.1     711.7     720.8     726.3
gm (mS)                                   51.77     49.13     54.13     55.38
v_sat (mV)                                323.8     236.8     209.5     365.4
r_load (ohm)                              67.09     73.29     73.11     61.1
l_load (nH)                               7.519     7.519     7.459     7.507
c_load (fF)                               312.6     315.5     314.4     311.7
g_det (mS)                                0.3325    0.1523    0.3295    0.5974
c_det (fF)                                59.58     30.74     64.8      106.9
en (nV/rtHz)                              0.4459    0.5204    0.3262    0.3461
r_term (ohm)                              49.06     53.37     53.22     44.96
c_pin (fF)                                348.5     356.9     348.7     341.2
c_inj (fF)                                584.3     574.6     601.9     559.8
k_det (1/V)                               17.15     12.4      24.09     23.31
k_ref                                     0.8453    0.8529    0.8229    0.8214
det_offset (mV)                           1.221     0.5824    0.8052    1.748
tau_det (ns)                              43.05     44.79     42.51     42.68
i_leak (nA)                               7.186     25.12     0.1553    6.508
transistor compression at -16 dBm (dB)    -0.1911   -0.445    -0.5175   -0.1633
transistor compression at -13 dBm (dB)    -0.4271   -1.049    -1.247    -0.3334
transistor compression at -10 dBm (dB)    -1.086    -2.339    -2.699    -0.7198
transistor compression at -7 dBm (dB)     -2.595    -4.291    -4.75     -1.616
========================================  ========  ========  ========  ========

The model's flip gain is taken where its tone-on detector difference
crosses zero. From the fitted law it lies within 0.6 dB of the
transistors' flip without mismatch at the four corners (section 6.3).
The model is run in the benches' board with the chip pads, so c_esd is
the pair alone and c_pin holds the test pin's pair and termination
without the pad.
i_leak is the supply pin current with enable low, from the model
bench's own operating point at that corner.

The modes configuration fits the model in low gain at each of its five
corners by the same bench (model_low_gain, `signoff run
signoff/nyagnss_lna_modes.toml` of the same CI run, extracted macro), and
compares its gain with the transistors' in low gain (row
model_gain_low_gain of section 5.1). The table below gives the low-gain
parameters; the others are those of the table above, and at ff_hot they
come from the same fit.

========================================  ========  ========  ========  ========  ========
parameter                                 tt        ss_hot    ss_cold   ff_cold   ff_hot
========================================  ========  ========  ========  ========  ========
transistor gain, low gain (dB)            7.65      8.308     8.81      7.065     6.782
model gain, low gain (dB)                 7.595     8.249     8.755     7.015     6.731
gain error, low gain (dB)                 0.05476   0.05872   0.05528   0.04958   0.05128
noise figure, low gain, both (dB)         4.445     4.792     3.521     3.958     5.196
r_in, low gain (ohm)                      59.89     58.66     62.18     62.3      60.64
l_in, low gain (nH)                       0         0         0         0         0
c_in, low gain (fF)                       617.3     609.4     619.3     629.1     609.1
gm, low gain (mS)                         13.78     13.3      14.65     14.68     13.7
en, low gain (nV/rtHz)                    1.577     1.721     1.287     1.379     1.803
========================================  ========  ========  ========  ========  ========

7.1 Compression
~~~~~~~~~~~~~~~

`make compression` sweeps a single tone from -40 to 0 dBm on the model
fitted at tt, in the same board with its chip pads. Figure 7 shows the
model's gain with the transistors' levels of the fit. The model's input
1 dB compression point is -10.35 dBm (single tone, 2 dB steps, `make
compression` of 2026-12-25, on a fit of the protected macro's
extraction) against the transistors' -10.39 dBm at tt, and the
transistors' gain has fallen 0.19, 0.43, 1.09 and 2.60 dB at -16, -13,
-10 and -7 dBm. The transistors' point lies 2.1 dB higher than on the
macro without its ESD pairs (-12.51 dBm), because Ls of 1.2 nH
degenerates M1 more. The amplifier compresses before the pair conducts:
at -10.4 dBm the pin swings 0.33 V peak (1.70 times the source EMF at
tt, AC of the extracted macro), well short of a diode's forward
voltage, and the gate 0.25 V.

.. image:: plots/compression.png

7.2 Detector transfer
~~~~~~~~~~~~~~~~~~~~~

`make detector-transfer` runs the model with the tone injected and the
output level set through gm, at the tt, ss_hot and ff_cold fits (Figure 8).
The difference crosses zero at 10.34, 10.66 and 10.21 dB of normal-mode
gain at tt, ss_hot and ff_cold (`make detector-transfer` of 2026-12-25, on
fits of the protected macro), against 10.54, 10.86 and 10.42 dB from the
fitted law. The model's law is square at every level, while the
transistor detectors compress, so at the healthy output the model gives a
larger difference than the transistors. The decision only needs the sign
near the flip, where the law was fitted.

.. image:: plots/detector_transfer.png

7.3 Intercept on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

`make iip3` also runs two tones of -30 dBm on the model fitted at tt. It
gives -1.33 dBm, as the tanh law predicts from the fitted v_sat
(-1.43 dBm), against -0.47 dBm on transistors at -40 dBm per tone and
-0.52 dBm at -30 dBm. The model's single third-order term is set by the
1 dB point, so it overstates the transistors' third-order term at low
levels by about 0.9 dB of intercept.

7.4 Blocker
~~~~~~~~~~~

`make blocker` applies a -50 dBm carrier at 1.575 GHz with a 1.71 GHz
blocker from -40 to 0 dBm, both from the 50 ohm source, and takes the
carrier's gain over three periods of their 45 MHz beat after 100 ns
(blocker bench, transistors on the protected macro's extraction, run of
2026-12-25). The table below gives the blocker level at which the
carrier's gain has fallen 1 dB.

=======  ===================  ==========================  =======================
corner   gain, small blocker  1 dB desensitisation level  gain drop at 0 dBm
=======  ===================  ==========================  =======================
tt       18.05 dB             -12.3 dBm                   14.5 dB
ss_hot   18.49 dB             -15.3 dBm                   16.3 dB
ff_cold  17.54 dB             -10.7 dBm                   13.1 dB
=======  ===================  ==========================  =======================

The level lies 1.9 dB under the carrier's own input P1dB at tt, so the
blocker desensitises the amplifier through the same compression of the
stage.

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
     - 0.116 ns
     - flow bench
   * - violations after detailed routing
     - 0
     - flow bench

The bench's cases are: the healthy part (done after 28 cycles, pass = 1),
the gain cut to 8 dB, 1 dB on each side of the model's flip gain (10.58 dB),
a dead tone, a comparator stuck high, a second test after a pass with the
gain cut to 7.96 dB (done and pass clear at the detected edge and the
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
die, with the macro's four nets on its west edge and the chip's pins on
its east edge (section 10.2); its run took 69 s in the CI run of
section 4.

9. Layout
---------

9.1 The macro
~~~~~~~~~~~~~

The macro is delivered as one drawn cell, lna_macro, of 511 by 406 um
(0.207 mm2). layout/draw_macro.py places the nine blocks of section 9.2,
rings each with a substrate tie, and joins them with straight metal;
`make` writes build/gds/lna_macro.gds and its abstract
build/lef/lna_macro.lef (layout/write_lef.py), and neither is committed.
Figure 9 is drawn from the built GDS. The input sits at the west edge:
rf_in reaches its ESD pair, 33 um wide at the west edge, on TopMetal1 and
runs on to the coupling capacitor's top plate, and g1 is
reached only on the capacitor's bottom plate, from the bias replica
below it and the injector above it. rf_out leaves the core's output bus
on TopMetal1, enters the output detector's coupling capacitor, and runs
on TopMetal2 to the east edge beside vdd_lna, the other end of Ld. g1's
wiring stays west of x = 67 um and rf_out's east of x = 108 um, with the
core's vdd_lna drop and the substrate rings between them. test_rf enters
at the east edge through the attenuator and reaches the injector on a
Metal4 track 60 um from g1. The wires between the blocks run in a channel
above the detector on Metal4 tracks, with rf_out and vdd_lna over them on
TopMetal2, and in a channel at the west edge on Metal3. The rings are
bridged on Metal1 to one ground, with the vss pin at the south edge
beside src. The two ESD pairs reach vdd on 6 um of TopMetal2 (the input's
pair straight up the west edge to the vdd pin's rail, the test pin's pair
on TopMetal1 under the channel and TopMetal2 to the vdd spine) and vss on
a TopMetal2 bus 5 um tall along the south edge through the vss pin. The
supply and stage-current straps keep under the kit's current density
(design note 44).

.. image:: plots/lna_macro.png

Figure 9. lna_macro from build/gds/lna_macro.gds (`make plots`).

lna_macro has a configuration of its own, signoff/lna_macro.toml, with
DRC, LVS, the abstract's check and one row at tt, ss_hot and ff_cold. Magic
draws no device for the kit's ESD diodes, so signoff matches the macro's
drawing with the kit's KLayout LVS deck, and takes the project's own
netlist for the row: Magic's per-finger extraction of the macro without its
two pairs (layout/macro_bare.toml), joined with each pair's own netlist, the
kit's two devices with Magic's wiring capacitance of the pair
(layout/esd_netlist.py). The table below gives its results from the CI run
of section 4.

==============================================  ======================================================================
check                                           result
==============================================  ======================================================================
DRC, kit deck                                   no violation
LVS, kit's KLayout deck                         129 devices and 15 ports match
abstract (lef check)                            size 511 by 405.95 um, 15 pins, no metal outside a PIN or OBS
wiring capacitance of the project's netlist     4402 fF
own rule script (LU.b, wide-metal spacing)      no violation (make rules, same CI run)
gain at 1.575 GHz, whole macro extracted        15.54 to 16.17 dB (ff_cold to ss_hot), limit >= 14 dB, per-finger netlist
planted fault comparator_ground_open            caught by LVS
==============================================  ======================================================================

The row simulates that netlist, Magic's extraction as signoff makes it,
with each finger a device of its own. It reads about 2.2 dB under the
gain of section 4, which the benches of the models configuration take
from the same extraction with each device's fingers merged back
(layout/merge_fingers.py, which flattens the macro's schematic to find
each finger's device). signoff's own notes give the kit's RF transistors,
simulated finger by finger, up to 20% more gate capacitance and less gate
resistance; no run separated that from other causes of the difference. The planted
fault leaves out the two bridges that join the comparator's ring to its
neighbours'; LVS then finds a comparator device that reaches vss only
through the substrate.

9.2 Blocks
~~~~~~~~~~

Nine blocks are drawn by layout/draw_core.py from the kit's PCells,
the kit's fixed ESD cells and straight metal, and checked by signoff with
the kit's DRC deck, and with Magic and netgen, or for rf_esd with the
kit's KLayout LVS deck. The table below gives their size and checks from
the block configurations of the CI run of section 4; no GDS is committed.

==============  ==================  ==========================  ============
block           size                LVS                         DRC
==============  ==================  ==========================  ============
rf_esd          24.9 x 37.1 um      2 devices, 3 ports match    no violation
lna_core        120.8 x 41.0 um     6 devices, 8 ports match    no violation
bias_replica    57.8 x 48.2 um      7 devices, 5 ports match    no violation
rail_filter     292.8 x 162.9 um    9 devices, 3 ports match    no violation
tone_injector   84.9 x 23.9 um      6 devices, 6 ports match    no violation
ref_attenuator  39.6 x 85.8 um      2 devices, 3 ports match    no violation
detector_pair   224.0 x 132.4 um    33 devices, 7 ports match   no violation
comparator      155.2 x 188.6 um    29 devices, 6 ports match   no violation
mode_control    208.0 x 71.9 um     33 devices, 12 ports match  no violation
==============  ==================  ==========================  ============

rf_esd places the kit's fixed diodevdd_2kv and diodevss_2kv cells side by
side with their pad combs facing, joined on one Metal2 spine, and crosses
their ends with Metal3 straps to vdd and vss. The rail filter's 60 pF is
eight cap_cmim units of 70.66 um square, each under the kit's 5625 um2
limit for one device (MIM.g). It attenuates the supply 0.52 dB at 20 MHz,
which is the divider of its resistor against the core's load alone, since
its RC corner lies at 209 MHz; its row is taken at 1.575 GHz. lna_core
holds M1 (two devices of 60 fingers, drawn as one row of 120), M2 and M2s,
the coupling capacitor and the load resistor. bias_replica
holds the two fast-start switches in one well tied to ibias, and the tone
injector the hold switch of Cinj's inner node. In the tone injector
test_rf runs away from g1, which sits on Cinj's top plate. mode_control is
one stack of device rows, as in the comparator, with the timer's, vcasc's
and vsteer's capacitors beside them. The comparator's mirror and gain
device are each two devices of 6.25 um in series, inside the kit's PCell
range of 10 um. Each block also has a configuration of its own with one
row at tt, ss_hot and ff_cold (two for the tone injector), and all nine
gave SIGNOFF PASS in the same CI run; the table below gives those rows.

==============  ==============================================  ================  ==============
block           row                                             worst             limit
==============  ==============================================  ================  ==============
rf_esd          load of one pair at 0 V, 1.575 GHz              77.5 to 84.0 fF   70 to 92 fF
lna_core        core gain in its own bench                      16.91 dB          >= 14 dB
bias_replica    core current                                    5.22 to 5.51 mA   4.5 to 6.5 mA
rail_filter     attenuation from vdd to vdd_lna at 1.575 GHz    16.12 dB          >= 12 dB
tone_injector   tone at g1, test mode over normal mode          46.23 dB          >= 40 dB
tone_injector   tone at g1 in test mode, -20 dBm at test_rf     17.39 to 20.21    15.5 to 22.8 mV
                                                                mV
ref_attenuator  ratio k_ref                                     0.786 to 0.857    0.77 to 0.87
detector_pair   difference at equal tones, output 160.4         0.110 mV          -0.14 to 0.14 mV
                degrees ahead
comparator      decision offset                                 -0.064 mV         -0.3 to 0.3 mV
mode_control    fast-start pulse after enable rises             174 to 271 ns     120 to 400 ns
==============  ==============================================  ================  ==============

The project's own rule script (layout/check_rules.py) measures the kit's
LU.b and wide-metal spacing rules on every block and on the macro, and
found no violation.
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
.. image:: plots/rf_esd.png

10. Integration
---------------

10.1 Pins of the macro
~~~~~~~~~~~~~~~~~~~~~~

The table below gives each pin of lna_macro with its metal, side and the
centre of its pin shape from the macro's lower-left corner, as
flow/pin_table.py reads them from build/lef/lna_macro.lef (`make`, then
`python3 flow/pin_table.py build/lef/lna_macro.lef`). Ld goes between
vdd_lna and rf_out, and Ls from src to the board's ground, each through
a pad of the chip; Lg is on the board in front of rf_in. The abstract
covers every other metal of the macro with OBS, so top-level wires must
reach the pins from outside the edge.

========  =========  =========  =====  =======  =======  ===============
pin       direction  layer      side    x (um)   y (um)  size (um)
========  =========  =========  =====  =======  =======  ===============
vdd       inout      TopMetal2  west     1.500  242.500  3.000 x 4.000
ibias     input      Metal4     west     0.500  218.320  1.000 x 0.600
gain_low  input      Metal4     west     0.500  206.000  1.000 x 0.600
enable    input      Metal4     west     0.500  204.000  1.000 x 0.600
test_en   input      Metal4     west     0.500  202.000  1.000 x 0.600
rf_in     input      TopMetal1  west     6.500   79.000  13.000 x 10.000
cmp       output     Metal4     east   510.500  248.000  1.000 x 0.600
bias_on   input      Metal4     east   510.500  244.000  1.000 x 0.600
shunt_on  input      Metal4     east   510.500  240.000  1.000 x 0.600
tone_on   input      Metal4     east   510.500  236.000  1.000 x 0.600
vdd_lna   inout      TopMetal2  east   509.500  145.600  3.000 x 3.000
rf_out    output     TopMetal2  east   509.500  140.500  3.000 x 3.000
test_rf   input      Metal5     east   509.500   19.000  3.000 x 4.000
vss       inout      TopMetal2  south  116.500    1.250  17.000 x 2.500
src       inout      Metal5     south  136.000    0.500  14.000 x 1.000
========  =========  =========  =====  =======  =======  ===============

The sequencer's four nets (tone_on, shunt_on, bias_on, cmp) leave the
east edge in the order of the sequencer's own pins, 4 um apart. rf_in and
test_rf carry their ESD pairs inside the macro (section 10.4). src,
rf_out and vdd_lna reach Ls and Ld through pads of the chip, whose
protection is the chip's and is not part of the macro.

10.2 Sequencer block
~~~~~~~~~~~~~~~~~~~~

The sequencer is delivered as rtl/lna_sequencer.sv and as a routed block
of 140 by 140 um from the kit's stock OpenROAD flow, kept out of the
macro's GDS. `make sequencer` runs the flow of flow/ and writes the
block's GDS, abstract LEF and DEF to build/sequencer (none is committed).
Its four nets to the macro leave the block's west edge and the chip's
pins its east edge, all on Metal3. VDD and VSS are the block's two 5 um
rings on TopMetal1 and TopMetal2, VDD outside VSS. The table below gives
its pins from the run of `make sequencer` of 2026-12-25, which routed
the block with no violation, at the centre of each pin shape from the
block's lower-left corner; every signal pin is a 0.72 by 0.20 um shape at
the edge.

==========  =========  ====================  =====  ===============  ===============  ==============================
pin         direction  layer                 side   x (um)           y (um)           top-level net
==========  =========  ====================  =====  ===============  ===============  ==============================
tone_on     output     Metal3                west   0.36             85.26            tone_on of lna_macro
shunt_on    output     Metal3                west   0.36             86.10            shunt_on of lna_macro
bias_on     output     Metal3                west   0.36             86.94            bias_on of lna_macro
cmp         input      Metal3                west   0.36             87.78            cmp of lna_macro
clk         input      Metal3                east   139.64           44.10            clk chip pin
test_en     input      Metal3                east   139.64           81.06            test_en chip pin and lna_macro
test_start  input      Metal3                east   139.64           85.26            test_start chip pin
done        output     Metal3                east   139.64           86.94            done chip pin
pass        output     Metal3                east   139.64           94.50            pass chip pin
VDD         inout      TopMetal1, TopMetal2  ring   3.66 to 136.50   6.18 to 133.68   vdd of lna_macro
VSS         inout      TopMetal1, TopMetal2  ring   10.66 to 129.50  13.18 to 126.68  vss of lna_macro
==========  =========  ====================  =====  ===============  ===============  ==============================

10.3 Placement
~~~~~~~~~~~~~~

The block is placed east of the macro, with its west edge 20 um from the
macro's east edge and its lower edge 150 um above the macro's, so that its
four west pins (y 235.3 to 237.8 um in the macro's frame) lie level with
the macro's tone_on to cmp (y 236 to 248 um) in the same order. Seven
nets join the two: the four test nets run across the gap with one jog
each, test_en comes from the chip's pin to the macro's west edge and the
block's east edge, and vdd and vss join the block's rings to the macro's
vdd pin (west edge) and vss pin (south edge) through the chip's supply
straps. The flow leaves 10 ns of the 50 ns clock period outside the
block's outputs, and cmp enters a two-flop synchroniser, so these wires
are not timing-critical. The abstract LEF of the block marks every
routing layer over it as blocked, so no top-level wire crosses it.

10.4 RF pins, pads and protection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rf_in and test_rf are pads of the chip. Each has rf_esd beside its pin in
the macro: the kit's diodevdd_2kv from the pin to vdd and diodevss_2kv
from vss to the pin, the 2 kV pair, which is the smallest that the kit
offers. The diode to vdd returns to the vdd pin's TopMetal2 rail ahead of
the rail filter, so a discharge does not pass through the filter's
resistor, and both rails leave the pair on 6 um of TopMetal2. The ESD
level is the kit's name for the devices; no discharge was simulated, and
the chip's supply clamp between vdd and vss, which completes the path, is
the chip's. One pair loads its pin with 77.5 to 84.0 fF at 0 V over tt,
ss_hot and ff_cold (rf_esd configuration, row pair_load), a third of it
the pair's wiring.

Every bench of the macro models the chip's bondpad as 72 fF from each RF
pin to vss: the kit's default bondpad (an 80 um octagon from TopMetal2
down to Metal3) has 5,300 um2 of Metal3 at 12.0 aF/um2 and 265 um of
edge at 31.4 aF/um over the substrate in the kit's Magic extraction
rules, which is more than 60 fF. The input match is centred with both
pad and pair, for Lg 15 nH and Ls 1.2 nH. The tables below give S11 in
the band and the noise figure at tt on the extracted macro against the
pad capacitance and against the board's Lg within its tolerance at the
same Q (`make pad-sweep`, sp and noise benches, run of 2026-12-25).

==========  ===============  ==================  ============
pad         S11, worst (dB)  noise figure (dB)   gain (dB)
==========  ===============  ==================  ============
30 fF       -16.97           1.063               18.10
60 fF       -19.14           1.057               18.08
72 fF       -19.06           1.058               18.06
100 fF      -16.25           1.065               17.97
==========  ===============  ==================  ============

==========  ===============  ==================  ============
Lg          S11, worst (dB)  noise figure (dB)   gain (dB)
==========  ===============  ==================  ============
14.25 nH    -15.92           1.050               18.04
15.0 nH     -19.06           1.058               18.06
15.75 nH    -17.66           1.076               18.02
==========  ===============  ==================  ============

The flip gain depends on the tester's tone level only through the
detectors' small departures from a square law, because the reference and
the injected tone both scale with it. The table below gives the flip gain
at tt without mismatch against the available tone level at test_rf, with
no mismatch between the tester's source and the pin (`make tone-sweep`,
threshold bench, run of 2026-12-25).

============================  ==============
tone at test_rf (available)   flip gain (dB)
============================  ==============
-26 dBm                       11.35
-23 dBm                       10.95
-20 dBm                       10.79
-17 dBm                       10.73
-14 dBm                       10.72
============================  ==============

Below the specified -20 dBm the flip rises, by 0.56 dB at -26 dBm, as the
detectors' offset weighs more against a smaller difference; above it the
flip stays within 0.07 dB.

The pins that need pads and protection of the chip's own are clk,
test_en, test_start, pass and done at the sequencer, enable, gain_low,
test_en and the reference input ibias at the macro's west edge, vdd and
vss, and src, rf_out and vdd_lna, which lead to the off-chip inductors.

11. Open and waived items
-------------------------

Every row of the specification and every row of the modes was met in the
CI run of section 4, whose last line was SIGNOFF PASS for all thirteen
configurations (the macro's benches, the modes, the drawn macro and one
per drawn block), and signoff/pending is empty. The items below were not
run or are estimates, and are stated as such.

* The noise of the test path (section 6.4) is an estimate from .noise with
  the tones off and a hand figure for the folded amplifier noise, because
  ngspice has no periodic noise analysis.
* The Q-10 inductors Ls and Ld are lumped models outside the drawn
  macro, and the sequencer's standard cells are simulated from their
  SPICE netlists; the sequencer's routed layout is not extracted.
* The flow's `make lvs` fails as installed and was not run; the
  sequencer's layout is judged by the flow's routing and timing reports.
  The macro and the sequencer were not drawn or checked together at a
  chip's top level.
* The ESD pairs are the kit's devices at the level the kit names them
  (2 kV); no discharge was simulated, and the supply clamp that completes
  the discharge path is the chip's. src, rf_out and vdd_lna, which lead to
  the off-chip inductors through pads, have no protection in the macro.
* The chip pads are modelled as 72 fF to vss at rf_in and test_rf; the
  inductors' pads at src, rf_out and vdd_lna and the bond wires are not
  modelled.
* Antenna and density rules were not run on the drawn blocks or the
  macro.
* The macro's extraction is capacitance only, so the resistance of its
  straps is not simulated; design note 44 gives their current density.
* det_p carries 10 fF more wiring than det_n (183 against 173 fF in the
  merged extraction), because its run to the comparator is longer; the
  threshold and testmode benches simulate it.
* The modes were run at the five corners of their configuration only;
  the crossed corners of doc/crossings.rst run the benches of the
  specification in high gain.
* The turn-off bench has no tone, so its figure and Figure 5 give the
  current after enable falls, not the gain.
* The six planted faults (coupling_cap_decade, load_resistor_decade,
  dropped_substrate_tie, pass_without_tone_off, vcasc_switch_polarity and
  comparator_ground_open) were each caught in the same CI run. The last
  leaves the comparator's ground to the substrate in the macro and is
  caught by the macro's LVS.
