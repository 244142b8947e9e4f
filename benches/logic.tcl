# Logic bench of clockgen
set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cell_models [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set figures {
    lost_transfers extra_transfers guard_starts half_mismatches half_length_errors
    clock_stops_awake clock_runs_asleep powerdown_errors pattern_errors unknown_outputs
}

# options
set options [dict create -rtl [file join $root rtl clockgen.sv] -netlist 1 -short 0 -work ""]
foreach {key value} $argv {
    switch -- $key {
        -rtl - -work {
            dict set options $key [file normalize $value]
        }
        -netlist - -short {
            dict set options $key $value
        }
        default {
            puts stderr "usage: tclsh benches/logic.tcl ?-rtl FILE? ?-netlist 0|1? ?-short 0|1? ?-work DIR?"
            exit 2
        }
    }
}
set work [dict get $options -work]
if {$work eq ""} {
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic bench]}]
}
file mkdir $work
set bench_files [list [file join $root benches logic vfc_model.sv] [file join $root benches logic clockgen_tb.sv]]
set plusargs [expr {[dict get $options -short] ? {+short} : {}}]

# Run a command with its output in a log, and return its exit code.
proc run {log args} {
    set code [catch {exec {*}$args >& $log} message options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return $code
}

# Show the end of a log, without its figure lines, which would read as the bench's own.
proc show_tail {log} {
    set fd [open $log]
    set lines [split [string trimright [read $fd]] \n]
    close $fd
    foreach line [lrange $lines end-19 end] {
        if {![regexp {^\s*\w+ = } $line]} {
            puts "    $line"
        }
    }
}

# Compile and run the bench on one view, and return its figures, none if it failed.
proc bench_run {name sources defines} {
    global work bench_files plusargs failed
    set image [file join $work $name.vvp]
    set compile_log [file join $work $name.compile.log]
    set run_log [file join $work $name.log]
    puts "compiling the logic bench on the $name"
    if {[run $compile_log iverilog -g2012 {*}$defines -o $image {*}$sources {*}$bench_files]} {
        puts "the $name did not compile, see $compile_log"
        show_tail $compile_log
        set failed 1
        return {}
    }
    puts "running the logic bench on the $name"
    set code [run $run_log vvp -n $image {*}$plusargs]
    set fd [open $run_log]
    set text [read $fd]
    close $fd
    set values {}
    if {[regexp -line {^logic bench done$} $text]} {
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\d+)$} $line -> key value]} {
                dict set values $key $value
            } elseif {[regexp {^(case|reset test|\w+ at) } $line]} {
                puts "  $name: $line"
            }
        }
    }
    if {$code != 0 || [dict size $values] == 0} {
        puts "the logic bench failed on the $name with exit code $code, see $run_log"
        show_tail $run_log
        set failed 1
    }
    if {[dict size $values]} {
        puts "  $name: [join [lmap {key value} $values {list $value $key}] {, }]"
    }
    return $values
}

set failed 0
set runs {}

# RTL
set rtl [dict get $options -rtl]
lappend runs [bench_run RTL [list [file join $root rtl clock_cells.sv] $rtl] {}]

# netlist
if {[dict get $options -netlist]} {
    puts "synthesising clockgen"
    set netlist_dir [file join $work netlist]
    set ::env(LOGIC_BUILD) $netlist_dir
    set ::env(LOGIC_LOAD_CHECK) 0
    set ::env(LOGIC_RTL) $rtl
    if {[run [file join $work synthesis.log] yosys -q -c [file join $root scripts synth_logic.tcl]]} {
        puts "synthesis failed, see [file join $work synthesis.log]"
        show_tail [file join $work synthesis.log]
        set failed 1
        lappend runs {}
    } else {
        set sources [list [file join $cell_models primitives.v] [file join $cell_models sky130_fd_sc_hd.v] \
            [file join $netlist_dir clockgen.v]]
        # The unit delay on every flop keeps the gated clocks free of races.
        lappend runs [bench_run netlist $sources {-DFUNCTIONAL -DUNIT_DELAY=#1}]
    }
}

# Print the worst of the views, only for figures that every view gave.
foreach figure $figures {
    set worst ""
    foreach values $runs {
        if {![dict exists $values $figure]} {
            set worst ""
            set failed 1
            break
        }
        set value [dict get $values $figure]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    if {$worst ne ""} {
        puts "$figure = $worst"
    }
}
exit $failed
