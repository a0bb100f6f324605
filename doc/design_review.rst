..
   ---------------------------------------------------------------------------
   design_review.rst    review findings of the architecture and their cover
   ---------------------------------------------------------------------------

Design review
=============

1. Method
---------

The architecture was given, with the requirements alone, to reviewers who had
no part in it. They worked concrete cases through the plan by hand (headroom,
range, stability, the logic's sequences and the CPU time of the longest run)
and reported only faults that they could show with a failing case. No circuit
was simulated in the review. The plan was then fixed, and a second reading of
the fixed plan added the cases C-1 to C-5. A third reading, of the plan for the
drawn core, the crossings, the model and the logic flow, added RV3-1 to
RV3-6, and rerunning the decks of the first landing added R-1 to R-3. A
reading of the landed netlists, layout script and run folders, with reruns
of the landed decks on the extracted netlists, added R4-1 to R4-4, and an
independent reading of the revised plan added RV4-1 to RV4-6, five of
them on the power-down and low-gain modes. Each of these was checked
against the kit and the measured figures before the plan was fixed.

2. Findings
-----------

The table below lists each finding with its failing case, its severity, the
fix taken and the run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - DR-1
     - tt, test mode, Cinj of 50 fF or less. The test transfer lies 20 to
       26 dB under the gain, so the flip lands at 19 to 25 dB and a healthy
       part reads PASS = 0.
     - serious
     - Cinj of a few hundred fF through a series switch, floating in normal
       mode, and a shunt switch closed only in the tone-off phase.
     - threshold bench (flip_gain_db); testmode pass_healthy at every corner;
       design/size_lna.py step 7
   * - DR-2
     - tt, normal mode, Q-10 load with 1 pF. The gain is 35 to 45 dB, so
       the healthy test output exceeds the cascode headroom.
     - serious
     - rppd Rload across Ld sets about 21 dB at tt. Gain is taken from the
       available source voltage to rf_out with the 1 pF and detector load.
     - sp gain_db at every corner; testmode healthy_out_mv
   * - DR-3
     - ss_hot, sp bench. Ld and the load capacitance are series resonant
       from vdd_lna, giving +18 to +20 dB from the supply before the filter.
     - serious
     - Rload lowers the tank Q to under 1. The rail filter is sized for
       12 dB or more at bcs.
     - sp supply_margin_db at every corner
   * - DR-4
     - tt, sp bench. A 50 ohm port at rf_out tunes another Miller term than
       the 1 pF mixer load, so S11 reads -5.8 dB on a part matched in use.
     - serious
     - S11 is taken at the source port with rf_out loaded by the 1 pF and
       the detector. The 50 ohm two-port serves K and Delta only.
     - sp s11_max_db at every corner
   * - DR-5
     - tt, 16-sample threshold bench. The offset budget counted the pair
       inputs only and reached 1.5 to 1.65 dB at 3 sigma.
     - serious
     - Every device is counted with its own A_VT, and the detector signal is
       taken where the comparison is made. Design target 1.0 dB.
     - threshold bench (3 sigma of flip_gain_db); design/size_lna.py step 8
   * - DR-6
     - CI run. One threshold sample of 96,000 points took 5.3 min and the
       tally reached 133 CPU minutes.
     - serious
     - Settled start from an operating point and a secant search of at most
       4 steps of 200 ns each. Circuit faults aim at the sp bench.
     - threshold sample_seconds; CI wall time
   * - DR-7
     - ss_hot noise. A 10 kohm bias feed adds 0.25 to 0.42 dB.
     - minor
     - The feed is 60 kohm of rhigh. The injector floats in normal mode.
     - noise nf_db at every corner
   * - DR-8
     - ss_cold with rppd at wcs. The rail filter drops 64 mV, and at bcs its
       corner rises to 491 MHz.
     - minor
     - About 10 ohm and 60 pF.
     - sp supply_margin_db at ff_cold; gain and current at ss_cold
   * - DR-9
     - ss_hot. A 100 um2 detector coupled straight to rf_out adds about
       0.48 pF and costs 2.8 dB.
     - minor
     - The detector's coupling network is part of the Ld and Rload sizing.
     - sp gain_db at ss_hot
   * - C-1
     - A drawn core with an N+ area 25 um from its nearest substrate tie, or
       a wide Metal2 line 0.21 um from its neighbour, ships if the kit deck
       misses it.
     - serious
     - The project measures LU.b and the wide-metal spacing in a klayout.db
       script of its own, with a known-bad layout as its test.
     - layout/check_rules.py on every drawn block in `make check`, with the
       known-bad layouts of tests/test_check_rules.py; the planted fault
       dropped_substrate_tie of the bias_replica configuration
   * - C-2
     - tt, Cin 500 fF, Cinj 300 fF. Cinj forms a divider with the gate node,
       so T/G is 0.18 and the flip lands at 14.7 dB.
     - serious
     - T is computed with Cinj loading the gate node, and k_ref is set from
       that transfer.
     - design/size_lna.py step 7; threshold bench
   * - C-3
     - A repeated test with test_en held high returns the previous PASS while
       done is still high from the first run.
     - serious
     - done and pass clear as soon as the new test_start edge is detected.
       The tester procedure waits for done low before reading.
     - rtl/lna_sequencer.sv; the restart case of the logic bench is not
       built yet and is listed in signoff/pending
   * - C-4
     - Slow transistors at 85 C and 1.08 V with bcs resistors, or fast and
       hot at low supply, are never run.
     - serious
     - Each block's shortest bench is run once at the crossings of the
       specification's ranges.
     - make crossings; doc/crossings.rst
   * - C-5
     - The model is fitted on AC gain alone, so a wrong compression point
       or detector law passes every row.
     - serious
     - The model bench also fits noise, compression and detector law from
       block runs at each corner, with both sweeps as make targets.
     - not built yet; listed in signoff/pending
   * - RV3-1
     - CI run, extracted core. Magic extracts every finger as a device of
       its own: a two-finger nmos came back as two 1 um devices, and a
       300 ns test transient with lna_core split into its 240 fingers took
       140 s against 33 s, so 8 testmode runs and 16 threshold samples
       would pass the CPU time of 30 minutes on 8 cores.
     - serious
     - The macro configuration simulates the project's own extracted
       netlists: layout/merge_fingers.py merges each device's fingers back
       into the schematic's w and ng and keeps every capacitor of the
       extraction, and signoff checks them against the schematic.
     - tests/test_merge_fingers.py; the timed extracted transient in
       doc/design_notes.rst; CI times in the README
   * - RV3-2
     - ss_cold, sp bench, extracted. Drawn coupling from g1 to rf_out
       raises S12: K falls by about 0.007 per fF from 1.10, so about 14 fF
       uses the whole margin.
     - serious
     - K and Delta were rerun at every corner with 5 fF from g1 to rf_out
       before drawing. The layout takes g1 in on one side and rf_out out on
       the other, with the vdd_lna bus between them; the extraction shows
       no capacitance between the two.
     - sp stability_k and stability_delta at every corner, extracted
   * - RV3-3
     - Logic bench with no corners. The model's fitted parameters live in
       the model bench's run folders, which no other bench reads.
     - serious
     - The logic bench runs the typical fit itself and sets its flip-edge
       cases from the fitted threshold.
     - not built yet; listed in signoff/pending (logic_bench)
   * - RV3-4
     - lna_core LVS. M1 and M2 drawn as one stacked array with an
       uncontacted middle diffusion extract as 120 pairs with 120 separate
       middle nets.
     - serious
     - M1 and M2 are two adjacent multi-finger devices with their common
       net strapped.
     - lna_core configuration, LVS
   * - RV3-5
     - tt, extracted. More gate capacitance moves the input resonance, so
       S11 and the gain leave the margins kept on the schematic.
     - minor
     - Lg and Ls, outside the core, re-centred on the extracted typical
       netlist: Lg 17 nH, Ls 0.7 nH (doc/design_notes.rst).
     - sp input_match and gain at every corner, extracted
   * - RV3-6
     - A broken reference path reads 1 with the tone on and the sign of the
       random offset with it off, so about half of such parts pass.
     - minor
     - The claim that a missing reference gives PASS = 0 is withdrawn. The
       datasheet states which faults of the test circuit the test misses.
     - not built yet; listed in signoff/pending (datasheet)
   * - R-1
     - Threshold bench. The flip was found where the comparator's first
       stage balances, while the decision is made after the gain stage and
       the inverter, whose own offset lay outside the figure.
     - minor
     - The search runs on the voltage that the sequencer samples, from the
       same settled start, with a budget of 12 runs.
     - threshold bench, 16 samples (test_threshold_spread);
       tests/test_measure.py
   * - R-2
     - Two demonstration decks named the kit by an absolute path, drove the
       detectors from a behavioural amplifier, and were run by nothing.
     - minor
     - Their useful parts became the detector_pair and comparator block
       benches; the decks were deleted.
     - detector_pair and comparator configurations; make crossings
   * - R-3
     - The flip gain was taken at typical only, yet the tester's thresholds
       depend on it at every corner.
     - minor
     - The threshold bench runs without mismatch at every locked corner and
       crossing.
     - make crossings; doc/crossings.rst
   * - R4-1
     - Extracted core at every corner. The finger merge dropped Magic's
       pre_layout=0, so the kit model added its estimated overlap and
       fringe capacitance to the extracted wiring (M1's gate 518 fF
       against 355 fF). With the flag kept, S11 was -8.9 dB at tt and
       -7.36 dB at ss_hot_bcs, and the flip gain at tt fell from 10.83 to
       10.07 dB.
     - serious
     - The merge carries every instance parameter that the fingers share
       and refuses fingers that disagree. Lg was re-centred to 20 nH on the
       repaired netlist and Cinj to 568 fF (design notes 20 to 22).
     - tests/test_merge_fingers.py; sp input_match at every corner and
       crossing; threshold, 16 samples; make crossings
   * - R4-2
     - Detector block bench with its tones in phase. In the macro the
       output lags the reference by 167 to 174 degrees, and in quadrature
       the block's offset is -0.214 mV, outside its 0.14 mV row.
     - minor
     - The bench drives the reference 170 degrees ahead of the output, and
       the quadrature offsets are recorded (design note 23).
     - detector_pair configuration
   * - R4-3
     - Threshold bench against the whole sequence near the flip. The
       comparator's gain stage is still switching at the deciding sample,
       so the two differ by up to 0.9 mV of detector difference, about
       0.5 dB of flip gain.
     - minor
     - The datasheet books the 0.5 dB as part of the tester's guard band,
       and the thresholds keep it.
     - testmode and threshold at tt; datasheet section 5.3
   * - R4-4
     - Two-tone sweep on the extracted tt netlist. The intercept falls
       from +7.5 dBm at -40 dBm per tone to -1.9 dBm at -20 dBm, and the
       model compressed 1.5 dB earlier than the transistors.
     - minor
     - make iip3 gives the intercept and IM3 slope at -40, -30 and -25 dBm
       at tt, ss_hot and ff_cold. The model's v_sat is set from the
       transistors' own 1 dB point.
     - make iip3 (datasheet section 4); model bench, model_compression row
   * - RV4-1
     - Power-down as first planned pulls the bias feed and the cascode gate
       to vss, but the cascode gates sat on vdd_lna, the filtered rail that
       also feeds Ld and Rload: 103 to 126 mA would flow through the
       package and the 10 ohm filter.
     - serious
     - The cascode gates (M2, M2s through the steering inverter, M4) have a
       node of their own, vcasc, fed from vdd_lna by a 2/0.5 um PMOS and
       grounded at RF by a 5 pF cap_cmim; power-down pulls vcasc to vss and
       leaves vdd_lna alone. K and Delta were taken again in both modes.
     - modes configuration: standby_current, stability_k_low_gain and
       stability_delta_low_gain at every corner; the locked stability rows;
       planted fault vcasc_switch_polarity (the vcasc switch on the wrong
       polarity of the power state), caught by standby_current
   * - RV4-2
     - Power-down with the reference diverted inside the macro. The 50 uA
       keeps flowing, and the current bench drew it from the supply pin, so
       the standby row would read at least 50 uA.
     - serious
     - A 20 um PMOS in series with the ibias pin, its well on the pin,
       opens the pin in power-down, and the inner node is held at vss. The
       rows count the supply and ibias pins together, and the benches'
       reference is a PMOS mirror from the supply with its real compliance.
     - modes configuration: standby_current and turn_off_current
   * - RV4-3
     - Standby leakage with g1 alone at vss is 1.04 to 1.21 uA at ff and
       85 C, and no locked corner is both fast and hot.
     - serious
     - The modes configuration adds ff_hot (ff, 1.32 V, 85 C, bcs). In
       power-down the gate feed, vcasc and the steering gate all go to vss.
     - modes configuration: standby_current at ff_hot
   * - RV4-4
     - Turn-on through the feed resistors (35.9 kohm at tt, 52.2 kohm at
       ss_cold) into about 2.9 pF on g1: M1's current is within 5 % only
       after 1.05 us at tt and 1.78 us at ss_cold, so a test started at
       once would run about 2 dB short.
     - serious
     - A timer of the macro's own (rhigh and cap_cmim) holds two PMOS
       switches that tie nf and g1 to the replica diode for about 135 to
       370 ns after enable rises, and the injector's inner node at vss
       meanwhile. The datasheet's tester procedure waits 1 us from test_en
       to test_start out of power-down.
     - modes configuration: turn_on_time at every corner; mode_control
       configuration: fast_pulse; logic bench cases from_power_down (the
       test after the 1 us wait passes at the slowest turn-on the row
       allows) and early_start (a part cut to 8 dB, started two cycles
       after test_en out of power-down, does not pass)
   * - RV4-5
     - A turn-off row of 10 % of the final current asks the stack to settle
       to about 18 nA in subthreshold, which it reaches at tt only after
       2.0 us.
     - serious
     - The row is an absolute bound: supply and ibias pin current at most
       1 uA 1 us after enable falls.
     - modes configuration: turn_off_current
   * - RV4-6
     - Flip gain after R4-1. Shifting the 16 recorded samples by the
       -0.76 dB of R4-1 gives 9.67 to 10.76 dB, inside the 1 dB guard to
       the 9 dB edge (an estimate, not a run).
     - minor
     - Cinj re-centred on the repaired netlist with the drawn injector in
       place, so the corner extremes lie about equally far inside 10 to
       12 dB.
     - threshold, 16 samples; make crossings (flip_gain_guard row)

3. Sensitivity of the logic bench's mode cases
----------------------------------------------

The new cases of the logic bench were run once each against a deliberate
slip, in a copy of the project (`signoff sim signoff/nyagnss_lna.toml
logic --corner tt`, 2026-12-25, model fitted on the blocks extracted in
the CI run of 2026-12-25). These runs are not part of CI. The table below
gives each slip and what the bench reported.

=================================================  ==========================================
slip in the copy                                   logic bench
=================================================  ==========================================
power state lagging enable by 3 us in the case     1 failure of 46 checks: test from
from_power_down, about nine times the slowest      power-down, pass 0 where 1 was expected
lag that the turn-on row allows (0.35 us)
model's test_en no longer forcing high gain        2 failures of 46 checks: test from
(low_state left as gain_low sets it)               power-down and gain_low during a test,
                                                   each pass 0 where 1 was expected
=================================================  ==========================================

The early_start case was not run against a slip of its own.

4. Cases found in assembling the macro
--------------------------------------

Assembling the blocks into lna_macro brought up the cases below. Each is
covered by a run of the CI run of datasheet section 4 unless its row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - MA-1
     - Current density in lna_core. With the macro's rf_out strap on the
       core, the stage current reached M2's drains through a 0.8 um Metal2
       bus (3.4 mA/um), and in low gain the steering current (4.4 mA at
       ff_cold) through a 0.4 um line to the vdd_lna port (11 mA/um),
       against the kit's 2 mA/um for Metal2.
     - serious
     - Output bus 2 um tall with the strap landing along it, steering bus
       2.5 um, vdd_lna port on a 3 um drop above it (design note 39).
     - lna_core and lna_macro configurations (DRC, LVS); currents from
       operating points of the merged macro extraction, outside CI
   * - MA-2
     - Magic's ext2spice ran for over 20 CPU minutes without finishing on
       the macro with vcasc_switch_polarity applied, where the ibias strap
       missed its 1 um trunk and left a well floating; in CI the planted
       fault would have timed out, which counts as no catch.
     - serious
     - Straps to short trunks take their height from the port as drawn
       (design note 46).
     - planted fault vcasc_switch_polarity in the modes configuration
   * - MA-3
     - The gain row of the lna_macro configuration reads 17.30 to 17.73 dB
       on Magic's netlist, a device per finger, against 20.3 dB at tt on
       the same extraction with the fingers merged, which every bench of
       the models configuration simulates. A reader comparing the two
       would take 2.5 dB for a fault of the assembly.
     - minor
     - Both figures are given with their netlists (datasheet section
       9.1); no run separated the share of each finger's gate capacitance
       and gate resistance in the kit's RF model.
     - lna_macro configuration, macro_gain row; sp bench of the models
       configuration
   * - MA-4
     - The macro's drawing placed each block by its bounding box, so a
       planted fault that resized a block moved the whole block and the
       straps no longer landed, and a fault that removed the metal under
       a port label stopped the drawing; both builds failed, which counts
       as no catch.
     - minor
     - Blocks placed by their origins, straps that reach both sizes, and
       the bias replica's fault judged on the block alone (design notes
       45 and 49).
     - planted faults of the macro, bias replica and modes configurations
   * - MA-5
     - Flip gain without mismatch at ss_hot_bcs 12.01 dB on the assembled
       macro, over the 12.0 dB guard that keeps 1 dB to the 13 dB edge;
       the wiring between the blocks raised the flip 0.05 to 0.09 dB at
       every corner, most of it from 9 fF more on g1.
     - serious
     - Gate feed rerouted clear of the west channel's tracks to the
       coupling capacitor's plate, then Cinj re-centred from 19.4 to
       20.0 um (design notes 47 and 49).
     - make crossings (flip_gain_guard at all nine corners, outside CI);
       threshold bench in the models configuration

5. Cases of the assembled macro's pins and blocks
--------------------------------------------------

A reading of the assembled macro (netlists, layout script, benches and a
clean-clone CI run's folders), with reruns of its sp and noise decks,
brought up the cases below. Each is covered by a run of the CI run of
datasheet section 4 unless its row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - R5-3
     - rf_in and test_rf are pads of the chip but had no ESD protection,
       and the input match was centred without it. The sp and noise decks
       rerun on the extracted blocks with the kit's diodevdd_2kv and
       diodevss_2kv and a 60 fF pad at rf_in gave S11 in the band of
       -7.81 dB at tt and -7.18 dB at ss_hot against the -7 dB limit,
       1.0 dB less gain, 0.05 to 0.07 dB more noise and about 5 dB less
       supply margin.
     - serious
     - rf_esd, the kit's 2 kV pair with its own configuration, drawn at
       rf_in and at test_rf with the diode to vdd on the package-side
       rail; the chip pad (72 fF) in every bench of the macro; Lg 15 nH
       and Ls 1.2 nH re-centre the match, and Cinj 21.3 um the flip gain;
       compression, intercept and a 1.71 GHz blocker taken again
       (design notes 53 to 55).
     - every row of the models and modes configurations with the pads
       and pairs in place; rf_esd configuration; make crossings, iip3,
       blocker, pad-sweep and tone-sweep (outside CI)
   * - R5-4
     - The detector block's bench drove the reference 170 degrees ahead
       of the output, while in the macro the output leads the reference
       (ngspice's SIN phase term advances its wave), which moved the
       offset by up to 0.05 mV.
     - minor
     - The bench drives the reference at minus the macro's angle, taken
       from the macro's AC in the tone-on state with the sign checked by
       a transient, and again after the pads and pairs moved it to
       160.4 degrees at tt (design notes 50 and 56).
     - detector_pair configuration; detector offset of make crossings
   * - R5-5
     - The comparator's mirror and gain device (12.5 um) and M1 and M2
       of lna_core (120 fingers) lay outside the kit's PCell ranges of at
       most 10 um and 100 fingers, where the model card is extrapolated
       without a warning.
     - minor
     - The long devices as two of 6.25 um in series, M1 as two devices
       of 60 fingers; the comparator's gain load and neutralisation
       re-centre its offsets (design note 51).
     - comparator, detector_pair and lna_core configurations (LVS and
       rows); the macro's LVS
   * - R5-6
     - The rail filter's row is at 1.575 GHz only, and the injector's
       row is a ratio, which an injector that injects too weakly passes.
     - minor
     - The filter's 0.52 dB at 20 MHz (the load divider alone, RC corner
       209 MHz) is stated in datasheet section 9.2; the injector gets a
       window row on its tone at g1 in test mode, which Cinj at half its
       area fails.
     - tone_injector configuration, row test_tone
   * - R5-7
     - The bias replica's bench kept the series loss of an old Ls, and
       the README named the core's own bench for the macro's gain.
     - minor
     - The loss is computed from Ls in the bench (1.2 nH now), and the
       README's row names the core gain in its own bench (design note
       52).
     - bias_replica configuration; README
