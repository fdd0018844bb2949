# ------------------------------------------------------------------------
# lef_write.tcl    LEF abstract of a drawn block from its GDS
# ------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile RC tools/lef_write.tcl CELL GDS SCHEMATIC LEF
#       [-input NETS] [-power NETS] [-ground NETS]
crashbackups stop
drc off

proc fail {message} {
    puts stderr "lef_write: $message"
    exit 1
}

# ------------------------------------------------------------------------
# arguments
# ------------------------------------------------------------------------
set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
if {[llength $arguments] < 4 || [llength $arguments] % 2} {
    fail "expected CELL GDS SCHEMATIC LEF and option pairs, got: $arguments"
}
lassign $arguments cell gds schematic lef
array set role {-input {} -power {} -ground {}}
foreach {option nets} [lrange $arguments 4 end] {
    if {![info exists role($option)]} { fail "unknown option $option" }
    set role($option) $nets
}

# ------------------------------------------------------------------------
# ports of the schematic
# ------------------------------------------------------------------------
set file [open $schematic]
set text [regsub -all {\n\+} [read $file] " "]
close $file
if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> header]} {
    fail "$schematic holds no .subckt $cell"
}
set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $header] *=*]
foreach option [array names role] {
    foreach net $role($option) {
        if {$net ni $ports} { fail "$option $net is no port of $cell in $schematic" }
    }
}

if {[catch {
    # --------------------------------------------------------------------
    # layout
    # --------------------------------------------------------------------
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    port makeall

    # Each label becomes a port on reading, and Magic numbers them from 2
    # in the order of the GDS, so they are renumbered in the schematic's
    # order. The first pass moves every index out of the way, because two
    # ports that share an index are written as one pin.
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

    # --------------------------------------------------------------------
    # directions and uses
    # --------------------------------------------------------------------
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

    # --------------------------------------------------------------------
    # abstract
    # --------------------------------------------------------------------
    # -hide covers every shape that is not a pin with obstructions, so the
    # router sees no inner wire as a place to connect.
    file mkdir [file dirname $lef]
    file delete $lef
    lef write $lef -hide
    if {![file exists $lef]} { error "Magic wrote no $lef" }
} problem]} {
    fail $problem
}
quit -noprompt
