# slew thresholds of the Liberty in use
set library [open $liberty_file]
set header [read $library 30000]
close $library
set thresholds {}
foreach key {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
             slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall slew_derate_from_library} {
    if {![regexp "$key\\s*:\\s*(\[0-9.\]+)" $header -> value]} {
        error "no $key in $liberty_file"
    }
    lappend thresholds $value
}
puts "slew_thresholds $thresholds"

# Arrival of each output edge from each launching event, the late paths with the derate. The
# input delay of rst_n counts from the clock's rising edge, so the flops' clear arcs, which carry
# RST_N's fall to the outputs, are enabled only for the last source.
set outputs {rst steer samp_top samp_bot xfer az drive preset slow dir
             rst_n_out steer_n samp_top_n samp_bot_n xfer_n az_n drive_n preset_n slow_n dir_n cnt_en}

proc report_arrivals {source from} {
    global outputs
    foreach port $outputs {
        foreach edge {rise fall} {
            set paths [find_timing_paths -path_delay max {*}$from -${edge}_to [get_ports $port] -group_path_count 1]
            foreach path $paths {
                set arrival [get_property [lindex [get_property $path points] end] arrival]
                puts "phase_arrival $port $source $edge [format %.4f $arrival]"
            }
        }
    }
}

set sta_preset_clear_arcs_enabled 0
report_arrivals clock_rise [list -rise_from [get_clocks clk]]
report_arrivals clock_fall [list -fall_from [get_clocks clk]]
set sta_preset_clear_arcs_enabled 1
report_arrivals reset [list -fall_from [get_ports rst_n]]

foreach port $outputs {
    foreach edge {rise fall} {
        puts "phase_slew $port $edge [format %.4f [get_property [get_ports $port] slew_max_$edge]]"
    }
}
