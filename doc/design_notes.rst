..
   ---------------------------------------------------------------------------
   design_notes.rst    design failures met while building, with cause and fix
   ---------------------------------------------------------------------------

Design notes
============

Each entry below is a failure met while building, with its cause and the fix
taken. Every figure comes from a schematic simulation. Entries 1 to 3 are from
the current bench at tt, entries 4 to 6 from the detector bench
(benches/detect_demo.sp) at the corners that they name.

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
