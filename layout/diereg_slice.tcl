# ============================================================================
# diereg_slice.tcl : half-column slice layout, Magic batch
# ============================================================================
# Coordinates are in um, x about the column centre line, y upward. Port A
# lies on the left (side -1) and port B on its mirror image (side +1).

units internal
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [expr {round($v * 200)}]
    }
    box values {*}$corners
    paint $layer
}

proc at {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Diffusion or tap contacts in a column, li pad 0.08 past the end cuts
proc dcont {type x y {count 1}} {
    set y0 [expr {$y - ($count - 1) * 0.17}]
    for {set i 0} {$i < $count} {incr i} {
        at $type $x [expr {$y0 + $i * 0.34}] 0.17 0.17
    }
    at li $x $y 0.17 [expr {0.33 + ($count - 1) * 0.34}]
}

# Diffusion contacts in a column, li pad 0.08 to each side of the cuts
proc dcont_wide {type x y count} {
    set y0 [expr {$y - ($count - 1) * 0.17}]
    for {set i 0} {$i < $count} {incr i} {
        at $type $x [expr {$y0 + $i * 0.34}] 0.17 0.17
    }
    at li $x $y 0.33 [expr {0.17 + ($count - 1) * 0.34}]
}

# Number of 0.17 cuts at 0.34 pitch between low and high
proc cut_count {low high} {
    expr {int(($high - $low + 0.17) / 0.34 + 1e-6)}
}

# Centre of a column of cuts nearest y, on grid, kept between low and high
proc cut_centre {low high count y} {
    set reach [expr {0.17 * $count - 0.085}]
    set y [expr {round($y * 200) / 200.0}]
    expr {min(max($y, $low + $reach), $high - $reach)}
}

proc pcont {x y} {
    at poly $x $y 0.27 0.33
    at li $x $y 0.17 0.33
    at pc $x $y 0.17 0.17
}

proc mcon {x y} {
    at m1 $x $y 0.23 0.29
    at mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    at m1 $x $y 0.26 0.32
    at m2 $x $y 0.26 0.32
    at via1 $x $y 0.26 0.26
}

proc stack {x y} {
    mcon $x $y
    via1 $x $y
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
set stack_width  1.80
set footer_width [expr {2 * $stack_width}]

if {abs($stack_width * 200 - round($stack_width * 200)) > 1e-6} {
    error "stack_width $stack_width is off the 0.005 um grid"
}

# The cell above its read stacks and the slice below its footers are drawn
# for a 0.99 um stack and a 2.0 um footer, and move by the growth.
set rise [expr {$stack_width - 0.99}]
set drop [expr {$footer_width - 2.0}]
proc raised {y}  { expr {$y + $::rise} }
proc lowered {y} { expr {$y - $::drop} }

set half   1.65
set pitch  [expr {3.70 + $stack_width}]
set bottom [lowered -7.68]
set ftra_y [lowered -7.04]
set ftrb_y [lowered -7.41]

# Footer cuts keep 0.06 of diffusion at their ends, since their sides have
# only 0.04 (licon.5c).
set footer_top    -4.68
set footer_bottom [expr {$footer_top - $footer_width}]
set footer_low    [expr {$footer_bottom + 0.06}]
set footer_high   [expr {$footer_top - 0.06}]
set footer_cuts   [cut_count $footer_low $footer_high]
set footer_y      [cut_centre $footer_low $footer_high $footer_cuts \
                       [expr {$footer_top - $footer_width / 2}]]

set tracks {vga -1.4 bl -1.0 vss -0.62 lbla -0.22 lblb 0.22 vdd 0.62 blb 1.0 vgb 1.4}

proc track {name y1 y2} {
    global tracks
    set x [dict get $tracks $name]
    set w [expr {$name in {vdd vss} ? 0.2 : 0.14}]
    rect m2 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# ============================================================================
# Bit cell
# ============================================================================
load diereg_cell

# ----------------------------------------------------------------------------
# Read stacks, lbl contact innermost so lbla and lblb run side by side
# ----------------------------------------------------------------------------
# The cut columns keep their li 0.17 clear of the rwla contact below and of
# the tap strap above, so they may sit a little below the stack's centre.
set stack_bottom 0.86
set stack_top    [expr {$stack_bottom + $stack_width}]
set cut_low      [expr {$stack_bottom + 0.06}]
set cut_high     [expr {$stack_top - 0.105}]
set stack_cuts   [cut_count $cut_low $cut_high]
set stack_y      [cut_centre $cut_low $cut_high $stack_cuts \
                      [expr {($stack_bottom + $stack_top) / 2}]]

foreach s {-1 1} {
    rect ndiff [expr {$s * 0.145}] $stack_bottom [expr {$s * 1.235}] $stack_top
    rect poly [expr {$s * 0.435}] 0.20 [expr {$s * 0.585}] [expr {$stack_top + 0.13}]
    rect poly [expr {$s * 0.795}] [expr {$stack_bottom - 0.13}] [expr {$s * 0.945}] [raised 2.34]
    dcont_wide ndc [expr {$s * 0.29}] $stack_y $stack_cuts
    dcont_wide ndc [expr {$s * 1.09}] $stack_y $stack_cuts
    stack [expr {$s * 0.22}] $stack_y
    mcon [expr {$s * 1.09}] $stack_y
    rect m1 [expr {$s * 0.975}] [expr {$stack_y - 0.16}] [expr {$s * 1.53}] [expr {$stack_y + 0.16}]
    via1 [expr {$s * 1.4}] $stack_y
}

# Read word lines. rwlb turns outward to clear the pfet gates of the cell
# below, and rwla inward to clear its own q gate.
rect poly -0.435 0.42 -0.165 0.75
pcont -0.3 0.585
at mcon -0.3 0.585 0.17 0.17
rect poly 0.435 0.20 1.115 0.37
rect poly 0.845 0.04 1.115 0.37
pcont 0.98 0.205
at mcon 0.98 0.205 0.17 0.17
rect m1 -$half 0.47 $half 0.70
rect m1 -$half 0.09 $half 0.32

# q strap to both read stacks, above the rwl gate ends
rect poly -0.945 [raised 2.19] 0.945 [raised 2.34]

# ----------------------------------------------------------------------------
# Storage nfets and write access
# ----------------------------------------------------------------------------
rect ndiff -1.145 [raised 2.68] 1.145 [raised 3.10]
rect poly -0.855 [raised 2.55] -0.705 [raised 3.565]
rect poly 0.705 [raised 2.55] 0.855 [raised 3.565]
rect poly -0.295 [raised 2.55] -0.145 [raised 4.73]
rect poly 0.145 [raised 2.19] 0.295 [raised 4.73]
foreach x {-1.0 -0.56 0 0.56 1.0} { at ndc $x [raised 2.89] 0.17 0.17 }
foreach x {-1.0 1.0} {
    at li $x [raised 2.89] 0.17 0.33
    stack $x [raised 2.89]
}

foreach s {-1 1} {
    rect poly [expr {$s * 1.085}] [raised 3.235] [expr {$s * 0.815}] [raised 3.565]
    pcont [expr {$s * 0.95}] [raised 3.40]
    at mcon [expr {$s * 0.95}] [raised 3.40] 0.17 0.17
}
rect m1 -$half [raised 3.285] $half [raised 3.515]

# Substrate tap, tied to vss through the gap below the storage nfets
rect psd -1.47 [raised 2.12] -1.06 [raised 2.41]
dcont psc -1.265 [raised 2.265]
rect li -1.35 [raised 1.915] -1.18 [raised 2.43]
rect li -1.35 [raised 1.915] 0.085 [raised 2.085]
rect li -0.085 [raised 1.915] 0.085 [raised 3.055]
stack -0.62 [raised 2.0]

# ----------------------------------------------------------------------------
# Cross-coupling
# ----------------------------------------------------------------------------
pcont -0.22 [raised 3.40]
pcont 0.22 [raised 3.86]
rect li -0.645 [raised 2.725] -0.475 [raised 4.555]
rect li 0.475 [raised 2.725] 0.645 [raised 4.555]
rect li -0.305 [raised 3.315] 0.645 [raised 3.485]
rect li -0.645 [raised 3.775] 0.305 [raised 3.945]

# ----------------------------------------------------------------------------
# Storage pfets, well tap and supply
# ----------------------------------------------------------------------------
rect pdiff -0.705 [raised 4.18] 0.705 [raised 4.60]
rect pfethvt -0.295 [raised 4.18] -0.145 [raised 4.60]
rect pfethvt 0.145 [raised 4.18] 0.295 [raised 4.60]
foreach x {-0.56 0 0.56} { at pdc $x [raised 4.39] 0.17 0.17 }
rect li -0.165 [raised 4.305] 0.165 [raised 4.475]
rect nwell -$half [raised 3.94] $half [raised 4.78]
rect nsd -1.39 [raised 4.245] -0.98 [raised 4.535]
dcont nsc -1.185 [raised 4.39]
rect m1 -1.3 [raised 4.23] 0.75 [raised 4.55]
mcon 0 [raised 4.39]
mcon -1.185 [raised 4.39]
via1 0.62 [raised 4.39]

foreach name [dict keys $tracks] { track $name 0 $pitch }

# ============================================================================
# Slice
# ============================================================================
load diereg_slice
box values 0 0 0 0
for {set k 0} {$k < 8} {incr k} {
    getcell diereg_cell child 0 0 parent 0 [expr {round($k * $pitch * 200)}]
}
select clear

# ----------------------------------------------------------------------------
# Local bit line, one side
# ----------------------------------------------------------------------------
# Port A is drawn on side -1 and port B on side +1, so the two lines are
# mirror images. Only the gate straps to the control lines differ.
proc lbl_side {s ypch yftr} {
    # precharge and keeper pfets share the lbl drain
    rect pdiff [expr {$s * 0.235}] -0.79 [expr {$s * 1.075}] -0.125
    rect pdiff [expr {$s * 0.235}] -2.82 [expr {$s * 0.655}] -0.125
    rect poly [expr {$s * 0.105}] -0.54 [expr {$s * 1.475}] -0.39
    rect poly [expr {$s * 1.325}] [expr {$ypch + 0.1}] [expr {$s * 1.475}] -0.39
    pcont [expr {$s * 1.40}] $ypch
    at mcon [expr {$s * 1.40}] $ypch 0.17 0.17
    foreach u {0.445 0.865} {
        at pdc [expr {$s * $u}] -0.25 0.17 0.17
        at mcon [expr {$s * $u}] -0.25 0.17 0.17
    }
    rect li [expr {$s * 0.28}] -0.335 [expr {$s * 1.03}] -0.165

    # lbl drain to its track
    dcont pdc [expr {$s * 0.445}] -0.68
    rect li [expr {$s * 0.135}] -0.845 [expr {$s * 0.53}] -0.515
    rect li [expr {$s * 0.135}] -1.76 [expr {$s * 0.305}] -0.595
    stack [expr {$s * 0.22}] -1.6

    # keeper gate from the inverter output
    rect poly [expr {$s * 0.105}] -1.865 [expr {$s * 0.785}] -0.865
    rect poly [expr {$s * 0.785}] -1.815 [expr {$s * 0.845}] -1.485
    pcont [expr {$s * 0.98}] -1.65
    rect li [expr {$s * 0.895}] -2.78 [expr {$s * 1.065}] -1.485
    rect li [expr {$s * 0.36}] -2.78 [expr {$s * 1.065}] -2.61

    # supply contact shared by the keeper and the hvt inverter pfet
    dcont pdc [expr {$s * 0.445}] -2.135
    at mcon [expr {$s * 0.445}] -2.135 0.17 0.17
    rect nsd [expr {$s * 1.22}] -2.34 [expr {$s * 1.47}] -1.93
    dcont nsc [expr {$s * 1.345}] -2.135
    at mcon [expr {$s * 1.345}] -2.135 0.17 0.17

    # output inverter, gates joined outside the diffusion
    rect poly [expr {$s * 0.105}] -2.555 [expr {$s * 0.885}] -2.405
    rect pfethvt [expr {$s * 0.235}] -2.555 [expr {$s * 0.655}] -2.405
    dcont pdc [expr {$s * 0.445}] -2.695
    rect li [expr {$s * 0.36}] -3.57 [expr {$s * 0.53}] -2.61
    rect ndiff [expr {$s * 0.235}] -4.41 [expr {$s * 0.655}] -3.34
    dcont ndc [expr {$s * 0.445}] -3.485
    rect poly [expr {$s * 0.105}] -4.125 [expr {$s * 0.885}] -3.625
    rect poly [expr {$s * 0.735}] -4.125 [expr {$s * 0.885}] -2.405
    rect poly [expr {$s * 0.885}] -3.155 [expr {$s * 1.235}] -3.005
    pcont [expr {$s * 1.30}] -3.08
    at mcon [expr {$s * 1.30}] -3.08 0.17 0.17
    rect m1 [expr {$s * 0.09}] -3.24 [expr {$s * 1.415}] -2.92
    via1 [expr {$s * 0.22}] -3.08
    dcont ndc [expr {$s * 0.445}] -4.265
    at mcon [expr {$s * 0.445}] -4.265 0.17 0.17

    # substrate tap at the column edge, where neighbours abut
    rect psd [expr {$s * 1.235}] -4.41 [expr {$s * $::half}] -4.12
    dcont psc [expr {$s * 1.44}] -4.265
    at mcon [expr {$s * 1.44}] -4.265 0.17 0.17

    # footer
    rect ndiff [expr {$s * 0.835}] $::footer_bottom [expr {$s * 1.515}] $::footer_top
    rect poly [expr {$s * 1.10}] [expr {$yftr + 0.1}] [expr {$s * 1.25}] [expr {$::footer_top + 0.13}]
    dcont ndc [expr {$s * 1.39}] $::footer_y $::footer_cuts
    dcont ndc [expr {$s * 0.96}] $::footer_y $::footer_cuts
    rect li [expr {$s * 0.875}] $::footer_y [expr {$s * 1.045}] -4.18
    at mcon [expr {$s * 0.96}] -4.265 0.17 0.17
    mcon [expr {$s * 1.39}] $::footer_y
    via1 [expr {$s * 1.40}] $::footer_y
    pcont [expr {$s * 1.175}] $yftr
    at mcon [expr {$s * 1.175}] $yftr 0.17 0.17
}

lbl_side -1 -0.70 $ftra_y
lbl_side 1 -1.10 $ftrb_y

# ----------------------------------------------------------------------------
# Wells, rails and control lines
# ----------------------------------------------------------------------------
rect nwell -$half -3.00 $half 0.06
rect m1 -$half -0.42 $half -0.08
rect m1 -$half -2.285 $half -1.985
rect m1 -$half -4.415 $half -4.115
rect m1 -$half -0.815 $half -0.585
rect m1 -$half -1.215 $half -0.985
rect m1 -$half [expr {$ftra_y - 0.115}] $half [expr {$ftra_y + 0.115}]
rect m1 -$half [expr {$ftrb_y - 0.115}] $half [expr {$ftrb_y + 0.115}]
via1 0.62 -0.25
via1 0.62 -2.135
via1 -0.62 -4.265

# The vdd track runs as far as the vss track, so that the two local bit
# lines see mirror images of their neighbours.
track vdd -4.265 0
track lbla -3.08 0
track lblb -3.08 0
track vss -4.265 0
track vga $footer_y 0
track vgb $footer_y 0
track bl $bottom 0
track blb $bottom 0

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Word line labels sit on a copy of the line's metal in the top cell.
proc pin {name layer x y w h} {
    at $layer $x $y $w $h
    label $name c $layer
    port make
}

pin bl m2 -1.0 [lowered -7.3] 0.14 0.6
pin blb m2 1.0 [lowered -7.3] 0.14 0.6
foreach {line y} [list wlw [raised 3.40] rwla 0.585 rwlb 0.205] {
    for {set k 0} {$k < 8} {incr k} {
        pin $line$k m1 -1.45 [expr {$k * $pitch + $y}] 0.4 0.23
    }
}
pin pcha_b m1 -1.45 -0.70 0.4 0.23
pin pchb_b m1 -1.45 -1.10 0.4 0.23
pin ftra m1 -1.45 $ftra_y 0.4 0.23
pin ftrb m1 -1.45 $ftrb_y 0.4 0.23
pin lbla m2 -0.22 -2.5 0.14 0.3
pin lblb m2 0.22 -2.5 0.14 0.3
pin vdd m2 0.62 -1.0 0.2 0.3
pin vss m2 -0.62 -3.5 0.2 0.3

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
writeall force
gds write diereg_slice.gds
quit -noprompt
