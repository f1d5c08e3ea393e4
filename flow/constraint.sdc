current_design yerva_cal

# CLOCK
# Port delays count from the CLK pin, not from this block's tree, because the comparator clock
# gate in yerva_drivers and the radio's logic take CLK ahead of it.
create_clock -name CLK -period 25.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]   ;# reference jitter
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS
# DECIDE comes from the minimum inverter in yerva_drivers, for which inv_1 is the nearest cell.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N EN BANK[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports DECIDE]

# LOADS
# TAILON drives 43 um of gate in yerva_drivers (its inverter and the DAC bits' AND gates).
# CODE, DONE and FAIL also leave the IP, so they carry a pin and a route to the radio.
set_load 0.10 [get_ports TAILON]
set_load 0.05 [get_ports {CODE[*] DONE FAIL}]
set_load 0.02 [get_ports {BANKQ[*] CLKEN}]

# COMPARATOR DECISION
# The comparator fires on the falling CLK edge, so DECIDE counts from the fall. Its latch decides
# in 0.26 ns at 3% overdrive (ss_cold), and the SR latch and two inverters follow. The late bound
# leaves room for a slow regeneration near the threshold and still gives the logic 6.5 ns.
set_input_delay -clock CLK -clock_fall -max 6.0 [get_ports DECIDE]
set_input_delay -clock CLK -clock_fall -min 0.3 [get_ports DECIDE]

# ASYNCHRONOUS INPUTS
# EN passes a two-stage synchroniser, BANK is sampled on the third clock after EN rises, and RST_N
# is released without a synchroniser. After release every register reloads its reset value on the
# first clock except the synchroniser's first stage, so a release near an edge is harmless. None
# of them has an edge relation to CLK, so only the route from the pin is bounded, to a fifth of
# the period, and the hold and removal checks are dropped.
set_max_delay -ignore_clock_latency -from [get_ports {RST_N EN BANK[*]}] 5.0
set_false_path -hold -from [get_ports {RST_N EN BANK[*]}]

# COMPARATOR CLOCK ENABLE
# CLKEN feeds the NAND that makes CLKC = ~CLK & CLKEN, and must move only while CLK is high. It
# has to settle 1 ns before CLK falls, and must not move within 0.2 ns of the rising edge, while
# the drivers' inverted clock is still high, so the late bound counts from the fall and the early
# bound from the rise.
set_output_delay -clock CLK -clock_fall -max 1.0 [get_ports CLKEN]
set_output_delay -clock CLK -min -0.2 -add_delay [get_ports CLKEN]

# OUTPUTS
# CODE, DONE and FAIL are read by the radio's registers on the same CLK, which get 10 ns for their
# route and setup. The DAC and bank codes have two periods and a half to settle before the
# comparator fires, so the same bound is loose for them.
set_output_delay -clock CLK -max 10.0 [get_ports {TAILON CODE[*] BANKQ[*] DONE FAIL}]
set_output_delay -clock CLK -min 0.0 [get_ports {TAILON CODE[*] BANKQ[*] DONE FAIL}]
