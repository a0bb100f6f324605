* ----------------------------------------------------------------------------
* rail_filter.spice    RC filter of the LNA load rail
* ----------------------------------------------------------------------------

.subckt rail_filter vdd vdd_lna vss

* series resistor
* 10 ohm of body and 2.7 ohm of end contacts: 71 mV drop at 5.6 mA,
* 26 um wide for the current
xr1   vdd      vdd_lna  vss  rppd      w=26u    l=1u

* shunt capacitor
* eight equal units of 7.5 pF with the perimeter term, 60 pF in all, for
* 12 dB or more at 1.575 GHz at bcs; 4993 um2 each stays under MIM.g
xc1   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
xc2   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
xc3   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
xc4   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
xc5   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
xc6   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
xc7   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
xc8   vdd_lna  vss           cap_cmim  w=70.66u l=70.66u
.ends rail_filter
