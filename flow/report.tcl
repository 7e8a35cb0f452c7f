# one library corner a run, as sign-off times it
foreach lib $::env(REPORT_LIBS) {
    read_liberty $lib
}
read_db $::env(REPORT_ODB)
set ::clock_tree_built 1
read_sdc $::env(TXPLL_SDC)
read_spef $::env(REPORT_SPEF)

if {$::env(REPORT_ROLE) eq "timing"} {
    report_worst_slack -max -digits 2
    report_worst_slack -min -digits 2
    report_checks -path_delay max -digits 1 -fields {slew capacitance}
    report_checks -path_delay min -digits 1
    puts "slew_violations [sta::max_slew_violation_count]"
    puts "capacitance_violations [sta::max_capacitance_violation_count]"
} else {
    # The clocks toggle at their own periods from the SDC. The other inputs toggle once in
    # ten cycles, and the counter's binary bits are set from its count, because the default
    # propagation gives a free-running counter far too little activity.
    set_power_activity -input -activity 0.1 -clock [get_clocks clk_ref]
    foreach cell [get_cells counter.*] {
        set name [get_full_name $cell]
        if {[regexp {^counter\.(binary|gray)\[([0-9]+)\]} $name -> kind bit]} {
            set shift [expr {$kind eq "gray" && $bit < 11 ? $bit + 1 : $bit}]
            set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
                -activity [expr {1.0 / (1 << $shift)}] -clock [get_clocks clk_cnt]
        }
    }
    report_power -digits 6
}
