# Times in ps and capacitances in fF, as the asap7 Liberty gives them.
current_design tetvane_logic

set ref_period 4000
set fb_period 1000

# CLOCKS
# The band search clocks fb at up to the fastest band's ring frequency over N = 10,
# about 920 MHz at the fast corner, so fb is timed at 1 GHz. The counter holds fb
# high for floor(M/2) of M cycles, which is 40% at M = 5.
set fb_high [expr {0.4 * $fb_period}]
create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]
set_clock_uncertainty 10 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORTS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]    ;# 1 fF of wire between blocks and the receiving gate

# The register port and every output meet SoC logic or an analog block beside
# the logic on the reference clock: 30% of its period is left for wires and
# the far end, 70% for the logic.
set port_budget [expr {0.3 * $ref_period}]
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay $port_budget -clock ref $register_inputs
set_output_delay $port_budget -clock ref [all_outputs]

# CROSSINGS
# ref and fb have no fixed phase, and each side samples the other on its own
# falling edge through two stages (Gray-coded counts, single flags). A hold
# check between them means nothing, so hold is cut, but setup keeps a bound of
# fb's high time: the bits of a Gray count then land within one count of each
# other, and the first stage keeps most of a half cycle to resolve.
set crossing_bound $fb_high
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# HOLD, LOCK, LOR, the forced clears and the status word carry fb-side state
# to receivers that act on it without a clock. OpenSTA takes a port's output
# delay off a max delay, so the bound from fb to a port is written as the
# crossing bound plus the port budget.
set_max_delay [expr {$crossing_bound + $port_budget}] -ignore_clock_latency -from [get_clocks fb] -to [all_outputs]

# ASYNCHRONOUS INPUTS
# NEAR and DN come from the detector, the acknowledges from the clock
# switches, and RST_N from the SoC, each without a fixed phase to either
# clock. They are bounded like the crossings and have no hold check. The zero
# input delay only starts their paths.
set async_inputs [get_ports {rst_n near dn ack0tap ack0ref ack90tap ack90ref}]
set_input_delay 0 -clock ref $async_inputs
set_max_delay $crossing_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
