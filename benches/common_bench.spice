* ----------------------------------------------------------------------------
* common_bench.spice    board parts shared by the benches
* ----------------------------------------------------------------------------

* gate inductor
* off-chip, Q 30 at 1.575 GHz; 18 nH, a catalogue value, centres the match
* on the extracted macro with its split cascode over the four corners
.subckt board_lg a b l=18n
L1    a    mid    {l}
R1    mid  b      {2*3.14159265*1.575e9*l/30}
.ends board_lg

* supply package
* 1 nH and 0.5 ohm between the board pin and the die
.subckt package pin die
L1    pin  mid    1n
R1    mid  die    0.5
.ends package

* mixer gate
.subckt mixer_load in vss
C1    in   vss    1p
.ends mixer_load

* reference current
* 50 uA mirrored from the supply by a PMOS pair with its real compliance,
* so that an opened ibias pin stops the current instead of rising to volts
.subckt reference_mirror out sup
iref  gate   0      dc 50u
xmd   gate   gate   sup  sup  sg13_lv_pmos  w=10u l=1u ng=1
+     as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmo   out    gate   sup  sup  sg13_lv_pmos  w=10u l=1u ng=1
+     as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends reference_mirror
