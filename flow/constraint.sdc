# times in ps, capacitances in fF
current_design txpll_ctrl

set ref_period 4000
# DCO/4 at the top of the range, 4.25 GHz / 4
set cnt_period 941

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_cnt -period $cnt_period [get_ports clk_cnt]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# TDC code after REF, from the tdc bench's code arrival, with room in the max for the
# dither delay that the bench leaves out (Logic flow, Constraints)
set_input_delay -clock clk_ref -max 3350 [get_ports {code[*]}]
set_input_delay -clock clk_ref -min 2200 [get_ports {code[*]}]

# APB and the DCO, divider and DLL controls on REF
set apb_inputs [get_ports {s_apb_psel s_apb_penable s_apb_pwrite s_apb_pprot[*] s_apb_paddr[*] s_apb_pwdata[*] s_apb_pstrb[*]}]
set_input_delay -clock clk_ref [expr {0.2 * $ref_period}] $apb_inputs
set_output_delay -clock clk_ref [expr {0.2 * $ref_period}] [all_outputs]

# The count crosses into REF in Gray code through two flip-flops. Its bits must reach the
# first stage within one DCO/4 period of each other, or a sample can be off by more than
# one count, so the crossing keeps a bound of one period and loses its hold check.
set_max_delay $cnt_period -ignore_clock_latency -from [get_clocks clk_cnt] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_cnt] -to [get_clocks clk_ref]

# No path leaves REF for the counter's domain, so that direction is cut.
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_cnt]

# The reset and the DLL lock flags are asynchronous and enter through two flip-flops. They
# keep a bound of one DCO/4 period to the first stage and lose their hold check.
set asynchronous_inputs [get_ports {rst_n dll_lock[*]}]
set_max_delay $cnt_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
