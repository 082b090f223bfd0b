# usage: RC_GDS=build/gds/window.gds RC_SPICE=build/views/window_rc.spice \
#        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc abelock/views/rc.tcl
# Magic's .ext, .sim and .res.ext files are kept in a folder named after RC_SPICE, without its suffix.

set cell window
set ports {VPK VREF CLK PD UP DOWN VDDA VCCD VSS}
set supplies {VDDA VCCD VSS}

# Magic writes its errors to the Tcl stderr channel and goes on, so every line on it is kept and judged at the end.
namespace eval complaints {
    variable text {}
    namespace export *
    namespace ensemble create
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle data} {
        variable text
        append text $data
        return $data
    }
}
chan push stderr complaints

proc fail {message} {
    chan pop stderr
    puts stderr "rc.tcl: $message"
    exit 1
}

proc errors {} {
    set found {}
    foreach line [split $complaints::text "\n"] {
        if {[string trim $line] ne "" && ![string match -nocase "*warning*" $line]} {
            lappend found $line
        }
    }
    return $found
}

proc labels {} {
    select top cell
    select area labels
    set found [lsort -unique [setlabel text]]
    select clear
    return $found
}

# one label by its text
proc pick {text} {
    select clear
    findlabel $text
    select area labels
}

if {[catch {
    foreach name {RC_GDS RC_SPICE} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    set gds [file normalize $::env(RC_GDS)]
    set spice [file normalize $::env(RC_SPICE)]
    set work [file rootname $spice]
    if {![file readable $gds]} { error "cannot read $gds" }
    file mkdir $work
    file delete $spice
    foreach old [glob -nocomplain -directory $work *] { file delete $old }
    cd $work

    crashbackups stop
    drc off
    gds read $gds
    if {[llength [errors]]} { error "Magic reported: [join [lrange [errors] 0 4] {; }]" }
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }

    # ports in the schematic's order
    load $cell
    select top cell
    port makeall
    set index 0
    foreach port $ports {
        port $port index [incr index]
    }

    # flatten
    cellname rename $cell ${cell}_hierarchy
    load ${cell}_hierarchy
    select top cell
    flatten $cell
    load $cell
    select top cell

    # Magic names a flattened label by its instance path (clock_0.SAZ). The labels of the window's own cells are
    # given back their plain names, which are those of the window's nets, so that the benches can probe them
    # (xdut.saz). The labels further down are removed because the two comparators share their names.
    foreach text [labels] {
        if {[regexp {^[^.]+\.[^.]+\.} $text]} {
            pick $text
            delete
        }
    }
    set wanted $ports
    foreach text [labels] {
        if {[regexp {^[^.]+\.([^.]+)$} $text -> name]} {
            pick $text
            setlabel text $name
            lappend wanted $name
        }
    }
    set wanted [lsort -unique $wanted]
    if {[labels] ne $wanted} { error "the flat cell's labels are [labels], not $wanted" }
    select clear

    # resistance options
    # extract all makes a first resistance pass over the ports, so the supplies are ignored ahead of it. Note that
    # extresist moves the coupling capacitance of a resisted net to the substrate, on both sides, so this netlist
    # holds more capacitance to VSS and less between nets than the C extraction.
    extresist tolerance 10
    foreach net $supplies {
        extresist ignore $net
    }

    # extract
    extract do local
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    foreach suffix {ext sim nodes} {
        if {![file exists $cell.$suffix]} { error "Magic wrote no $cell.$suffix" }
    }

    # wire resistance
    extresist all
    if {![file exists $cell.res.ext]} { error "extresist wrote no $cell.res.ext" }

    # netlist
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice hierarchy off
    ext2spice -o $spice

    # checks
    if {[llength [errors]]} { error "Magic reported: [join [lrange [errors] 0 4] {; }]" }
    if {![file exists $spice]} { error "Magic wrote no $spice" }
    set file [open $spice]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt ${cell}( .*)?\$" $text line]} { error "$spice holds no .subckt $cell" }
    if {[string trim $line] ne ".subckt $cell $ports"} { error "$spice has '$line', not '.subckt $cell $ports'" }
    if {![regexp -line {^R} $text]} { error "$spice holds no resistor" }
} problem]} {
    fail $problem
}

chan pop stderr
puts "rc.tcl: wrote $spice"
exit 0
