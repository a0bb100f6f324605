* ----------------------------------------------------------------------------
* rail_filter.spice    RC filter of the LNA load rail
* ----------------------------------------------------------------------------

.subckt rail_filter vdd vdd_lna vss

* series resistor
* about 10 ohm: 56 mV drop at 5.6 mA, 26 um wide for the current
xr1   vdd  vdd_lna  vss  rppd  w=26u l=1u

* shunt capacitor
* 4 x 15 pF, 60 pF in all, for 12 dB or more at 1.575 GHz at bcs
xc1   vdd_lna vss  cap_cmim  w=100u l=100u
xc2   vdd_lna vss  cap_cmim  w=100u l=100u
xc3   vdd_lna vss  cap_cmim  w=100u l=100u
xc4   vdd_lna vss  cap_cmim  w=100u l=100u
.ends rail_filter
