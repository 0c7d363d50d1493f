# fb at 250 MHz, the fastest band at N = 8 with margin; ideal clocks and no wires
set corner [expr {[info exists ::env(LOGIC_CORNER)] ? $::env(LOGIC_CORNER) : "ss_100C_1v60"}]
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
read_verilog build/logic_timing/dorac_ctrl.v
link_design dorac_ctrl

create_clock -name ref -period 20 [get_ports ref]
create_clock -name fb -period 4 [get_ports fb]
create_clock -name wake -period 20 [get_ports wake]
set toggle [get_pins -of_objects [get_nets fb_toggle] -filter "direction == output"]
create_generated_clock -name fb_half -source [get_ports fb] -divide_by 2 $toggle

# the count crosses to ref through gray code and two samples
set_clock_groups -asynchronous -group {ref} -group {fb fb_half}

# the wake flip-flop's two crossings, bounded as in the flow's constraints
set_max_delay 10 -ignore_clock_latency -from [get_clocks wake] -to [get_clocks ref]
set_max_delay 10 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks wake]
set_false_path -hold -from [get_clocks wake] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks wake]

# rst_n reaches ref only through its synchroniser and leaves the fb registers with fb stopped, and
# near and ref_lost pass synchronisers of their own
set_false_path -from [get_ports {rst_n near ref_lost}]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 0 -clock ref [get_ports {addr* wdata* we}]

report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -to [get_pins -hierarchical */RESET_B] -format end
report_checks -path_delay min -to [get_pins -hierarchical */RESET_B] -format end
