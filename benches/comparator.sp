* comparator.sp    decision offset of the gain-test comparator
* ----------------------------------------------------------------------------

.param vdd=1.2

* ------------------------------------------------------------ supply
vsup  vdd    0      dc {vdd}

* half-supply reference for the crossing
rhalf1 vdd   half   1meg
rhalf2 half  0      1meg

* ------------------------------------------------------------ inputs
* Both inputs sit at the detectors' output level and see the detector
* load resistance (rppd 2u x 282u, about 36 kohm) as their source.
vcm   cm     0      dc 0.25
vdiff diff   0      dc 0
ep    ap     cm     diff 0  0.5
en    an     cm     diff 0 -0.5
rsp   ap     inp    36k
rsn   an     inn    36k

* bias_on from a sequencer output stage
von   onp    0      dc {vdd}
ron   onp    bias_on 1k

* ------------------------------------------------------------ block
xdut  inp inn cmp bias_on vdd 0  comparator

* cmp drives one standard-cell buffer input
xload out    cmp    vdd 0  sg13g2_buf_1

* ------------------------------------------------------------ offset
* Coarse sweep first, then 0.5 uV steps around the crossing it found.
.control
dc vdiff -20m 20m 50u
meas dc coarse when v(cmp)=v(half)
let low  = coarse - 200u
let high = coarse + 200u
dc vdiff $&low $&high 0.5u
meas dc crossing when v(cmp)=v(half)
let offset_mv = crossing*1000
print offset_mv
.endc
.end
