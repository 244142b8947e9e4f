# Tests of the project's own measurements and of the loop study
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work
set passed 0
set failed 0
set misses {}

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass $name: $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Run a case deck with extra control lines; return {exit-code output}
proc run_case {name deck params extra} {
    global root work
    set fd [open [file join $root tests cases $deck]]
    set text [read $fd]
    close $fd
    foreach {key value} $params {
        if {![regsub "(\\.param\[^\\n\]*\\m$key)=\\S+" $text "\\1=$value" text]} {
            error "case $deck has no parameter $key"
        }
    }
    set lines [string map [list @ROOT@ $root] [join $extra \n]]
    set text [string map [list ".endc" "$lines\n.endc"] $text]
    set path [file join $work $name.sp]
    set fd [open $path w]
    puts $fd $text
    close $fd
    set code [catch {exec ngspice -b $path 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    return [list $code $output]
}

proc value_of {output key} {
    if {[regexp -line "^$key = (\\S+)\\s*$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc close_to {a b tolerance} {
    expr {$a ne "" && abs($a - $b) <= $tolerance * abs($b)}
}

# Rising edges of the test signal sit where the phase passes n + 1/12
proc phase_at {t fa fb t1} {
    if {$t < $t1} { return [expr {$fa * $t}] }
    return [expr {$fa * $t1 + $fb * ($t - $t1)}]
}
proc edge_time {phase fa fb t1} {
    set at_step [expr {$fa * $t1}]
    if {$phase < $at_step} { return [expr {$phase / $fa}] }
    return [expr {$t1 + ($phase - $at_step) / $fb}]
}
proc expected_f2 {from to fa fb t1} {
    set p_from [phase_at $from $fa $fb $t1]
    set p_to [phase_at $to $fa $fb $t1]
    set n_before [expr {floor($p_from - 1.0/12)}]
    set n_last [expr {floor($p_to - 1.0/12)}]
    set before [edge_time [expr {$n_before + 1.0/12}] $fa $fb $t1]
    set first [edge_time [expr {$n_before + 1 + 1.0/12}] $fa $fb $t1]
    set last [edge_time [expr {$n_last + 1.0/12}] $fa $fb $t1]
    set after [edge_time [expr {$n_last + 1 + 1.0/12}] $fa $fb $t1]
    set head [expr {($first - $from) / ($first - $before)}]
    set tail [expr {($to - $last) / ($after - $last)}]
    return [expr {($head + ($n_last - $n_before - 1) + $tail) / ($to - $from)}]
}

proc f2_lines {from to} {
    list "set f2_node = f2" "set f2_vth = 0.9" "set f2_from = $from" "set f2_to = $to" \
        "source @ROOT@/benches/lib/f2_ratio.ctl" {echo "f2_hz = $f2_hz"}
}

# F2 frequency measure
puts "testing the F2 window measure"
foreach {name fa fb t1 from to} {
    f2_steady 1.7e6 1.7e6 30e-6 24e-6 40e-6
    f2_step_inside 1.5e6 2.0e6 30e-6 24e-6 40e-6
    f2_step_in_head 1.5e6 1.0e6 23.7e-6 24e-6 40e-6
    f2_step_in_tail 1.0e6 1.5e6 39.6e-6 24e-6 40e-6
} {
    lassign [run_case $name f2_window.sp [list fa $fa fb $fb t1 $t1] [f2_lines $from $to]] code output
    set measured [value_of $output f2_hz]
    set expected [expected_f2 $from $to $fa $fb $t1]
    report $name [expr {$code == 0 && [close_to $measured $expected 2e-5]}] \
        "measured $measured, expected [format %.6g $expected]"
}

# A measure that cannot find its edges must fail
lassign [run_case f2_no_edges f2_flat.sp {} [f2_lines 24e-6 40e-6]] code output
report f2_no_edges [expr {$code != 0 && [value_of $output f2_hz] eq ""}] "exit code $code"
lassign [run_case f2_past_end f2_window.sp {} [f2_lines 24e-6 45e-6]] code output
report f2_past_end [expr {$code != 0 && [value_of $output f2_hz] eq ""}] "exit code $code"
lassign [run_case f2_reversed f2_window.sp {} [f2_lines 40e-6 24e-6]] code output
report f2_reversed [expr {$code != 0 && [value_of $output f2_hz] eq ""}] "exit code $code"

# VFC top: the highest of segments 1 to 4 in either place, segment 5 apart
proc top_lines {} {
    list "set vt_seg = 4e-6" "set vt_f1 = 1e6" "set vt_vth = 0.9" \
        "source @ROOT@/benches/lib/vfc_top.ctl" {echo "top = $&vt_top"} {echo "vdd = $&vt_vdd"}
}
puts "testing the VFC top measure"
foreach {name r1 r2 r3 r4 r5 top} {
    vfc_top_second 2.2 2.7 2.4 2.3 2.9 2.7
    vfc_top_first 2.6 2.2 2.3 2.4 1.5 2.6
    vfc_top_last 2.2 2.3 2.4 2.6 1.5 2.6
} {
    lassign [run_case $name vfc_top_segments.sp [list r1 $r1 r2 $r2 r3 $r3 r4 $r4 r5 $r5] [top_lines]] code output
    set measured [value_of $output top]
    set at_vdd [value_of $output vdd]
    report $name [expr {$code == 0 && [close_to $measured $top 1e-3] && [close_to $at_vdd $r5 1e-3]}] \
        "top $measured and $at_vdd at VDD, expected $top and $r5"
}
lassign [run_case vfc_top_extra_swap vfc_top_segments.sp {jump 0.6} [top_lines]] code output
report vfc_top_extra_swap [expr {$code != 0 && [value_of $output top] eq ""}] "exit code $code"
lassign [run_case vfc_top_no_edges f2_flat.sp {} [top_lines]] code output
report vfc_top_no_edges [expr {$code != 0 && [value_of $output top] eq ""}] "exit code $code"

# Ratio errors: the worst point in either place, with the zero correction
proc ratio_lines {minus zero plus} {
    list "set ratio_minus = $minus" "set ratio_zero = $zero" "set ratio_plus = $plus" \
        "source @ROOT@/benches/lib/ratio_error.ctl"
}
proc fs_error {ratio ideal_r} {
    expr {abs(($ratio - 1) / ($ratio + 1) - $ideal_r) / (2.0/3) * 100}
}
proc expected_errors {minus zero plus} {
    set raw 0
    set corrected 0
    foreach ratio [list $minus $zero $plus] ideal [list [expr {-1.0/3}] 0 [expr {1.0/3}]] {
        set raw [expr {max($raw, [fs_error $ratio $ideal])}]
        set corrected [expr {max($corrected, [fs_error [expr {$ratio / $zero}] $ideal])}]
    }
    list $raw $corrected
}
puts "testing the ratio error arithmetic"
foreach {name minus zero plus} {
    worst_at_minus 0.506 1.002 2.004
    worst_at_plus 0.501 1.002 2.030
    low_and_high 0.49 0.998 2.0
} {
    lassign [run_case $name ratio_points.sp {} [ratio_lines $minus $zero $plus]] code output
    lassign [expected_errors $minus $zero $plus] raw corrected
    set got_raw [value_of $output raw_error_fs_pct]
    set got_corrected [value_of $output error_fs_pct]
    report $name [expr {$code == 0 && [close_to $got_raw $raw 1e-5] && [close_to $got_corrected $corrected 1e-5]}] \
        "raw $got_raw (expected [format %.6g $raw]), corrected $got_corrected (expected [format %.6g $corrected])"
}
lassign [run_case ratio_not_positive ratio_points.sp {} [ratio_lines 0.5 0 2.0]] code output
report ratio_not_positive [expr {$code != 0 && [value_of $output error_fs_pct] eq ""}] "exit code $code"

# Start state drawn from the first runs' curve
proc start_lines {inputs ratios want} {
    list "set curve_v = ( $inputs )" "set curve_r = ( $ratios )" "set start_ratio = $want" \
        "source @ROOT@/benches/lib/start_state.ctl" {echo "start_v3off = $start_v3off"}
}
proc curve_input {ratio} {
    expr {-0.2 + 0.15 * $ratio - 0.01 * $ratio * $ratio}
}
puts "testing the start state"
set curve_ratios {0.6 1.2 2.4}
set curve_inputs {}
foreach ratio $curve_ratios {
    lappend curve_inputs [format %.9g [curve_input $ratio]]
}
foreach {name want} {
    start_quadratic_low 0.8
    start_quadratic_mid 1.6
    start_quadratic_beyond 2.8
} {
    lassign [run_case $name ratio_points.sp {} [start_lines $curve_inputs $curve_ratios $want]] code output
    set got [value_of $output start_v3off]
    set expected [curve_input $want]
    report $name [expr {$code == 0 && $got ne "" && abs($got - $expected) < 1e-7}] "got $got, expected [format %.7g $expected]"
}
lassign [run_case start_two_points ratio_points.sp {} [start_lines {-0.05 0.03} {0.8 1.8} 1.3]] code output
set got [value_of $output start_v3off]
report start_two_points [expr {$code == 0 && $got ne "" && abs($got + 0.01) < 1e-7}] "got $got, expected -0.01"
lassign [run_case start_falling_curve ratio_points.sp {} [start_lines {-0.09 -0.03 0.08} {0.6 1.2 1.1} 1.0]] code output
report start_falling_curve [expr {$code != 0 && [value_of $output start_v3off] eq ""}] "exit code $code"
lassign [run_case start_lengths_differ ratio_points.sp {} [start_lines {-0.09 -0.03 0.08} {0.6 1.2} 1.0]] code output
report start_lengths_differ [expr {$code != 0 && [value_of $output start_v3off] eq ""}] "exit code $code"

# Held start from a first period with known drifts
proc held_lines {target} {
    list "cd @ROOT@" "set hs_target = $target" "source benches/lib/held_start.ctl" \
        {echo "held = $hs_ratio $hs_cf1 $hs_cf2 $hs_e1_mv $hs_e2_mv"}
}
puts "testing the held start"
foreach {name drift1 drift2 start2 target} {
    held_drifting_apart 2m -3m 0.0722 2
    held_drifting_together -1.5m 4m 0.0650 2
    held_other_target 2m -3m 0.0722 1
} {
    lassign [run_case $name held_start.sp [list drift1 $drift1 drift2 $drift2 start2 $start2] [held_lines $target]] code output
    set d1 [expr [string map {m e-3} $drift1]]
    set d2 [expr [string map {m e-3} $drift2]]
    set step 0.055
    set phase [expr {2.5 * 2 / 16.0}]
    set centre1 [expr {16 * $d1}]
    set centre2 [expr {$start2 + 8 * $d2 - $phase * $step - $step}]
    set want1 [expr {$centre1 - $step}]
    set want2 [expr {$centre2 + $target * $step / 2 + 2.5 * $target / 16 * $step}]
    set ok [expr {$code == 0 && [regexp -line {^held = (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $output -> ratio cf1 cf2 e1 e2]}]
    if {$ok} {
        set ok [expr {abs($ratio - 2) < 2e-4 && abs($cf1 - $want1) < 2e-5 && abs($cf2 - $want2) < 2e-5
                      && abs($e1 - 1000 * $centre1) < 0.02 && abs($e2 - 1000 * $centre2) < 0.02}]
        report $name $ok "f2/f1 $ratio, CF1 $cf1 (expected [format %.6g $want1]), CF2 $cf2 (expected [format %.6g $want2]), centres $e1 and $e2 mV (expected [format %.4g [expr {1000 * $centre1}]] and [format %.4g [expr {1000 * $centre2}]])"
    } else {
        report $name 0 "exit code $code, no start state"
    }
}
lassign [run_case held_no_resume held_start.sp {hold_at 20u} [held_lines 2]] code output
report held_no_resume [expr {$code != 0 && ![regexp -line {^held = } $output]}] "exit code $code"
lassign [run_case held_short_run held_start.sp {hold_at 4u} [held_lines 2]] code output
report held_short_run [expr {$code != 0 && ![regexp -line {^held = } $output]}] "exit code $code"

# Settling time over fsw-period windows
proc settle_lines {start period windows} {
    list "set f2_node = f2" "set f2_vth = 0.9" "set st_start = $start" "set st_period = $period" \
        "set st_windows = $windows" "cd @ROOT@" "source benches/lib/settle_time.ctl" \
        {echo "settle_us = $settle_us"}
}
puts "testing the settling time"
foreach {name fa fb t1 expected} {
    settle_step_in_third 1.5e6 1.7e6 19e-6 24
    settle_small_step 1.7e6 1.7006e6 13e-6 0
    settle_step_in_first 1.2e6 1.7e6 3e-6 8
} {
    lassign [run_case $name f2_window.sp [list fa $fa fb $fb t1 $t1] [settle_lines 0.5e-6 8e-6 5]] code output
    set got [value_of $output settle_us]
    report $name [expr {$code == 0 && $got ne "" && abs($got - $expected) < 1e-6}] "got $got us, expected $expected us"
}
lassign [run_case settle_too_short f2_window.sp {} [settle_lines 0.5e-6 8e-6 6]] code output
report settle_too_short [expr {$code != 0 && [value_of $output settle_us] eq ""}] "exit code $code"

# Charge steps on the loop integrator's output
proc charge_lines {node t0 t1 t2 t3} {
    list "set cs_node = $node" "set cs_cap = 4.4p" "set cs_t0 = $t0" "set cs_t1 = $t1" \
        "set cs_t2 = $t2" "set cs_t3 = $t3" "source @ROOT@/benches/lib/charge_steps.ctl" \
        {echo "q = $&cs_q1_fc $&cs_q2_fc $&cs_q3_fc"}
}
puts "testing the charge-step measure"
foreach {name s1 s2 s3} {
    charge_three_steps -2m 0.5m 1.25m
    charge_other_order 1.25m -2m 0.5m
} {
    lassign [run_case $name charge_steps.sp [list s1 $s1 s2 $s2 s3 $s3] [charge_lines v3 0.9u 2.9u 4.9u 6.9u]] code output
    set ok [expr {$code == 0 && [regexp -line {^q = (\S+) (\S+) (\S+)\s*$} $output -> q1 q2 q3]}]
    if {$ok} {
        set expected {}
        foreach step [list $s1 $s2 $s3] {
            lappend expected [expr {-[string map {m e-3} $step] * 4.4e-12 / 1e-15}]
        }
        set ok [expr {[close_to $q1 [lindex $expected 0] 1e-4] && [close_to $q2 [lindex $expected 1] 1e-4]
                      && [close_to $q3 [lindex $expected 2] 1e-4]}]
        report $name $ok "measured $q1 $q2 $q3 fC, expected $expected"
    } else {
        report $name 0 "exit code $code, no charges"
    }
}
lassign [run_case charge_out_of_order charge_steps.sp {} [charge_lines v3 0.9u 4.9u 2.9u 6.9u]] code output
report charge_out_of_order [expr {$code != 0 && ![regexp -line {^q = } $output]}] "exit code $code"
lassign [run_case charge_no_node charge_steps.sp {} [charge_lines v9 0.9u 2.9u 4.9u 6.9u]] code output
report charge_no_node [expr {$code != 0 && ![regexp -line {^q = } $output]}] "exit code $code"
lassign [run_case charge_past_end charge_steps.sp {} [charge_lines v3 0.9u 2.9u 4.9u 9u]] code output
report charge_past_end [expr {$code != 0 && ![regexp -line {^q = } $output]}] "exit code $code"

# Loop study: with the fraction branch a fast-speed reading from a start 2% off
# is within 0.1% of the ratio, and without it the start state shows through
puts "running the loop study"
set study [file join $root build model loop_study.vvp]
if {[catch {exec vvp -n $study} output]} {
    report loop_study 0 "the study did not run: $output"
} else {
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^reading f1=1000 kHz fraction=(\d) kx=(\S+) .* worst_error=(\S+) %} $line -> fraction kx error]} {
            incr found
            if {$fraction} {
                report "study_fraction_kx$kx" [expr {$error < 0.1}] "worst reading error $error % of the ratio"
            } else {
                report "study_whole_packets_kx$kx" [expr {$error > 1.0}] "worst reading error $error % of the ratio"
            }
        }
    }
    report study_lines [expr {$found == 6}] "$found fast-speed readings found"
}

# Logic bench: a deliberate bug in a copy of clockgen must show in its figures
proc logic_case {name patch} {
    global root work
    set copy [file join $work $name.sv]
    file copy -force [file join $root rtl clockgen.sv] $copy
    if {$patch ne "" && [catch {exec patch -s $copy [file join $root tests cases $patch]} message]} {
        return [list 1 "the patch did not apply: $message"]
    }
    set code [catch {exec tclsh [file join $root benches logic.tcl] -rtl $copy -netlist 0 -short 1 \
        -work [file join $work $name] 2>@1} output]
    return [list $code $output]
}
puts "testing the logic bench"
lassign [logic_case logic_clean ""] code output
set clean [expr {$code == 0}]
foreach figure {lost_transfers guard_starts half_mismatches} {
    set clean [expr {$clean && [value_of $output $figure] eq "0"}]
}
report logic_clean $clean "exit code $code, guard_starts [value_of $output guard_starts]"
foreach {name patch figure} {
    logic_guard_bug logic_guard_bug.patch guard_starts
    logic_dropped_request logic_dropped_request.patch lost_transfers
} {
    lassign [logic_case $name $patch] code output
    set value [value_of $output $figure]
    report $name [expr {$code == 0 && $value ne "" && $value > 0}] "exit code $code, $figure $value"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
