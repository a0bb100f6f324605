..
   ---------------------------------------------------------------------------
   design_notes.rst    design failures met while building, with cause and fix
   ---------------------------------------------------------------------------

Design notes
============

Each entry below is a failure met while building, with its cause and the fix
taken. Entries 1 to 6 come from schematic simulations: 1 to 3 from the
current bench at tt, 4 to 6 from the first detector bench (since replaced by
benches/detector_pair.sp) at the corners that they name. Entries from 7 on
name their own runs.

1. Gate bias at power-up
------------------------

The current bench read 31 mA with the gate of M1 at 1.17 V, 1.6 us after the
supply ramp. The bench's 50 uA reference was a fixed current into a die with
no supply, so at t = 0 it drove ibias to 6.9 V and charged the gate node to
6.3 V through the feed. A real reference is fed from the same supply, so the
benches now ramp the reference with the supply. Applying the reference
ahead of vdd is outside the conditions of use of the macro.

2. Slow gate-bias settling
--------------------------

With the reference ramped, the supply current was still only 2.3 mA at
1.6 us. The feed (27 kohm, 5 pF filter, 60 kohm) into a 4 pF coupling
capacitor settled with a time constant near 580 ns. The feed was changed to
10 kohm, 3.2 pF and 30 kohm, and Cdc to 2 pF, which gives about 150 ns at a
noise cost near 0.1 dB. The gate inductor on the board was retuned from 16 to
18.5 nH for the smaller Cdc.

3. Current measure without a value
----------------------------------

The first current bench placed its .meas card beside a run command in the
control block, so the measure ran before the analysis and ngspice reported
an empty vector. The measure now runs inside the control block after the
analysis.

4. Detector loading against matching
------------------------------------

The planned detectors drive the gate of a weak-inversion PMOS pair. With the
kit's RF model, a 200 um2 gate-driven device already loads rf_out with
0.26 pF and 1.5 mS, and four such devices give about 0.31 mV of offset
against a 1.8 mV signal, 2.2 dB at 3 sigma. The tone now drives the source
of a common-gate PMOS whose gate is grounded. The source-driven device
rectifies with Ut instead of n Ut and its gate no longer loads the output,
so 600 um2 devices fit within 0.3 pF at tt.

5. Detector recovery after a healthy tone
-----------------------------------------

With 4 uA tails the output detector did not recover from a 200 mV tone within
the 400 ns of the tone-off phase. The tails were raised to 6 uA, which gives
about 300 ns at every corner.

6. Open block targets of the test path
--------------------------------------

These block targets are still missed in the detector bench. The test-mode
load at rf_out is 0.34 pF at ff_cold, above the 0.3 pF aimed at. After
bias_on rises, a pass 2 dB above the threshold takes 213 to 247 ns at the
slow corners instead of 200 ns. The sequencer raises bias_on with test_en,
and at least 7 cycles (350 ns) pass before the tone is switched on and 8 more
before it is sampled, so the whole-circuit test is not affected at the four
corners.

The ideal signal A^2/(4 Ut) of step 8 of the sizing table is about 1.7 times
the detector signal that the detector bench shows, so that step's spread is
optimistic. The spread is taken from the threshold bench.

7. Flip taken at the first stage
--------------------------------

The threshold bench searched on the balance of the comparator's first stage,
but the sequencer samples cmp after the gain stage and the inverter. On the
schematic at tt the decision flips where the first stage is 2 to 3 mV off
balance, and the gain stage's own mismatch moved it by up to 10 mV (about
0.15 dB) in one of 16 samples. The bench now searches on the sequencer's
input cell against mid-supply and uses the first-stage balance only to aim
the first step (benches/lna_measure.py, decision_flip). The first version of
that search allowed 9 simulations and ran out in the 10 mV sample
(`signoff sim signoff/nyagnss_lna.toml threshold --corner tt`), so it allows
12. With the gain stage inside the figure the spread rose from 0.22 to
0.36 dB (schematic, 16 samples, 10.07 to 11.41 dB).

8. Coupling from g1 to rf_out
-----------------------------

Before lna_core was drawn, 5 fF from g1 to rf_out was added to the
schematic and the sp bench was rerun at the four corners. The smallest K fell
from 1.103 to 1.065 at ss_cold and stayed above 1.33 at the other corners,
so the layout was given a budget of 5 fF. The drawn core brings g1 in on
Metal3 at one side and rf_out out on Metal2 at the other, with the vcasc
straps between them, and Magic finds no capacitance from g1 to out.

9. Input match moved by the drawn core
--------------------------------------

With the extracted lna_core the largest S11 rose from -29.3 to -12.5 dB at
tt, outside the 6 dB margin kept to the -7 dB limit, and the gain fell by
0.9 dB. The gate wiring adds about 100 fF to g1 (34 fF to mid, 44 fF to src,
28 fF to vss), which detunes the input and lowers its real part. The gate
inductor was re-centred from 18.5 to 17 nH and the degeneration inductor
raised from 0.6 to 0.7 nH on the extracted tt netlist (a sweep of both in
the sp deck). The largest S11 is then -24.2 dB at tt and -19.2 dB at
ss_cold, the gain 19.6 dB at tt, and the smallest K 1.059 at ss_cold.

10. Layout first cuts
---------------------

The lna_core source bus and its stub were first drawn as two via stacks
meeting edge to edge, so their cuts broke the via spacing rules; the stub is
now plain metal fed through the bus's own vias. Full Metal3 gate planes over
both devices added about 7 fF each from out to vcasc and from g1 to mid;
they were cut back to the lower strips. The block bench's single-point AC
sweep left `meas ... at=` nothing to interpolate, so it sweeps three
points.

Extraction through the models configuration failed, because signoff asks
for the merged netlist that the extraction is meant to produce. Each block is
extracted through its own analog configuration instead.

11. Bent resistors of the detector pair
---------------------------------------

The detector loads, the bias resistor and the kick resistors were straight
rppd of 282, 413 and 19 um on the schematic. Drawn bent, they extracted with
the segment length and the bend count, and the kit's model then gives
(b+1) l + (2 w / 1.85 + ps) b, which fell 5, 13 and 0.5 um short of the
schematic with the first segment lengths (32.65 um was drawn as 31.05 um).
The schematic now carries the drawn segments (l 32.65, 33.18 and 8.825 um
with 7, 11 and 1 bends), whose modelled lengths equal the straight values,
and LVS compares like with like.

12. Slow decision on the drawn comparator
-----------------------------------------

The first 16-sample threshold run on the extracted macro
(`signoff sim signoff/nyagnss_lna.toml threshold --corner tt --samples 16`)
found flips from 10.4 to 14.0 dB in 11 samples and no flip between 7 and
15 dB in the other 5. The decision read at 200 ns had not settled. The gain
stage's output stage2 was drawn with about 31 fF of wiring, 8 fF of it to
cmp on the neighbouring trunk and buses (a Miller capacitance across the
inverter), and its load carried about 0.19 uA. In sample 1 at 7 dB, with
stage1 66 mV under the diode, cmp turned 300 ns after the tone began, so
the bench read the state that it started from. The routing now runs stage2
and cmp each between nets that are static in the test (cmp to stage2
0.3 fF), and the gain stage and its load have four fingers each instead of
one: four times the current at the same trip point. In the same sample cmp
then turns within 160 ns.

The second 16-sample run still spread from 7.5 to 12.5 dB, because near the
trip the gain stage moves slowly and the bench read it at 200 ns, while the
sequencer's input flops take cmp 400 ns after the tone is switched on. Read
at 400 ns, the flips lay from 9.93 to 11.50 dB with a sigma of 0.483 dB.
Each sample still started from the operating point with no tone, where the
comparator sits on the side that its random offset picks, so a sample that
started on the pass side needed more drive to fail and one on the fail side
more to pass. In the macro the warm-up phase leaves the gain stage on its
fail side, with the tester's tone in the reference detector alone. The bench
now starts the gain stage there (stage2 at the supply) and reads the
decision at 400 ns. The flips then lie from 10.47 to 11.45 dB with a sigma of
0.294 dB (extracted, tt, 16 samples), each found in 5 to 7 runs.

That run took 86 CPU minutes, and the whole CI run that followed 169, over
the 150 allowed. The decisions of those samples all turned where the first
stage's balance stood 4 to 5 mV above zero, and the balance rose 10.4 mV per
unit of power gain. The search now starts from one run at 11 dB and aims
the next at that balance with that slope, then steps 0.1 dB; the slope and
the aim only guide it, and a wrong guide costs runs, not accuracy
(tests/test_measure.py, a slope off by a factor of 2 either way). The
16 samples then took 3 to 5 runs and 48 CPU minutes, with flips from 10.43
to 11.52 dB and a sigma of 0.304 dB
(`signoff sim signoff/nyagnss_lna.toml threshold --corner tt`, extracted).

13. Time of an extracted test transient
---------------------------------------

With the four drawn blocks extracted and their fingers merged
(layout/merge_fingers.py), the healthy whole-circuit transient of the
testmode bench at tt (`signoff sim signoff/nyagnss_lna.toml testmode
--corner tt`, 1.94 us with the co-simulated sequencer) took 270 s on one
thread, against about 4.8 CPU minutes for the same transient on the
schematic. The whole testmode bench at tt, with its cut search and both
transients, took 9.4 minutes. Merging the fingers keeps the extracted run
as fast as the schematic one; the 240 separate fingers of lna_core alone
had made a 300 ns transient four times slower.

14. Input of the model fitted as one series RLC
-----------------------------------------------

The first model fitted the whole input seen at rf_in as one series RLC
(`signoff sim signoff/nyagnss_lna.toml model --corner tt`, extracted). Its
inductance came out negative, because the input's reactance rises more
slowly than a capacitor's over 1.45 to 1.70 GHz, and the tone injection
could not be fitted at all. The model injects the tone at the node above
c_in, while the macro injects it at g1, behind the 2 pF coupling capacitor,
where the gate branch and the inductive board path meet near resonance.
The ratio of tone drive to signal drive reached 0.32 in the model at any
c_inj against 0.356 in the macro. The model now has the coupling capacitor
c_dc and a series RLC gate branch with the gate node between them, both
fitted from the current and the voltage at g1. A band whose reactance still
rises too slowly gives l_in = 0.

15. Model gain 2.2 dB high
--------------------------

With the input mended, the model's gain was 2.2 dB above the transistors'
at tt and its noise figure 0.28 dB high, although both had been fitted.
The model's tank returned to its vdd pin, which sits behind the 1 nH
package, while the macro's load returns to the rail filter's 60 pF. The
fitted noise density had also been scaled as if en were the model's only
noise, but the board's gate inductor adds its own. The model now has a
rail filter of the schematic's values (10 ohm, 60 pF), the tank is fitted
with the rail and the package taken off, and en is fitted from two model
runs (en = 0 and a trial value). The gain error is 0.07 dB and the noise
figures agree at the four corners.

16. Model flip gain 0.8 dB low
------------------------------

The model flipped at 10.02 dB at tt against 10.83 dB for the transistors'
threshold bench. Two causes were found. The detector law had been fitted
from four phases, one of them with no tones at all, but the pair's
cross-coupled loads do not add the effects of the two tones; with both
tones on, the difference was 2.2 mV below the sum of the single-tone
phases. The law is now fitted on the three phases that the test meets
(output tone, test tone, both), each settled for five time constants, with
the output tone at its phase to the test tone in the macro. Then c_inj
had been fitted so that tone gain over signal gain matched with the switch
closed, but the closed switch loads the gate 0.4 dB more in the macro than
in the model. What sets the flip is the tone gain over the normal-mode
gain, and c_inj is now fitted to that. The model flips at 10.59, 10.88,
10.38 and 10.53 dB at tt, ss_hot, ss_cold and ff_cold, within 0.6 dB of
the transistors.

17. Model transient stalled on its first step
---------------------------------------------

After the detector's load on rf_out was added to the model, every
transient of the model stopped at 50 fs with "timestep too small" at a
relative tolerance under 1e-3, and some ran for half an hour without
progress. The load was written as the bias state times c_det times
ddt(V), a time derivative multiplied by a varying factor, which OpenVAF
turns into an implicit equation. Written as the derivative of a charge,
ddt(bias state times c_det times V), the same runs finish in under a
second.

18. Tone lost in the logic bench's transients
---------------------------------------------

The first logic bench ran the model with the project's gear integration
at 25 ps steps. The output tone came out 0.5 dB under a 5 ps reference,
half of the 1 dB margin of the cases on each side of the flip gain,
because the second-order gear rule damps a 1.575 GHz tone at 16 points a
period. The bench's decks now use the trapezoidal rule with a truncation
factor of 7 (`set xtrtol=7`), which keeps the tone within 0.1 dB of the
reference at 25 ps and runs three times faster than gear at the tolerance
that the co-simulated sequencer imposes (`signoff sim
signoff/nyagnss_lna.toml logic --corner tt`).

19. Slack by corner from the stock flow
---------------------------------------

The stock flow's final reports (6_finish.rpt and the metrics of
6_report.json) give only the worst slack over both corners, and
`report_worst_slack -corner` is refused by this OpenROAD. The flow script
adds a final-stage hook (flow/corner_slack.tcl) that writes each corner's
worst setup and hold slack with `sta::worst_slack -corner`, and checks
that the worst of the two agrees within 1 ps with the flow's own metric.
The route violation count is taken from the router's report and must
equal the count in the route stage's metrics, so that an empty report is
never read as zero.

20. Extracted devices lost their layout flag
--------------------------------------------

Magic writes every extracted device with pre_layout=0, which tells the kit's
MOS model to leave out its estimated overlap and fringe capacitance (the
dlq and lov terms), because the extracted wiring stands in for it. The
finger merge rebuilt each device from the schematic's parameters and
dropped the flag, so the default pre_layout=1 counted the gate's
parasitics twice: M1's gate capacitance at its bias point was 518 fF
against 355 fF with the flag. The signed-off S11 of -24.2 dB at tt had been
centred on that double count. With the flag kept, the sp bench at tt
(`signoff sim signoff/nyagnss_lna.toml sp --corner tt`, extracted, Lg
17 nH) gave S11 of -8.9 dB and 20.7 dB of gain. layout/merge_fingers.py now
carries every instance parameter that the fingers share and refuses
fingers that disagree on one, or that disagree with the schematic
(tests/test_merge_fingers.py).

21. Input match re-centred on the repaired netlist
--------------------------------------------------

With the flag kept and Cdc, the load resistor and the tone injector drawn,
the largest in-band S11 at Lg = 17 nH was -10.2 dB at tt and -8.3 dB at
ss_hot_bcs (sp bench at the nine corners of design/crossings.toml). The sp
deck was rerun at those nine corners with Lg from 19.5 to 21 nH. At
20.1 nH the worst corners balance at -18.9 dB (ss_hot_bcs and ff_cold_wcs),
and at 20 nH, the catalogue value taken, S11 is -27.6 dB at tt and -18.2 dB
at ss_hot_bcs. The gain rose to 21.1 dB at tt and K stayed above 1.13 at
every corner. Ls stays at 0.7 nH.

22. Flip gain after the repair
------------------------------

With the flag restored and Lg still at 17 nH, the flip gain at tt had
dropped from 10.83 to 10.07 dB in a rerun of the threshold bench. Measured with the threshold bench without mismatch at the nine corners
(`signoff sim design/crossings.toml threshold`, extracted, Lg 20 nH), the
600 fF Cinj gave 10.13 dB (ff_cold) to 11.56 dB (ss_hot_bcs), so the re-tuned
input had taken back most of the shift, but ff_cold kept only 0.13 dB of
the 1 dB guard to the 9 dB edge. The flip moves only about 0.3 dB per dB
of Cinj, because Cinj is a small part of the impedance that the tone sees
at g1 (AC of the macro in the tone-on state, sides of 17 to 22.5 um). Cinj
was reduced in two measured steps: with 19 um sides the flip spanned
10.39 to 11.82 dB, 0.18 dB from the 12 dB guard at ss_hot_bcs, so the sides
were set to 19.4 um (568 fF), between the two measured runs. `make
crossings` gives the resulting table (doc/crossings.rst).

23. Detector offset taken at the wrong phase
--------------------------------------------

The detector block bench drove its two tones in phase, while in the
extracted macro the output leads the reference by 167 to 174 degrees at
the four locked corners (AC in the tone-on state). The two detectors couple
through their supply and substrate, so the offset depends on the phase:
with the tones in quadrature it was -0.214, -0.145 and -0.295 mV at tt,
ss_hot and ff_cold, outside the block's 0.14 mV row, and in phase it was
-0.001, 0.020 and -0.025 mV (block bench on the extracted pair). The bench
was then set to drive the reference 170 degrees ahead of the output, which
is the macro's angle with its sign reversed (note 50), and the offset was
-0.009 to -0.072 mV over the three corners (`signoff run
signoff/detector_pair.toml`).

24. Model compressed 1.5 dB early
---------------------------------

The model's v_sat was fitted to the transistors' compression at -10 and
-6 dBm, where the products already rise faster than 3:1, and the model's
1 dB point came out at -12.7 dBm against -11.2 dBm on transistors. The
model bench now takes the transistors' gain at -30, -16, -13, -10 and
-7 dBm, interpolates their 1 dB point, and sets v_sat so that the tanh law
compresses by exactly 1 dB at that gate amplitude. The model is run at the
same levels and its own 1 dB point compared (row model_compression): at tt
the transistors give -12.53 dBm and the model -12.48 dBm (`signoff sim
signoff/nyagnss_lna.toml model --corner tt`, extracted, Lg 17 nH before the
re-centring of note 21).

25. Rail filter unit over the MIM area limit
--------------------------------------------

The rail filter's schematic held four cap_cmim of 100 x 100 um, and the
kit allows at most 5625 um2 for one device (MIM.g). The 60 pF is now eight
units of 70.66 x 70.66 um (7.5 pF each with the perimeter). The series
rppd of 26 x 1 um is 12.7 ohm in the kit model, not the 10 ohm that the
schematic's comment gave, because its end contacts add 2.7 ohm; the drop
is 65 mV at tt and the model's rail now uses 12.7 ohm.

26. Injector isolation lost in the switch's own strips
------------------------------------------------------

On the schematic the injector's normal-mode isolation (tone at g1 in test
mode over the tone at g1 in normal mode) was 63.5 dB at tt. Extracted it
is 44.6 dB, because 2.2 fF couple test_rf to the inner node, mostly through
the sidewalls of the series switch's own interleaved Metal1 strips, which no
wiring change removes. The test pin's strips leave the switch downwards
and the inner node's upwards, which took the coupling from 2.7 to 2.2 fF.
The block's row asks for 40 dB.

27. Attenuator plates swapped in the schematic
----------------------------------------------

The attenuator's schematic named test_rf as the first terminal of its
cap_cmim, which LVS reads as the top plate, while the layout puts ref on
the top plate so that the bottom plate's substrate capacitance loads the
50 ohm test pin and not the divider. LVS failed on the first layout, and
the schematic now names ref first. The tone injector's Cinj got the same
order (g1 on the top plate).

28. Detector offset moved by the comparator's neutralisation
------------------------------------------------------------

`make crossings` on the repaired netlists failed the detector offset row at
all five crossings (-0.26 to +0.20 mV against 0.14 mV), although the
detector pair's own configuration passed. The two differ in the load: the
macro's detector bench sees the extracted comparator, the block's bench
saw the comparator's schematic. The comparator's 80 fF neutralisation
capacitors had been sized against the pair's gate-drain capacitance with
the model's estimated overlap, which pre_layout=0 now leaves out. With the
extracted comparator the detector difference moved from -0.05 to -0.25 mV
at tt (pre_layout=1 against 0 on the comparator alone), and a sweep of
the capacitors' side in the same deck gave +0.13 mV at none, +0.10 at
4 um, +0.002 at 5.5 um and -0.25 mV at 7.3 um. The capacitors are now
5.5 um square (46 fF), which gives -0.13 to +0.14 mV over the nine corners
(detector bench of design/crossings.toml with that change), and the
detector pair's configuration now loads its bench with the drawn
comparator as extracted. The comparator's own decision offset is
unchanged (-0.066 to +0.023 mV).

29. CI over its CPU budget with the seven drawn blocks
-------------------------------------------------------

The first clean-clone CI with all seven blocks drawn passed every
configuration but took 162 CPU minutes (25.8 minutes of wall time on 8
cores), against 150. The macro's transients spend 84 % of their time in
the devices' model evaluation, and 36 of the 125 MOS devices in the
simulated macro were matching dummies of the comparator (32) and the
detector pair (4) with drain, gate, source and bulk on one rail, which
carry no current and no charge. The merge of the extracted fingers now
leaves such devices out and counts them in the merged netlist's first
line; a dummy with its gate or bulk on another net is kept. On 100 ns of
the threshold deck at tt without mismatch the figures were the same to
every printed digit and the run 23 % faster (13.6 against 10.5 s); in
`make crossings` the detector offset moved by at most 0.3 uV (0.1354
against 0.1351 mV at ss_hot_bcs) and no other row changed. With
mismatch the dummies no longer take draws, so each of the 16 fixed-seed
samples draws a different set for the other devices.

That CI still took 154 CPU minutes. The benches that hold the sequencer's
co-simulation (testmode, tran and the model's compression levels) took
twice the time steps of the threshold deck for the same circuit, because
ngspice cuts the truncation tolerance trtol from 7 to 1 whenever XSPICE
devices (here the sequencer's bridges) are in the deck, as its log says.
Those decks now set xtrtol=7, as the logic bench already did, so that every
transient of the project runs at the same tolerance. At tt the whole-macro
transient took 137 s against 254 s and its gain moved from 20.98 to
20.88 dB, the healthy test output from 78.1 to 76.8 mV, and the transistors'
compression by at most 0.01 dB; the test's cycle count and decisions did
not change (signoff sim of testmode, tran and model at tt). The clean-clone
CI with both changes took 15.4 minutes of wall time and 89.5 CPU minutes.

30. Planted fault lost to a race in the kit's PCell library
-----------------------------------------------------------

One clean-clone CI failed its sign-off because the planted fault
coupling_cap_decade reported "the fault's build failed": layout/draw_core.py
stopped while importing the kit's PCell library with FileNotFoundError on
/tmp/via_stack_code_pre.py. The library writes each preprocessed PCell
module under a fixed name in the temporary folder and deletes it after the
import, and the two faults that redraw the layout (coupling_cap_decade and
load_resistor_decade) run their builds at the same time, so one drawing
deleted the other's file. The three earlier CI runs of the day passed by
chance; six drawings started together here did not show it again. The
drawing script now gives the library a temporary folder of its own for the
import and removes it afterwards; the seven GDS files it draws compare equal
to those drawn before the change (KLayout's layout comparison).

31. Reference switch at the ibias pin did not conduct
-----------------------------------------------------

The first series switch at the ibias pin was a 2 um NMOS with its gate at
vdd. The pin sits one Vgs above vss (0.54 V at tt), so with its body at vss
the switch needed the pin at 1.53 V to pass the 50 uA at tt (operating
point of the sp deck, schematic), and a device sweep at ss, -40 C gave
0.1 uA at 100 mV across it. The switch is now a 20 um PMOS whose well is
the pin, which drops 31 mV at tt and about 50 mV at ss, -40 C.

32. Fast-start switches that hardly conducted
---------------------------------------------

The first fast-start switches were 1 um NMOS across each feed resistor,
gate at vdd. In the quiet turn-on transient at tt (schematic) g1 was still
5 mV below the replica diode 300 ns after enable. Near 0.55 V on both
sides a 1 um NMOS with its body at vss conducts about 150 uS at tt but
0.3 uS at ss, -40 C, and a PMOS with its body at its source 70 and 45 uS.
The switches are now 8 um PMOS in one well at ibias, each from the diode
node straight to nf and to g1: g1 is within 1 mV of the diode 150 ns after
enable at tt and 200 ns at ss_cold.

33. Gate pulled down after the fast start
-----------------------------------------

With the switches open again, g1 fell 4 to 6 mV within 200 ns and took
about 1 us to recover (quiet turn-on transient at tt, ss_cold and ff_hot,
schematic), some 0.3 dB of gain. Cinj's inner node floats on its 220 kohm
return: it rose with g1 and drained back through the return, taking about
0.34 uA out of g1 once the switches no longer supplied it. A 1 um NMOS in
the injector now holds the inner node at vss while fast is high, so Cinj
charges with the gate.

34. Gain lost while the feed is shorted
---------------------------------------

The turn-on bench showed the gain 2.4 dB low for as long as the fast-start
pulse lasted (310 ns at tt), because the switches tie g1 to the diode node
at RF as well. The timer resistor was cut from 180 to 120 kohm, which gives
about 200 ns at tt, still longer than the 150 to 200 ns that the charging
takes. The gain is then within 0.5 dB 0.21 us after enable at tt, 0.33 us
at ss_cold and 0.13 us at ff_hot (turn_on bench, schematic).

35. Two pin sources on one node
-------------------------------

The testmode bench stopped at its operating point (singular matrix at
venb) on its first run with the modes. The board helper's new enable
source and testmode's own test_en source both drove a node named enp. The
enable source now drives node enablep.

36. Input match off centre on the extracted macro
-------------------------------------------------

With the split cascode drawn and all eight blocks extracted, S11 at 20 nH
was -15.3 dB at tt and -12.6 dB at ss_cold (`signoff sim
signoff/nyagnss_lna.toml sp`, extracted): the gate now sees the hold
switch, the fast-start switch and their wiring, and the minimum had moved
below 20 nH. A sweep of the board inductor over the sp decks of that run
(18 to 22 nH at tt, ss_hot, ss_cold and ff_cold) put the minimum near
18.5 nH at every corner. Lg is now 18 nH, a catalogue value: S11 is -22.5
dB at tt, -25.6 dB at ss_hot, -27.3 dB at ss_cold and -20.9 dB at ff_cold
in that sweep, and the model's board takes the same value.

37. Fault patches that no longer applied
----------------------------------------

The split cascode and the PMOS switches moved lines of the layout script,
and two planted faults (dropped_substrate_tie and load_resistor_decade)
no longer applied with `git apply --check`. Both were made again from the
same one-line slips against the present files.

38. Model sweeps on the model's old pins
----------------------------------------

`make compression` stopped at its operating point (gmin stepping failed)
after the model gained the mode pins. model/sweeps.py, which only the
datasheet's sweeps run and CI does not, still instantiated the model with
its earlier ten pins: vdd and vss took the places of enable and
gain_low, and the last three terminals (test_en, vdd, vss) had no node. The sweep decks now give the
thirteen pins of the model, with enable at vdd, gain_low at vss and
test_en with the test tails, as the model bench drives them.

39. Output and steering buses over the metal's current density
---------------------------------------------------------------

With the macro's rf_out strap landing on lna_core, the whole stage current
reached M2's drains through the core's 0.8 um Metal2 output bus, 3.4 mA/um
against the 2 mA/um that the kit's technology LEF gives Metal2
(DCCURRENTDENSITY). In low gain the steering device carries most of it
from the vdd_lna port: 4.4 mA at ff_cold, measured on the merged macro
extraction with gain_low high (an operating point outside CI), through a
0.4 um Metal2 line to the port and the 0.8 um steering bus, 11 and 5.5
mA/um. The output bus is now 2 um tall with the strap landing along its
whole length, the steering bus 2.5 um tall, and the vdd_lna port sits on
a 3 um drop straight above that bus, so no Metal2 in either path carries
more than 1.8 mA/um. The load resistor's end keeps its thin line, which
carries its own few microamperes.

40. Supply branch left floating
-------------------------------

The first LVS of lna_macro found the detector's PMOS bodies and sources on
a net of their own. The vdd branch to the detector and comparator ran on
TopMetal2 2.5 um above the via stack at the rail filter's input, and
nothing joined them. The branch now rises from the stack itself.

41. Ground bridges that missed their rings
------------------------------------------

Two devices, one in the injector and one in the comparator, reached vss
only through the substrate (signoff's LVS, lna_macro configuration). The
injector's bridge landed on no metal of the injector, whose ground tie
ends at its far side, and the bridge from the detector's ring to the
comparator's lay east of the detector's ring. The drawing script checks
each wire against other nets' metal, not that it lands on its own net,
so both passed it. The bridges now land on the injector's tie and inside
both rings' spans; LVS and the planted fault comparator_ground_open cover
a missing landing.

42. Notches at the ring corners
-------------------------------

The kit's DRC deck found 32 Metal1 notches (M1.b) on the first macro.
Each ring's sides stopped 0.02 um short of its ends' Metal1. The sides'
Metal1 now runs over the ends.

43. Logic bench without the test blocks
---------------------------------------

With the models configuration listing lna_macro in place of its leaves,
the logic bench stopped: it runs the model bench's fit, whose detector-law
transient places the injector, attenuator, detector pair and comparator
alone, and ngspice knew no tone_injector. The logic and model benches now
list the four test blocks beside the macro, each from its own merged
extraction.

44. The macro's floorplan and its supply straps
-----------------------------------------------

lna_macro is 478 by 406 um. The input sits at the west edge: rf_in leaves
the coupling capacitor's top plate on TopMetal1, and g1 is reached only on
the capacitor's bottom plate, from the bias replica below it and the
injector above it. rf_out leaves the core's output bus on TopMetal1 to
the east, into the detector's coupling capacitor and on TopMetal2 to the
east edge, so g1's wiring stays west of x = 67 um and rf_out's east of
x = 108 um, with the core's vdd_lna drop and the substrate rings between
them. test_rf enters at the east edge through the attenuator and reaches
the injector's far end on a Metal4 track 60 um from the injector's g1
plate. The control pins (enable, gain_low, test_en, ibias) are at the
west edge 100 um above rf_in, and the sequencer's four pins (tone_on,
shunt_on, bias_on, cmp) together at the east edge beside the comparator.

The table below gives the current and density of each supply and signal
strap that carries the stage current, against the kit's technology LEF.
Currents are the largest of operating points of the merged macro
extraction at tt and ff_cold in both gains and in test mode (outside
CI); the vss pin carries 0.1 mA or less, the core's current returning
through src and Ls.

==================================  ========  =======  ============  ==========
strap                               current   width    density       kit limit
==================================  ========  =======  ============  ==========
vdd, TopMetal2 to the filter        6.0 mA    4 um     1.5 mA/um     16 mA/um
vdd_lna, TopMetal2 from the filter  6.0 mA    3 um     2.0 mA/um     16 mA/um
vdd_lna, Metal2 drop to M2s         4.4 mA    3 um     1.5 mA/um     2 mA/um
rf_out, TopMetal1 to the core       5.1 mA    3 um     1.7 mA/um     15 mA/um
rf_out, each of M2's 20 drain       0.26 mA   0.21 um  1.2 mA/um     2 mA/um
strips (Metal2)
src, Metal5 to the south edge       5.9 mA    14 um    0.4 mA/um     2 mA/um
vss rings and bridges (Metal1)      0.1 mA    1 um     0.1 mA/um     1 mA/um
==================================  ========  =======  ============  ==========

The via stacks that the macro adds carry these currents through at least
12 TopVia1 cuts (1.4 mA each) and 63 cuts of each lower via (0.4 mA each)
per stack, and rf_out rises to TopMetal2 through one TopVia2 (10 mA).

45. Planted faults that no longer built
---------------------------------------

The first CI run of the macro stopped at the bias replica's planted fault:
dropped_substrate_tie also removes the Metal1 under the block's vss
label, and the macro's drawing refuses a port label with no metal under
it, so the fault's build failed, which signoff counts as no catch. The
fault is about the block alone, so its build now draws only the blocks
and its command runs the rule script on the bias replica (it reports
LU.b as before). The macro's blocks were also placed by their bounding
boxes, so the coupling capacitor a decade too narrow moved the whole
core and its straps no longer landed; they are now placed by their
origins, and the straps to the capacitor's plates and to the core's
vdd_lna drop reach far enough to land on both the drawn and the slipped
sizes. In copies with each patch applied, every fault's build passed and
its row failed as planned (sp at tt: S11 -0.2 dB and gain 4.75 dB for
the two decade slips, standby 107.7 uA for vcasc_switch_polarity).

46. Extraction without end on a floating well
---------------------------------------------

With vcasc_switch_polarity applied, mode_control grows one bus row, its
reference switch moves up 1.2 um, and the ibias strap, drawn at a fixed
height on a trunk 1 um long, missed it. `signoff extract
signoff/lna_macro.toml lna_macro` then ran Magic's ext2spice for over 20
CPU minutes without finishing (a three-minute retry was stopped too),
where the macro otherwise extracts in 8 s. The straps to the short
trunks (ibias, vdd, vdd_lna and the control pins) now take their height
from the block's port as drawn, and the faulted macro extracts in 25 s.

47. Flip gain over its guard at a crossed corner
------------------------------------------------

`make crossings` on the assembled macro (blocks of the CI run of commit
ce45788) put the flip gain at ss_hot_bcs at 12.01 dB, over the 12.0 dB
of the row flip_gain_guard, which keeps 1 dB to each edge of 9 to 13 dB.
The wiring between the blocks raised the flip at every corner by 0.05 to
0.09 dB (10.93 to 11.02 dB at tt): it adds 9 fF to g1, from the gate
feed's 70 um run along the west channel beside vcasc and the injector's
strap, which lowers the share of the tone that Cinj puts on the gate. The
floorplan was mended first: the feed was taken out of the channel and
raised straight from the bias replica to the coupling capacitor's bottom
plate on Metal4, which brought ss_hot_bcs to 11.99 dB and ff_cold_wcs to
10.37 dB (threshold bench of design/crossings.toml at those corners), too
close to the guard. Cinj was
then re-centred. A first step from 19.4 to 19.6 um lowered the flip only
0.06 dB (11.93 and 10.32 dB), less than a ratio of capacitors in
proportion would give, because Cinj's reactance is not large against the
gate node's impedance. At 20.0 um (about 604 fF, 6% more than 568 fF) the
flip is 11.81 dB at ss_hot_bcs and 10.22 dB at ff_cold_wcs, 0.19 and
0.22 dB inside the guard.

48. Crossings without the blocks' benches
-----------------------------------------

The same `make crossings` could not run its rows on the detector pair, the
comparator and the rail filter: the detector and comparator benches had
been taken out of the macro's bench set, where no row of CI read them,
and the rail filter was no longer a cell of the models configuration once
the macro replaced its leaves. design/crossings.toml now holds the two
benches and the rail filter's extracted cell itself.

49. The gate feed's landing and the narrow-capacitor fault
-----------------------------------------------------------

The second CI run after note 47 stopped at the planted fault
coupling_cap_decade: the straight gate feed landed on the coupling
capacitor's west end, which the capacitor drawn a decade too narrow does
not have, so the drawing found no plate there and the fault's build
failed. The feed now runs on Metal4 under the capacitor to its east end,
which both sizes share, the same place where the injector's strap lands.
In copies with each patch applied, all six faults built and failed their
rows again (S11 -0.2 dB for the narrow capacitor). On this path g1
carries 8.3 fF more than in the blocks' own extractions (merged
extraction of the CI run of commit 0fe2d15), and the flip gain is 11.83 dB
at ss_hot_bcs and 10.23 dB at ff_cold_wcs (threshold bench of
design/crossings.toml).

50. Detector bench phase of the wrong sign
------------------------------------------

The detector bench drove the reference 170 degrees ahead of the output,
but the SIN source's phase term advances its wave (a transient of
sin(0 1 1G 0 0 90) starts at its peak), and in the macro the output leads
the reference. The extracted macro's AC in the tone-on state (phase of
rf_out over that of ref at 1.575 GHz) gives 175.4 degrees at tt, 172.3 at
ss_hot, 170.4 at ss_cold and 177.5 at ff_cold, with 179.8 at ss_hot_bcs
and 169.8 at ff_cold_wcs. A 150 ns transient of the macro at tt with the
-20 dBm tone agrees (175.1 degrees between the fundamentals, 176 degrees
between the zero crossings). The bench now drives the reference at
-175.4 degrees, the tt angle. Both detector pins lag their 50 ohm sources
by 10.7 degrees at tt, so the pins keep the sources' angle within
0.01 degree. With the comparator as it then was, the offset moved from
-0.012, -0.090 and -0.023 mV to 0.042, -0.048 and 0.044 mV at tt, ss_hot
and ff_cold. Driven at each corner's own angle, ss_hot gave -0.039 mV and
ff_cold 0.034 mV, so one angle serves the three corners.

51. Devices beyond the kit's PCell ranges
-----------------------------------------

The comparator's mirror and gain device were 12.5 um long and M1 had 120
fingers, while the kit's PCells stop at 10 um and 100 fingers. The PSP
card is not binned in length, so ngspice extrapolated without a warning.
Each 12.5 um device is now two of 6.25 um in series, with a middle node of
its own (diode_mid, stage1_mid and stage2_mid). They are drawn as series
fingers whose middle strips are stacked up to Metal3 straps above the
rows' buses, and the mirror's straps meet on two trunks outside the port
trunks, so the ports and the block's height are unchanged and the macro's
straps land as before. M1 is two devices of 60 fingers on the same nodes.
Its drawing of 120 fingers is unchanged, and the merge gives each half 60
of them in order.

The split moved the comparator's decision offset. On the schematic at tt
the series mirror alone gave -0.92 mV and the series gain device alone
+0.93 mV, and the two together +0.031 mV against -0.037 mV before
(+0.110 against +0.023 mV at ss_hot). The gain stage's load was lengthened
from 7.7 to 7.8 um, which moves the offset by about -0.08 mV, and the
decision offset is now -0.048, -0.009 and -0.064 mV at tt, ss_hot and
ff_cold (`signoff run signoff/comparator.toml`), against -0.037, 0.023 and
-0.066 mV before the split.

The detector offset at ss_hot_bcs then read 0.156 mV against the 0.14 mV
row (detector bench of design/crossings.toml), where the old comparator
gave 0.136 mV at the new phase. About 0.007 mV of the rise comes from the
series devices themselves (schematic comparator in the same deck) and the
rest from the drawn block, of which the capacitance of the three middle
nodes makes 0.006 mV. The neutralisation capacitors were widened from
5.5 to 5.85 um (46 to 52 fF), which lowers the offset by about 0.03 mV
per 0.2 um of side at ss_hot_bcs and leaves the decision offset as it
was. The detector offset is now -0.069 to 0.041 mV at the block's three
corners (`signoff run signoff/detector_pair.toml`) and -0.006 to
0.099 mV at the five crossings.

52. Degeneration loss of an old Ls in the replica bench
-------------------------------------------------------

The bias replica's bench kept the series loss of the 0.6 nH Ls
(0.594 ohm at Q 10) after Ls became 0.7 nH (0.693 ohm). The bench now
computes the loss from Ls, and the core current is 5.482, 5.389 and
5.722 mA at tt, ss_hot and ff_cold, against 5.521, 5.425 and 5.766 mA
with the old loss (`signoff run signoff/bias_replica.toml`). When Ls
became 1.2 nH for the protected input (note 53), the bench followed it
(1.19 ohm), and the core current reads 5.22 to 5.51 mA over the three
corners.

53. The input match lost to the pad and the ESD pair
----------------------------------------------------

With the kit's 2 kV diode pair drawn at rf_in and the chip pad in the
benches (72 fF), the extracted macro gave S11 -6.44 dB in the band at
tt, gain 18.8 dB and supply margin 27.9 dB (sp bench, Lg 18 nH, Ls
0.7 nH). The pair loads the pin with 81 fF at 0 V (rf_esd bench, a third
of it wiring), so rf_in carries 153 fF where the loop's impedance is
about 50 - j220 ohm. That detunes the loop and pulls its real part well
under 50 ohm, which Lg alone cannot restore (-11.7 dB at best, at
14 nH). Lg and Ls were swept together on the tt netlist (14 to 17 nH,
0.7 to 1.3 nH) and the best three checked at the four locked corners.
Lg 15 nH, a catalogue value, with Ls 1.2 nH gives S11 of -18.6 dB or
better at every locked corner, for 2.2 dB less gain than before (18.1 dB
at tt) and a noise figure of 1.06 dB at tt and 1.24 dB at ss_hot. The
supply margin stays about 8 dB lower (28.5 dB at tt), because vdd now
reaches the input through the diode to vdd (22 fF reverse biased) and
the pair's wiring. The benches' pad subcircuit is named chip_pad,
because the kit's model files already define an empty bondpad.

54. Flip gain moved by the protection
-------------------------------------

With the new match the flip gain at tt read 10.60 to 11.60 dB over the 16
mismatch samples (mean 11.13 dB, against 10.84 dB before the pads and
pairs), which would put the crossed corner ss_hot_bcs over its 12 dB
guard. Cinj was re-centred in three measured steps (threshold bench at
tt, and at ss_hot_bcs and ff_cold_wcs in design/crossings.toml):

=========  =================  ==============  ==============
Cinj side  tt mean and range  ss_hot_bcs      ff_cold_wcs
=========  =================  ==============  ==============
20.0 um    11.13 dB (10.60    not run         not run
           to 11.60 dB)
20.4 um    11.01 dB (10.56    not run         not run
           to 11.47 dB)
21.0 um    10.80 dB (10.35    11.96 dB        10.24 dB
           to 11.15 dB)
21.3 um    10.73 dB (10.20    11.88 dB        10.16 dB
           to 11.17 dB)
=========  =================  ==============  ==============

At 21.3 um (about 685 fF) the two crossed extremes lie 0.12 and 0.16 dB
inside the guard. The comparator's split devices of design note 51 came
in after these runs, and with them the crossed extremes are 11.87 and
10.16 dB, and the tt samples 10.04 to 11.51 dB with a standard deviation
of 0.37 dB against 0.27 dB before: the new devices draw new mismatch
samples, and 16 samples estimate a standard deviation to about 18 %.

55. A larger Cinj moved the injector's switches off the macro's straps
----------------------------------------------------------------------

Growing Cinj from 20.0 to 20.4 um moved the injector's switches by
0.4 um, because they were placed from the capacitor's left edge, which
moved to make room. The macro's straps land at fixed points, so fast and
shunt_on missed their gates, and signoff's extraction of the macro
found the nets fast and shunt_on open. The capacitor's left edge is now
fixed, and a larger Cinj grows to the right and up, away from the
switches.

56. Detector phase moved by the pads and pairs
----------------------------------------------

The angle of design note 50 (175.4 degrees at tt) was taken on the macro
without pads or ESD pairs. With them the output leads the reference by
160.4 degrees at tt, 156.2 to 161.9 degrees over the four locked corners
and 155.9 and 163.2 degrees at ff_cold_wcs and ss_hot_bcs (AC of the
extracted macro in the tone-on state), because the pin's shunt
capacitance turns the phase of the gate node that Cinj drives. The
detector bench now drives the reference at -160.4 degrees. The block's
offset reads -0.027 to 0.110 mV over its three corners and 0.032 to
0.122 mV at the five crossed corners, inside 0.14 mV.
