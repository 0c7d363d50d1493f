set ref_period 20.0

# the extracted ring's fastest band at ff reaches 1530.7 MHz, so fb runs at up to 191.3 MHz at N = 8
set fb_period 5.2

create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fb -period $fb_period [get_ports fb]
create_clock -name wake -period $ref_period [get_ports wake]

# the gray counter runs on the falling edge of the toggle flip-flop
set toggle [get_pins -of_objects [get_nets fb_toggle] -filter "direction == output"]
create_generated_clock -name fb_half -source [get_ports fb] -divide_by 2 $toggle

# the count reaches ref only through its gray code and two samples
set_clock_groups -asynchronous -group {ref} -group {fb fb_half}

# The wake pin is asynchronous to ref and clocks one flip-flop, which two ref flip-flops synchronise
# and a ref register clears. Both crossings are bounded to half a reference period rather than cut, so
# the first stage keeps the other half to resolve and the clear lands before that stage samples again.
# Hold has no meaning across them.
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from [get_clocks wake] -to [get_clocks ref]
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from [get_clocks ref] -to [get_clocks wake]
set_false_path -hold -from [get_clocks wake] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks wake]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# coil_on drives only the input of the sector's coil switch gate driver, 6.3 fF at its switching point
set_load 0.0063 [get_ports coil_on]

set register_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay [expr {0.2 * $ref_period}] -clock ref $register_inputs
set_output_delay [expr {0.2 * $ref_period}] -clock ref [get_ports {rdata[*]}]
set_output_delay 0 -clock ref [get_ports {en_* preset dac_en code[*] icp[*] band[*] m[*] odd div_rstb arm strong coil_on fast_lock}]

# near and ref_lost move with fb and enter through two-flop synchronisers
set_false_path -from [get_ports {near ref_lost}]

# rst_n is asynchronous and no path from it is timed. It clears the reset synchroniser at once, whose
# second flip-flop resolves the release for the ref registers, and the fb registers leave reset only
# while fb is stopped, so a removal check against fb would only make the hold repair add delay cells.
# The synchronised reset is timed like data, as recovery and removal at every ref register.
set_false_path -from [get_ports rst_n]
