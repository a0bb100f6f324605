# ----------------------------------------------------------------------------
# io_pins.tcl    pin sides of the sequencer block
# ----------------------------------------------------------------------------

# macro side, west
set_io_pin_constraint -region left:* -group -order -pin_names {tone_on shunt_on bias_on cmp}

# chip side, east
set_io_pin_constraint -region right:* -pin_names {clk test_en test_start pass done}
