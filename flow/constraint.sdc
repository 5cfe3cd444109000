current_design qdsm_cfg

# CLOCK
set clk_period 15.625
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each code bit drives the gates of its four bank switches, 2.56 um2 of gate times the bit weight
# at about 15 fF/um2, and about 0.1 pF of wire across the core.
for {set bit 0} {$bit < 7} {incr bit} {
  set load [expr {0.1 + 2.56e-3 * 15 * (1 << $bit)}]
  set_load $load [get_ports [list "C1\[$bit\]" "C2\[$bit\]"]]
}

# PORTS
set inputs [get_ports {RST_N LOAD CODE1[*] CODE2[*]}]
set_input_delay 0 -clock CLK $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

# CODE1 and CODE2 are held stable from the rise of LOAD to its fall, at least five periods, and
# are sampled only once the synchronised LOAD has risen, so no path from them is timed.
set_false_path -from [get_ports {CODE1[*] CODE2[*]}]

# RST_N and LOAD are asynchronous and each enters through its own two-flop synchroniser. Only the
# wire to the first stage is bounded, to leave the synchroniser its resolution time, and the hold
# and removal checks, which an asynchronous edge can't meet, are removed.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {RST_N LOAD}]
set_false_path -hold -from [get_ports {RST_N LOAD}]
