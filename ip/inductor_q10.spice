* ----------------------------------------------------------------------------
* inductor_q10.spice    lumped off-core inductor, Q 10 at L1
* ----------------------------------------------------------------------------
* The kit has no inductor model. The series loss is fixed at the L1 carrier,
* so Q falls off below 1.575 GHz and rises above it.

.subckt inductor_q10 a b l=1n
L1    a    mid    {l}
R1    mid  b      {2*3.14159265*1.575e9*l/10}
.ends inductor_q10
