* ----------------------------------------------------------------------------
* rf_esd.spice    ESD diode pair of an RF pad
* ----------------------------------------------------------------------------

* The kit's 2 kV pair, the smallest it offers: about 30 fF a diode at zero
* bias, where 4 kV doubles the load on the input match. The diode to vdd
* returns to the package-side rail, ahead of the rail filter's resistor.
.subckt rf_esd pad vdd vss
xup   vdd  pad  vss  diodevdd_2kv             $ pad to vdd, 35 um2
xdown vdd  pad  vss  diodevss_2kv             $ vss to pad, 35 um2
.ends rf_esd
