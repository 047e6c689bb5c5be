# ----------------------------------------------------------------------
# brasa_cdac_array.tcl    DAC unit array layout, one side
# ----------------------------------------------------------------------

set plan_file   build/layout/brasa_cdac_array.plan
set gds_file    build/layout/brasa_cdac_array.gds

# ----------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------
# The kit's unit brings its bottom plate out on metal3 and metal4 1.66 um
# beside the capacitor. Odd columns are mirrored, so that columns face
# each other in pairs, bottom-plate side to bottom-plate side 6.0 um
# apart, and plain side to plain side 3.3 um apart across the pairs. No
# bottom plate then faces another column's top plate. Other metal3 must
# stay 1.34 um from a capacitor (capm.11), which sets the 3.3 um; the
# 6.0 um leaves room for a VSS line between the two bottom-plate metal4
# strips.

set pair_inner      6.00
set pair_outer      3.30
set pitch_y         3.50

set tracks          10
set track_pitch     0.35
set track_width     0.14
set trunk_pitch     0.60
set trunk_width     0.30
set strap_width     1.60
set strap4_width    1.18

# The ring rows stand 4 um further from the active rows than the pitch,
# so that the top-plate via4 and metal5 sit far enough from the last
# active row's plates and tracks (design note 3.6).
set edge_gap        4.00

# track slots from the row centre outwards
set slot_order      {4 5 3 6 2 7 1 8 0 9}

# bottom-plate via2, from the capacitor's edge on its bottom-plate side,
# even and odd rows; far enough out that the metal2 shield under the
# straps reaches 1.1 um from the column centre
set tap_offsets     {0.605 1.155}

# trunk order from the array outwards
set left_nets       {B0 B1A B2A B3A B4A B5A B6A B7A B8A}
set right_nets      {VSS B1B B2B B3B B4B B5B B6B B7B B8B}

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc port_label {net index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
}

proc centre_x {column} {
    return [expr {($column / 2) * ($::pair_inner + $::pair_outer) + ($column % 2) * $::pair_inner}]
}

# 1 for a mirrored column, whose bottom plate comes out on the left
proc mirrored {column} { return [expr {$column % 2}] }
proc centre_y {row} {
    set y [expr {$row * $::pitch_y}]
    if {$row == 0} { set y [expr {$y - $::edge_gap}] }
    if {$row == $::last_row} { set y [expr {$y + $::edge_gap}] }
    return $y
}

proc trunk_x {net} {
    set index [lsearch $::left_nets $net]
    if {$index >= 0} {
        return [expr {$::left_edge - $index * $::trunk_pitch}]
    }
    set index [lsearch $::right_nets $net]
    if {$index < 0} { error "no trunk for $net" }
    return [expr {$::right_edge + $index * $::trunk_pitch}]
}

proc on_left {net} { expr {[lsearch $::left_nets $net] >= 0} }

proc tap_x {row column} {
    set offset [lindex $::tap_offsets [expr {$row % 2}]]
    if {[mirrored $column]} {
        return [expr {[centre_x $column] - $::side / 2 - $offset - 0.28}]
    }
    return [expr {[centre_x $column] + $::side / 2 + $offset}]
}

# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------
# The plan file gives one active unit a line (row, column, net) in the
# 16 x 32 array. Sites are counted with the dummy ring, so they are one
# more.

set handle [open $plan_file]
set plan_lines [split [string trim [read $handle]] \n]
close $handle

lassign [lindex $plan_lines 0] keyword active_rows active_columns
if {$keyword ne "size"} { error "$plan_file: no size line" }
lassign [lindex $plan_lines 1] keyword side
if {$keyword ne "side"} { error "$plan_file: no side line" }
set site_rows    [expr {$active_rows + 2}]
set site_columns [expr {$active_columns + 2}]

array set net {}
foreach line [lrange $plan_lines 2 end] {
    lassign $line row column name
    if {$name eq "DUMMY"} { set name VSS }
    set net([expr {$row + 1}],[expr {$column + 1}]) $name
}
if {[array size net] != $active_rows * $active_columns} {
    error "$plan_file: [array size net] units for a $active_rows x $active_columns array"
}

set last_column [expr {$site_columns - 1}]
set last_row    [expr {$site_rows - 1}]
set left_edge   [expr {[centre_x 0] - 2.45}]
set right_edge  [expr {[centre_x $last_column] + 2.45}]
set port_y      [expr {[centre_y 0] - 4.0}]

# ----------------------------------------------------------------------
# Unit cell from the kit's generator
# ----------------------------------------------------------------------
# The generator's 2 um floor is its own default; the capacitor rule
# (capm.1) allows 1 um. The generator's top-plate metal4 covers the
# capacitor less 0.195 um a side, and its bottom-plate metal4 ends
# 1.64 um right of the capacitor.

load brasa_cdac_array -silent
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_draft \
    w $side l $side wmin $side lmin $side
set generated [instance list celldef unit_draft]
select cell unit_draft
delete
cellname rename $generated brasa_cdac_unit
load brasa_cdac_array

set pad         [expr {$side / 2 - 0.195}]
set plate_end   [expr {$side / 2 + 1.64}]
set cell_half   [expr {$side / 2 + 0.2 + 0.73}]

# ----------------------------------------------------------------------
# Units, dummy ring included
# ----------------------------------------------------------------------

for {set row 0} {$row < $site_rows} {incr row} {
    for {set column 0} {$column < $site_columns} {incr column} {
        set y [expr {[centre_y $row] - $side / 2 - 0.2}]
        if {[mirrored $column]} {
            set x [expr {[centre_x $column] + $side / 2 + 0.2 - 2 * $cell_half}]
            box position [um $x] [um $y]
            getcell brasa_cdac_unit
            sideways
        } else {
            set x [expr {[centre_x $column] - $side / 2 - 0.2}]
            box position [um $x] [um $y]
            getcell brasa_cdac_unit
        }
        identify c_${row}_${column}
    }
}

# ----------------------------------------------------------------------
# Dummy ring on VSS
# ----------------------------------------------------------------------
# Each ring unit's top-plate metal4 is joined to its bottom-plate
# contact, and the ring's metal4 runs all the way round.

set ring_left   [expr {[centre_x 0] - $pad}]
set ring_right  [expr {[centre_x $last_column] + $pad}]
foreach row [list 0 $last_row] {
    set y [centre_y $row]
    rect metal4 $ring_left [expr {$y - 0.5}] $ring_right [expr {$y + 0.5}]
}
foreach column [list 0 $last_column] {
    set x [centre_x $column]
    rect metal4 [expr {$x - $pad}] [centre_y 0] [expr {$x + $pad}] [centre_y $last_row]
    for {set row 1} {$row < $last_row} {incr row} {
        set y [centre_y $row]
        if {[mirrored $column]} {
            rect metal4 [expr {$x - $plate_end}] [expr {$y - 0.5}] [expr {$x + $pad}] [expr {$y + 0.5}]
        } else {
            rect metal4 [expr {$x - $pad}] [expr {$y - 0.5}] [expr {$x + $plate_end}] [expr {$y + 0.5}]
        }
    }
}

# ----------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------
# A metal4 strap a column joins the top plates. It is as wide as the
# via4 landing all along, so that every gap between rows holds the same
# top-plate metal. Magic refuses via4 on a capacitor contact, so each
# strap reaches metal5 in the gap beyond the last active row, and metal5
# crosses the ring to the bar. The strap runs as far past the first row,
# so that both end rows see the same metal4.

set via4_y      [expr {([centre_y [expr {$last_row - 1}]] + [centre_y $last_row]) / 2}]
set strap_end   [expr {([centre_y 0] + [centre_y 1]) / 2 - 0.59}]
set bar_bottom  [expr {[centre_y $last_row] + $side / 2 + 0.7}]
set bar_top     [expr {$bar_bottom + $strap_width}]
for {set column 1} {$column < $last_column} {incr column} {
    set x [centre_x $column]
    rect metal4 [expr {$x - $strap4_width / 2}] $strap_end [expr {$x + $strap4_width / 2}] [expr {$via4_y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$via4_y - 0.59}] [expr {$x + 0.59}] [expr {$via4_y + 0.59}]
    rect metal5 [expr {$x - $strap_width / 2}] [expr {$via4_y - 0.71}] [expr {$x + $strap_width / 2}] $bar_top
}
set bar_left  [expr {[centre_x 1] - $strap_width / 2}]
set bar_right [expr {[centre_x [expr {$last_column - 1}]] + $strap_width / 2}]
rect metal5 $bar_left $bar_bottom $bar_right $bar_top

# ----------------------------------------------------------------------
# Bottom plates
# ----------------------------------------------------------------------
# Each unit drops through via2 to a metal2 stub, which lands on its net's
# metal1 track under the row. Even and odd rows take their stubs at
# different places, so that stubs of neighbouring rows never meet. The
# smallest capacitors take the middle tracks, which lie under the row's
# plates and so are screened from the top-plate straps.

array set track_y {}
array set track_far {}
for {set row 1} {$row < $last_row} {incr row} {
    set names {}
    for {set column 1} {$column < $last_column} {incr column} {
        lappend names $net($row,$column)
    }
    set weighted {}
    foreach name [lsort -unique $names] {
        lappend weighted [list [llength [lsearch -all $names $name]] $name]
    }
    set weighted [lsort -integer -index 0 [lsort -index 1 $weighted]]
    if {[llength $weighted] > $tracks} { error "row $row needs [llength $weighted] tracks" }
    set first [expr {[centre_y $row] - ($tracks - 1) / 2.0 * $track_pitch}]
    foreach entry $weighted slot $slot_order {
        if {$entry eq ""} break
        set track_y($row,[lindex $entry 1]) [expr {$first + $slot * $track_pitch}]
    }

    for {set column 1} {$column < $last_column} {incr column} {
        set name $net($row,$column)
        set x [tap_x $row $column]
        set y [centre_y $row]
        set track $track_y($row,$name)

        # via2 and stub
        rect via2 $x [expr {$y - 0.14}] [expr {$x + 0.28}] [expr {$y + 0.14}]
        set low  [expr {min($y - 0.185, $track - 0.16)}]
        set high [expr {max($y + 0.185, $track + 0.16)}]
        rect metal2 $x $low [expr {$x + 0.28}] $high

        # via1 onto the track
        rect metal1 [expr {$x - 0.02}] [expr {$track - 0.13}] [expr {$x + 0.30}] [expr {$track + 0.13}]
        rect via1 [expr {$x + 0.01}] [expr {$track - 0.13}] [expr {$x + 0.27}] [expr {$track + 0.13}]

        # farthest via from the trunk
        set key $row,$name
        if {![info exists track_far($key)]} {
            set track_far($key) $x
        } elseif {[on_left $name]} {
            set track_far($key) [expr {max($track_far($key), $x)}]
        } else {
            set track_far($key) [expr {min($track_far($key), $x)}]
        }
    }
}

# tracks
array set trunk_top {}
foreach key [array names track_y] {
    lassign [split $key ,] row name
    set y $track_y($key)
    set trunk [trunk_x $name]
    if {[on_left $name]} {
        set x1 [expr {$trunk - 0.16}]
        set x2 [expr {$track_far($key) + 0.30}]
    } else {
        set x1 [expr {$track_far($key) - 0.02}]
        set x2 [expr {$trunk + 0.16}]
    }
    rect metal1 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
    rect metal1 [expr {$trunk - 0.16}] [expr {$y - 0.13}] [expr {$trunk + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$trunk - 0.13}] [expr {$y - 0.13}] [expr {$trunk + 0.13}] [expr {$y + 0.13}]
    if {![info exists trunk_top($name)] || $y > $trunk_top($name)} {
        set trunk_top($name) $y
    }
}

# trunks
foreach name [concat $left_nets $right_nets] {
    if {![info exists trunk_top($name)]} { error "$name reaches no unit" }
    set x [trunk_x $name]
    rect metal2 [expr {$x - $trunk_width / 2}] $port_y [expr {$x + $trunk_width / 2}] [expr {$trunk_top($name) + 0.2}]
}

# ----------------------------------------------------------------------
# Shields on VSS
# ----------------------------------------------------------------------
# Every bottom plate should see the same top-plate metal, so the wiring
# that differs from net to net is screened from TOP (design note 3.6):
# - a metal2 strip under the two straps of each pair of plain sides
#   covers the tracks where they pass beneath the straps, and a metal2
#   bar below the array joins the strips to the VSS trunk;
# - a metal4 line runs between the two bottom-plate strips of each pair;
# - metal4 plates fill each gap between rows on the bottom-plate sides,
#   beside the straps, over the tracks and stubs, and meet that line.

set shield_bottom [expr {[centre_y 0] - 2.2}]
set shield_top    [expr {[centre_y $last_row] + 1.2}]
# 0.28 um from the stubs and their via1 landings (met2.3b, over 3 um wide)
for {set column 1} {$column < $last_column} {incr column 2} {
    rect metal2 [expr {[centre_x $column] - 1.1}] $shield_bottom \
        [expr {[centre_x [expr {$column + 1}]] + 1.1}] $shield_top
}
rect metal2 [expr {[centre_x 1] - 1.1}] [expr {$shield_bottom - 0.4}] \
    [expr {[trunk_x VSS] + $trunk_width / 2}] $shield_bottom

for {set column 0} {$column < $last_column} {incr column 2} {
    set x [expr {[centre_x $column] + $pair_inner / 2}]
    rect metal4 [expr {$x - 0.15}] [centre_y 0] [expr {$x + 0.15}] [centre_y $last_row]
}

for {set row 0} {$row < $last_row} {incr row} {
    set y1 [expr {[centre_y $row] + 1.315}]
    set y2 [expr {[centre_y [expr {$row + 1}]] - 1.315}]
    # under 3 um tall in the end gaps (met4.5b), beside the active row
    if {$row == 0} { set y1 [expr {max($y1, $y2 - 2.8)}] }
    if {$row == $last_row - 1} { set y2 [expr {min($y2, $y1 + 2.8)}] }
    for {set column 0} {$column < $last_column} {incr column 2} {
        set x1 [expr {[centre_x $column] + $strap4_width / 2 + 0.4}]
        set x2 [expr {[centre_x [expr {$column + 1}]] - $strap4_width / 2 - 0.4}]
        if {$column == 0} { set x1 [expr {[centre_x 0] + $pad + 0.4}] }
        if {$column + 1 == $last_column} { set x2 [expr {[centre_x $last_column] - $pad - 0.4}] }
        rect metal4 $x1 $y1 $x2 $y2
    }
}

# ----------------------------------------------------------------------
# VSS: ring and substrate
# ----------------------------------------------------------------------
# The lower right ring unit joins the ring to the VSS trunk, and one
# substrate tap below the trunk ties the substrate to VSS.

set vss_x [trunk_x VSS]
set x [tap_x 0 $last_column]
set y [centre_y 0]
rect via2 $x [expr {$y - 0.14}] [expr {$x + 0.28}] [expr {$y + 0.14}]
rect metal2 [expr {$x - 0.045}] [expr {$y - 0.14}] [expr {$vss_x + $trunk_width / 2}] [expr {$y + 0.14}]

set tap_y [expr {$port_y - 1.2}]
rect metal2 [expr {$vss_x - $trunk_width / 2}] [expr {$tap_y + 0.2}] [expr {$vss_x + $trunk_width / 2}] $port_y
rect psubdiff [expr {$vss_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$tap_y + 0.3}]
rect locali [expr {$vss_x - 0.205}] [expr {$tap_y - 0.205}] [expr {$vss_x + 0.205}] [expr {$tap_y + 0.205}]
rect psubdiffcont [expr {$vss_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$vss_x + 0.085}] [expr {$tap_y + 0.085}]
rect metal1 [expr {$vss_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$tap_y + 0.6}]
rect viali [expr {$vss_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$vss_x + 0.085}] [expr {$tap_y + 0.085}]
rect via1 [expr {$vss_x - 0.13}] [expr {$tap_y + 0.27}] [expr {$vss_x + 0.13}] [expr {$tap_y + 0.53}]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set ports {TOP B8A B8B B7A B7B B6A B6B B5A B5B B4A B4B B3A B3B B2A B2B B1A B1B B0 VSS}
set index 1
foreach name $ports {
    if {$name eq "TOP"} {
        set x [expr {($bar_left + $bar_right) / 2}]
        port_label TOP $index metal5 [expr {$x - 0.5}] $bar_bottom [expr {$x + 0.5}] $bar_top
    } else {
        set x [trunk_x $name]
        port_label $name $index metal2 [expr {$x - $trunk_width / 2}] $port_y \
            [expr {$x + $trunk_width / 2}] [expr {$port_y + 0.3}]
    }
    incr index
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

gds write $gds_file
