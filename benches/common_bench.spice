* ----------------------------------------------------------------------------
* common_bench.spice    board parts shared by the benches
* ----------------------------------------------------------------------------

* gate inductor
* off-chip, Q 30 at 1.575 GHz; 15 nH, a catalogue value, centres the match
* on the extracted macro with the chip pad and the ESD pair at rf_in over
* the four corners
* tol scales the part within its tolerance, at the same Q
.subckt board_lg a b l=15n tol=1
L1    a    mid    {l*tol}
R1    mid  b      {2*3.14159265*1.575e9*l*tol/30}
.ends board_lg

* chip pad
* the chip's pad at each RF pin, the kit's 80 um octagon from TopMetal2
* down to Metal3: 5,300 um2 at 12.0 aF/um2 and 265 um of edge at
* 31.4 aF/um over the substrate
.subckt chip_pad pad vss cpad=72f
C1    pad  vss    {cpad}
.ends chip_pad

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
