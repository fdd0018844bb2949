# ------------------------------------------------------------------------
# lef_write.tcl    LEF abstract of a drawn block from its GDS
# ------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile RC tools/lef_write.tcl CELL GDS SCHEMATIC LEF
#       [-input NETS] [-power NETS] [-ground NETS]
crashbackups stop
drc off

# ------------------------------------------------------------------------
# ports of the schematic
# ------------------------------------------------------------------------
proc schematic_ports {schematic cell} {
    set file [open $schematic]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> header]} {
        error "$schematic holds no .subckt $cell"
    }
    return [lsearch -all -inline -not [regexp -all -inline {\S+} $header] *=*]
}

# ------------------------------------------------------------------------
# ports of the layout
# ------------------------------------------------------------------------
# The labels come in as ports numbered in the order of the GDS. They are
# renumbered in the schematic's order after a first pass that moves every
# index out of the way, because two ports that share an index are written
# as one pin.
proc number_ports {cell ports} {
    port makeall
    set labelled {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend labelled [port $index name]
    }
    set missing [lmap net $ports { if {$net in $labelled} continue; set net }]
    set extra [lmap net $labelled { if {$net in $ports} continue; set net }]
    if {[llength $missing] || [llength $extra]} {
        error "ports of $cell differ, not labelled: {$missing}, not in the schematic: {$extra}"
    }

    set offset [expr {[port last] + 1}]
    foreach net $ports { port $net index [incr offset] }
    set index 0
    foreach net $ports { port $net index [incr index] }
}

proc write_lef {arguments} {
    if {[llength $arguments] < 4 || [llength $arguments] % 2} {
        error "expected CELL GDS SCHEMATIC LEF and option pairs, got: $arguments"
    }
    lassign $arguments cell gds schematic lef
    array set role {-input {} -power {} -ground {}}
    foreach {option nets} [lrange $arguments 4 end] {
        if {![info exists role($option)]} { error "unknown option $option" }
        set role($option) $nets
    }

    set ports [schematic_ports $schematic $cell]
    foreach option [array names role] {
        foreach net $role($option) {
            if {$net ni $ports} { error "$option $net is no port of $cell in $schematic" }
        }
    }

    # layout
    if {![file readable $gds]} { error "no GDS $gds" }
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    number_ports $cell $ports

    # directions and uses
    foreach net $ports {
        if {$net in $role(-input)} {
            port $net class input
            port $net use signal
        } elseif {$net in $role(-power)} {
            port $net class bidirectional
            port $net use power
        } elseif {$net in $role(-ground)} {
            port $net class bidirectional
            port $net use ground
        } else {
            port $net class bidirectional
            port $net use analog
        }
    }

    # abstract
    file mkdir [file dirname $lef]
    file delete $lef
    lef write $lef -hide
    if {![file exists $lef]} { error "Magic wrote no $lef" }
}

# ------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------
# A Tcl error in a script that Magic loads from its command line is
# printed and then ignored, with exit status 0, so every error is caught
# here and ends Magic with status 1.
set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
if {[catch {write_lef $arguments} problem]} {
    puts stderr "lef_write: $problem"
    exit 1
}
quit -noprompt
