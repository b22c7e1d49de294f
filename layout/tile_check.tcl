# ============================================================================
# tile_check.tcl : Magic DRC of slices tiled into columns
# ============================================================================
# Two columns side by side, each with slice 0 turned upside down below
# slice 1, so the two local bit line ends face each other where the merge
# block will go. Run from the folder that holds the slice's .mag files.

units internal
snap internal
set pitch_x 660

# The bit line ends are the bottom of the slice's box.
load diereg_slice
select top cell
set bottom [lindex [box values] 1]

load diereg_tile
for {set column 0} {$column < 2} {incr column} {
    set x [expr {$column * $pitch_x}]
    box values 0 0 0 0
    getcell diereg_slice v child 0 $bottom parent $x $bottom
    getcell diereg_slice child 0 $bottom parent $x $bottom
}
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] { puts "  $why ([llength $boxes])" }
puts "tile DRC errors: $count"
quit -noprompt
