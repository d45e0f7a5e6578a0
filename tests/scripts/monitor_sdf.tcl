# OpenSTA writes the monitor block's SDF at one corner, run as
#   UDM_LIBERTY="ours.lib kit.lib" UDM_NETLIST=udm_monitor.v UDM_SDC=constraint.sdc UDM_SPEF=udm_monitor.spef \
#   UDM_SDF=out.sdf sta -no_init -no_splash -exit monitor_sdf.tcl

proc arc_delays {from to} {
    set out {}
    foreach limit {min max} {
        with_output_to_variable text [list report_dcalc -from $from -to $to -$limit -digits 5]
        set edge ""
        foreach line [split $text "\n"] {
            if {[regexp {[\^v] -> \S+ ([\^v])$} $line -> output]} {
                set edge $output
            } elseif {[regexp {^Delay = (\S+)$} $line -> delay] && $edge ne ""} {
                dict set out $edge $limit $delay
                set edge ""
            }
        }
    }
    foreach edge {^ v} {
        if {![dict exists $out $edge]} {
            error "report_dcalc gave no [expr {$edge eq "^" ? "rise" : "fall"}] delay from $from to $to"
        }
    }
    return $out
}

proc patch_arc {lines instance from to delays} {
    set current ""
    set hits 0
    set out {}
    foreach line $lines {
        if {[regexp {^\s*\(INSTANCE\s+(\S*)\)} $line -> name]} {
            set current $name
        }
        if {$current eq $instance && [regexp "^(\\s*)\\(IOPATH $from $to " $line -> indent]} {
            set line [format "%s(IOPATH %s %s (%s::%s) (%s::%s))" $indent $from $to \
                [dict get $delays ^ min] [dict get $delays ^ max] [dict get $delays v min] [dict get $delays v max]]
            incr hits
        }
        lappend out $line
    }
    if {$hits != 1} {
        error "the SDF holds $hits arcs $from to $to of $instance"
    }
    return $out
}

if {[catch {
    # the clear arcs are off by default, and the SDF would give CLR_B to Q no delay
    set sta_preset_clear_arcs_enabled 1

    foreach path $::env(UDM_LIBERTY) {
        read_liberty $path
    }
    read_verilog $::env(UDM_NETLIST)
    link_design udm_monitor
    read_sdc $::env(UDM_SDC)
    read_spef $::env(UDM_SPEF)
    report_parasitic_annotation -report_unannotated

    set sdf $::env(UDM_SDF)
    write_sdf -divider / -digits 5 -no_timestamp -no_version $sdf

    # STA breaks each ring at one arc and writes that arc with no delay, so the arc is
    # calculated on its own at the slew that reaches it and put back
    with_output_to_variable disabled {
        report_disabled_edges
    }
    set stream [open $sdf]
    set lines [split [read $stream] "\n"]
    close $stream
    set breaks 0
    foreach line [split $disabled "\n"] {
        if {[regexp {^(\S+) (\S+) (\S+) .*\mloop\M} $line -> instance from to]} {
            set delays [arc_delays $instance/$from $instance/$to]
            set lines [patch_arc $lines $instance $from $to $delays]
            puts "loop break $instance/$from -> $instance/$to rise [dict get $delays ^ max] fall [dict get $delays v max]"
            incr breaks
        }
    }
    set stream [open $sdf w]
    puts -nonewline $stream [join $lines "\n"]
    close $stream
    puts "loop breaks $breaks"
} message]} {
    puts stderr "monitor_sdf: $message"
    exit 1
}
exit 0
