# ==================================================================================================
# constraint.sdc    Timing constraints of the trim register
# ==================================================================================================
# Serial port as SPI mode 0: the controller, or the filter ahead on a shared line, launches on
# SCLK falling; this register samples on SCLK rising and launches SDO on SCLK falling.
current_design dalgem_trim

# --- clock ----------------------------------------------------------------------------------------
set clk_period 100.0                          ;# ns, SCLK 10 MHz
create_clock -name SCLK -period $clk_period [get_ports SCLK]
set_clock_uncertainty -setup 0.20 [get_clocks SCLK]   ;# ns, jitter and skew of the line
set_clock_uncertainty -hold  0.05 [get_clocks SCLK]

# --- drive and load -------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [get_ports SDO]                ;# pF, next filter's SDI and line
set_load 0.100 [get_ports TRIM*]              ;# pF, switch gate 32u/0.13u and line

# --- serial inputs --------------------------------------------------------------------------------
# Launched on SCLK falling (50 ns after rising): 0 to 20 ns of the driver's clock-to-out and line.
set in_min      50.0                          ;# ns from SCLK rising
set in_max      70.0
set_input_delay -clock SCLK -min $in_min [get_ports {SDI SLE}]
set_input_delay -clock SCLK -max $in_max [get_ports {SDI SLE}]

# --- reset ----------------------------------------------------------------------------------------
# RSTN is released while SCLK is low (or stopped), 5 to 20 ns after a falling edge. Referred to the
# falling edge, so the falling-edge SDO register sees its removal at that edge and its recovery
# one period later, and the rising-edge registers their recovery half a period later.
set rst_min      5.0                          ;# ns from SCLK falling
set rst_max     20.0
set_input_delay -clock SCLK -clock_fall -min $rst_min [get_ports RSTN]
set_input_delay -clock SCLK -clock_fall -max $rst_max [get_ports RSTN]

# --- serial output --------------------------------------------------------------------------------
# The next filter captures SDO on the rising edge after its launch: it needs it 30 ns before that
# edge (its SDI window above). Its hold is the half period between launch and capture.
set_output_delay -clock SCLK -max 30.0 [get_ports SDO]
set_output_delay -clock SCLK -min  0.0 [get_ports SDO]

# --- trim code ------------------------------------------------------------------------------------
# Static after loading: it drives the resistor switches, which no register samples. Held to settle
# within one period of the latching edge; its hold check only asks that it not move before that edge.
set_output_delay -clock SCLK -max  0.0 [get_ports TRIM*]
set_output_delay -clock SCLK -min  0.0 [get_ports TRIM*]
