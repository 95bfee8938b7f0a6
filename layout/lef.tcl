proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

# the cell and both files come from the environment, as make sets them
foreach name {CELL GDS LEF} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell $env(CELL)
set gds $env(GDS)
set lef $env(LEF)

# supplies, and the signal ports that are not inputs
set supplies {ovdd power vss ground}
set directions {
    rawl_analog {zq inout cmp output}
    rawl_sense {zq inout npd inout vsen output vrefs output}
}

if {![dict exists $directions $cell]} {
    fail "no port directions are listed for $cell"
}
if {![file readable $gds]} {
    fail "cannot read $gds"
}

gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds holds no cell $cell"
}
load $cell
select top cell

# ports from the labels on the pin shapes
set ports {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend ports [port $index name]
}
if {[llength $ports] == 0} {
    fail "$cell has no labelled pin"
}
foreach name [concat [dict keys $supplies] [dict keys [dict get $directions $cell]]] {
    if {[lsearch -exact $ports $name] < 0} {
        fail "$cell has no pin $name"
    }
}

foreach name [lsort -unique $ports] {
    if {[dict exists $supplies $name]} {
        port $name use [dict get $supplies $name]
        port $name class inout
    } else {
        port $name use signal
        if {[dict exists $directions $cell $name]} {
            port $name class [dict get $directions $cell $name]
        } else {
            port $name class input
        }
    }
}

# -hide blocks each layer only over the extent of its paint. A speck of each metal up to
# metal4 at two opposite corners stretches that extent to the whole cell, to keep the SoC's
# routes on those layers off the analog wiring. The specks are in the abstract only.
# Metal5 is left to the SoC.
select top cell
lassign [box values] left bottom right top
foreach type {li m1 m2 m3 m4} {
    foreach {x y} [list $left $bottom [expr {$right - 1}] [expr {$top - 1}]] {
        box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
        select clear
        select area $type
        if {[lindex [what -list] 0] eq ""} {
            paint $type
        }
    }
}
select clear
select top cell

# -hide blocks li1 to metal4 over the cell but for each pin and a spacing around it,
# and -pinonly makes the pins exactly the labelled pin shapes rather than their whole nets.
# -toplayer is not given, since with -pinonly every pin is already on one layer.
lef write $lef.part -hide -pinonly

if {[catch {open $lef.part} file]} {
    fail "magic wrote no $lef"
}
set text [read $file]
close $file
if {![string match "*END $cell*END LIBRARY*" $text]} {
    fail "$lef.part is cut off"
}
file rename -force $lef.part $lef
quit -noprompt
