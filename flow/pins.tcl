# ==================================================================================================
# pins.tcl    Pin sides of the trim register
# ==================================================================================================
# Serial port to the west (towards the pads), trim code to the south (towards cgm_ref).
set_io_pin_constraint -pin_names {SCLK SDI SLE RSTN SDO} -region left:*
set_io_pin_constraint -group -order -region bottom:20-100 \
    -pin_names {TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5]}
