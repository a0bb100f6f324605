..
   ---------------------------------------------------------------------------
   design_notes.rst    design failures met while building, with cause and fix
   ---------------------------------------------------------------------------

Design notes
============

Each entry below is a failure met on the schematic at the typical corner,
with its cause and the fix taken.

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
