# WORST PATHS
proc report_paths {prefix {corner {}}} {
    set scope {}
    if {$corner ne {}} {
        set scope [list -corner $corner]
    }
    report_checks {*}$scope -path_delay max -digits 6 -fields {slew cap input_pins} > $prefix.max.rpt
    report_checks {*}$scope -path_delay min -digits 6 -fields {slew cap input_pins} > $prefix.min.rpt
}

# ARRIVAL OF EVERY INPUT TO OUTPUT PAIR
proc write_arrivals {file} {
    set out [open $file w]
    foreach start [all_inputs] {
        foreach end [all_outputs] {
            foreach edge {rise fall} {
                foreach kind {max min} {
                    foreach path_end [find_timing_paths -from $start -${edge}_to $end -path_delay $kind] {
                        set point [lindex [get_property $path_end points] end]
                        puts $out "[get_full_name $start] [get_full_name $end] $edge $kind [get_property $point arrival]"
                    }
                }
            }
        }
    }
    close $out
}
