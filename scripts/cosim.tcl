# Build clockgen for ngspice's d_cosim
# Verilator serves here rather than Icarus, because a vvp simulation runs
# only once in an ngspice process and the whole-circuit decks run several
# transients.
set outdir [file normalize [lindex $argv 0]]
set root [file normalize [file join [file dirname [info script]] ..]]
set sources [list rtl/clock_cells.sv rtl/clockgen.sv \
    benches/lib/clockgen_cosim.vlt benches/lib/clockgen_cosim.v]

# find the script that ships with ngspice
set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {
    puts stderr "cosim: ngspice is not installed"
    exit 1
}
set script [file join [file dirname [file dirname [file normalize [lindex $ngspice 0]]]] share ngspice scripts vlnggen]
if {![file exists $script]} {
    puts stderr "cosim: no vlnggen at $script"
    exit 1
}
if {[auto_execok verilator] eq ""} {
    puts stderr "cosim: verilator is not installed"
    exit 1
}

# copy the sources, because vlnggen works in its own folder
file delete -force $outdir
file mkdir $outdir
set names {}
foreach source $sources {
    set path [file join $root $source]
    if {![file exists $path]} {
        puts stderr "cosim: missing $source"
        exit 1
    }
    file copy $path $outdir
    lappend names [file tail $source]
}

# build the shared library
puts "building clockgen_cosim.so with Verilator"
cd $outdir
catch {exec $ngspice $script {*}$names < /dev/null >& vlnggen.log}
if {![file exists clockgen_cosim.so]} {
    puts stderr "cosim: no clockgen_cosim.so, see $outdir/vlnggen.log"
    exit 1
}
