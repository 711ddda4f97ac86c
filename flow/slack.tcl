# ==================================================================================================
# slack.tcl    Routed trim register: slack and pin timing, one corner
# ==================================================================================================

# --- settings -------------------------------------------------------------------------------------
set corner   $::env(DALGEM_CORNER)             ;# slow or fast
set results  $::env(DALGEM_RESULTS)            ;# the flow's results folder
set report   $::env(DALGEM_REPORT)             ;# one section appended a corner
set here     [file dirname [file normalize [info script]]]
set lib_dir  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set libs     [dict create \
    slow     sg13g2_stdcell_slow_1p08V_125C.lib \
    fast     sg13g2_stdcell_fast_1p32V_m40C.lib]
set early    0.95                              ;# derate, cells and nets
set late     1.05

if {![dict exists $libs $corner]} {
    error "slack.tcl: corner '$corner' is not slow or fast"
}

# --- design, one corner ---------------------------------------------------------------------------
read_liberty $lib_dir/[dict get $libs $corner]
read_db      $results/6_final.odb
read_sdc     $here/constraint.sdc
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind $early
    set_timing_derate -late  $kind $late
}

# ==================================================================================================
# Pin timing
# ==================================================================================================
# PathEnd times are in seconds. A requirement at the pins leaves out the clock uncertainty:
#   setup, recovery   t = data path + library check - clock insertion
#   hold, removal     t = clock insertion + library check - data path
proc ns {t} { return [expr {$t * 1e9}] }

proc path_ends {from min_max} {
    set ends [find_timing_paths -from $from -path_delay $min_max \
                  -group_path_count 1000 -endpoint_path_count 1]
    if {[llength $ends] == 0} {
        error "slack.tcl: no $min_max path from [get_full_name $from]"
    }
    return $ends
}

# Worst requirement at the pins over the path ends of one check kind and clock edge.
proc pin_time {from min_max role edge} {
    set worst ""
    foreach pe [path_ends $from $min_max] {
        if {[$pe check_role] ne $role} { continue }
        if {$edge ne "" && [[$pe target_clk_edge] transition] ne $edge} { continue }
        set p     [$pe path]
        set data  [expr {[$pe data_arrival_time] - [[$p start_path] arrival]}]
        set clk   [$pe target_clk_delay]
        set check [$pe margin]
        if {$min_max eq "max"} {
            set t [ns [expr {$data + $check - $clk}]]
        } else {
            set t [ns [expr {$clk + $check - $data}]]
        }
        if {$worst eq "" || $t > $worst} { set worst $t }
    }
    if {$worst eq ""} {
        error "slack.tcl: no $role check from [get_full_name $from] at edge '$edge'"
    }
    return $worst
}

# SCLK falling to SDO, from the falling edge at the SCLK pin.
proc sdo_delay {min_max} {
    set fall [lindex [[get_clocks SCLK] waveform] 1]
    set ends [find_timing_paths -to [get_ports SDO] -path_delay $min_max \
                  -group_path_count 10 -endpoint_path_count 4]
    if {[llength $ends] == 0} { error "slack.tcl: no $min_max path to SDO" }
    set worst ""
    foreach pe $ends {
        set t [ns [expr {[$pe data_arrival_time] - $fall}]]
        if {$worst eq "" || ($min_max eq "max" && $t > $worst)
            || ($min_max eq "min" && $t < $worst)} { set worst $t }
    }
    return $worst
}

# ==================================================================================================
# Report
# ==================================================================================================
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
if {![string is double -strict $setup] || ![string is double -strict $hold]} {
    error "slack.tcl: no worst slack at $corner (setup '$setup', hold '$hold')"
}
set sdi  [get_ports SDI]
set sle  [get_ports SLE]
set rstn [get_ports RSTN]
set rows [list \
    setup_slack_ns          $setup \
    hold_slack_ns           $hold \
    sdi_setup_ns            [pin_time $sdi  max setup    ^] \
    sdi_hold_ns             [pin_time $sdi  min hold     ^] \
    sle_setup_ns            [pin_time $sle  max setup    ^] \
    sle_hold_ns             [pin_time $sle  min hold     ^] \
    rstn_recovery_rise_ns   [pin_time $rstn max recovery ^] \
    rstn_removal_rise_ns    [pin_time $rstn min removal  ^] \
    rstn_recovery_fall_ns   [pin_time $rstn max recovery v] \
    rstn_removal_fall_ns    [pin_time $rstn min removal  v] \
    sdo_delay_max_ns        [sdo_delay max] \
    sdo_delay_min_ns        [sdo_delay min]]

set f [open $report a]
puts $f "\[$corner\]"
puts $f [format "%-24s = %s" liberty [dict get $libs $corner]]
puts $f [format "%-24s = %s" derate "early $early, late $late, cells and nets"]
foreach {name value} $rows {
    puts $f [format "%-24s = %.3f" $name $value]
}
puts $f ""
close $f
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "slack.tcl: $corner written to $report"
