# Synthesis of clockgen
set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set out [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : [file join $root build logic]}]
set rtl [expr {[info exists ::env(LOGIC_RTL)] ? $::env(LOGIC_RTL) : [file join $root rtl clockgen.sv]}]
set cells [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $cells lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set cell_spice [file join $cells spice sky130_fd_sc_hd.spice]
set models [file join $pdk sky130A libs.tech combined sky130.lib.spice]
file mkdir $out

# keep unusual cells out
set dont_use {}
foreach pattern {
    *lpflow* *probe* *clkdlybuf* *dlygate* *dlymetal* *clkinvlp* *einv* *ebufn*
    *sdf* *sedf* *sdl* *macro* *tap* *decap* *fill* *diode* *_16
} {
    lappend dont_use -dont_use $pattern
}

# read and map
puts "synthesising clockgen"
yosys read_liberty -lib $liberty
yosys read_slang -DSYNTHESIS [file join $root rtl clock_cells.sv] $rtl --top clockgen
yosys hierarchy -check -top clockgen
# Keep the mode register in the RTL's encoding, so that the netlist's flops are the RTL's.
yosys synth -top clockgen -flatten -nofsm
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert -noinit
yosys rename -enumerate -pattern cell_% t:sky130_fd_sc_hd__*
yosys rename -enumerate -pattern net_% w:*
yosys tee -o [file join $out clockgen.stat] stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec [file join $out clockgen.v]

# list the cells in use
yosys tee -q -o [file join $out instances.txt] select -list t:sky130_fd_sc_hd__*
set instances {}
set fd [open [file join $out instances.txt]]
foreach line [split [read $fd] \n] {
    if {[regexp {^clockgen/(\S+)$} $line -> instance]} {
        lappend instances $instance
    }
}
close $fd
set fd [open [file join $out clockgen.v]]
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $fd]]]
close $fd

# Replace the liberty views by views in the kit's SPICE pin order, power pins
# included, since write_spice connects by position.
set ports {}
set transistors {}
set fd [open $cell_spice]
set name ""
foreach line [split [read $fd] \n] {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name pins]} {
        dict set ports $name [regexp -all -inline {\S+} $pins]
        dict set transistors $name 0
    } elseif {$name ne "" && [regexp -nocase {^X\S*\s.*sky130_fd_pr__[np]fet} $line]} {
        dict incr transistors $name
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set name ""
    }
}
close $fd

set views [file join $out cell_views.v]
set fd [open $views w]
foreach type $used {
    if {![dict exists $ports $type]} {
        error "cell $type has no SPICE subcircuit in $cell_spice"
    }
    set pins [dict get $ports $type]
    puts $fd "(* blackbox *)\nmodule $type ([join $pins {, }]);"
    foreach pin $pins {
        puts $fd "    inout $pin;"
    }
    puts $fd "endmodule"
}
close $fd
yosys delete =A:blackbox
yosys read_verilog -lib $views

# connect every cell to the supply ports
yosys cd clockgen
foreach supply {VPWR VGND VPB VNB} {
    yosys add -input $supply 1
}
foreach instance $instances {
    foreach supply {VPWR VGND VPB VNB} {
        yosys connect -port $instance $supply $supply
    }
}
yosys cd ..

# write the transistor netlist
yosys rename -top clockgen_cells
yosys opt_clean -purge
yosys setattr -mod -unset top clockgen_cells
set spice [file join $out clockgen.spice]
yosys write_spice -big_endian -neg VGND -pos VPWR $spice

# count its transistors
set total 0
set fd [open $spice]
foreach line [split [read $fd] \n] {
    if {[regexp -nocase {^X\S*\s.*\s(sky130_fd_sc_hd__\S+)\s*$} $line -> type]} {
        incr total [dict get $transistors $type]
    }
}
close $fd
puts "clockgen_cells: [llength $instances] cells, $total transistors"

# load it in ngspice, held in reset
if {![info exists ::env(LOGIC_LOAD_CHECK)] || $::env(LOGIC_LOAD_CHECK)} {
    puts "loading clockgen_cells in ngspice"
    set deck [file join $out load_check.sp]
    set fd [open $deck w]
    puts $fd "clockgen_cells load check
.lib $models tt
.include $cell_spice
.include $spice
Vdd vdd 0 1.8
Vclk clk 0 pulse(0 1.8 31.25n 2n 2n 29.25n 62.5n)
Vrst rst_n 0 0
Ven en 0 0
Vspeed speed 0 1.8
Vqv qv 0 0
Vfsel fsel 0 0
Xlogic clk rst_n en speed qv fsel p1s p1t p2s p2t fp ft fsign sw iso az chs fh hold vrst ena awake
+ vdd 0 vdd 0 clockgen_cells
.tran 1n 100n
.control
set num_threads=1
run
meas tran hold_v find v(hold) at=95n
meas tran ena_v find v(ena) at=95n
echo \"load_check = \$&hold_v \$&ena_v\"
quit
.endc
.end"
    close $fd
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        file delete $spice
        error "ngspice failed on $deck: [string range $log end-2000 end]"
    }
    if {![regexp -line {^load_check = (\S+) (\S+)} $log -> hold ena] || ![string is double -strict $hold]
        || ![string is double -strict $ena] || $hold < 1.7 || $ena > 0.1} {
        file delete $spice
        error "clockgen_cells did not load or settle in ngspice, see $deck"
    }
    puts "clockgen_cells loads in ngspice, hold $hold V and ena $ena V in reset"
}
