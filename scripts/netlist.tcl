# Netlist one xschem cell as a subcircuit
set schematic [lindex $argv 0]
set outdir [lindex $argv 1]
if {![file exists $schematic]} {
    puts stderr "netlist: no schematic $schematic"
    exit 1
}
set cell [file rootname [file tail $schematic]]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir $outdir
if {![info exists ::env(HOME)] || ![file isdirectory [file join $::env(HOME) .xschem]]} {
    # xschem exits without a netlist when HOME has no .xschem folder
    set ::env(HOME) [file normalize [file join $outdir .home]]
    file mkdir [file join $::env(HOME) .xschem]
}
puts "netlisting $cell"
set out [file join $outdir $cell.spice]
file delete -force $out
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $outdir $schematic} message]} {
    # xschem prints its banner on stderr, so judge by the netlist
    if {![file exists $out]} {
        puts stderr $message
    }
}
if {![file exists $out]} {
    puts stderr "netlist: xschem wrote no netlist for $cell"
    exit 1
}
set fd [open $out]
set text [read $fd]
close $fd
if {![string match "*.subckt $cell *" $text] || ![string match "*.ends*" $text]} {
    puts stderr "netlist: $out holds no subcircuit $cell"
    exit 1
}
