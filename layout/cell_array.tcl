# Drawn from the project's root by layout/draw.sh, which writes build/layout/cell_array.mag and .gds.
#
# The core holds columns x rows cells, split by a narrow centre column that holds the reference
# diode's two halves. In the left half, the cell in column u and row v belongs to sub-DAC
# (u + v) mod 4; the right half is the left half turned through 180 degrees, so every sub-DAC's
# centroid is the array's centre and each row and column holds every sub-DAC equally often. Cells
# 2m and 2m + 1 of a sub-DAC are such a pair. Each switch gate reaches the top edge on its own
# Metal2 track, which runs from the lowest row to the top whatever its cell's row, through a Metal3
# stub that crosses the whole half channel, so all gate routes have the same length. Vss shields
# close each half channel, so every track has two like neighbours.

set cells_per_subdac 16
set subdacs 4

# w is per finger in the generator
set source {w 6 l 0.72 nf 5}
set switch {w 4 l 0.13 nf 2}
set reference_half {w 6 l 0.72 nf 1}

set cells [expr {$subdacs * $cells_per_subdac}]
set columns [expr {8 * max(1, round(sqrt($cells) / 8.0))}]
set rows [expr {$cells / $columns}]
if {$cells % $columns || $rows % 2} {
    error "$cells cells do not fill an even number of rows of $columns"
}

# generator geometry, from the lower-left corner of a device drawn with botc 0
proc device_width {device} {
    expr {[dict get $device nf] * ([dict get $device l] + 0.38) + 0.3}
}
proc strip_x {device index} {
    expr {0.15 + $index * ([dict get $device l] + 0.38)}
}

set w_source [dict get $source w]
set w_switch [dict get $switch w]
set source_width [device_width $source]
set switch_width [device_width $switch]
set reference_width [device_width $reference_half]

# heights within a row, from its bottom
set row_pitch 13.0
set source_bottom 0.95
set bias_bottom [expr {$source_bottom + $w_source + 0.32}]
set bias_top [expr {$source_bottom + $w_source + 0.6}]
set common_bottom [expr {$source_bottom + $w_source + 0.78}]
set switch_bottom [expr {$source_bottom + $w_source + 1.08}]
set jog_bottom [expr {$switch_bottom + 1.0}]
set jog_top [expr {$switch_bottom + 3.0}]
set stub_bottom [expr {$switch_bottom + $w_switch + 0.25}]

# distances from a column's axis
set switch_centre [expr {($source_width - $switch_width) / 2}]
set bus_inner 3.4
set bus_width 1.0
set track_pitch 0.64
set track_inner 5.0
set channel_edge [expr {$track_inner + 0.2 + $track_pitch * ($rows - 1)}]
set column_pitch [expr {2 * ($track_inner + 0.1 + $track_pitch * $rows)}]
set centre_gap 4.0

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}
proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}
proc place {name device x y args} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$device guard 0 botc 0 {*}$args
}
proc pin {name layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name center $layer
    port make
}

proc column_axis {u} {
    global columns column_pitch centre_gap
    expr {$u * $column_pitch + ($u >= $columns / 2 ? $centre_gap : 0)}
}
proc subdac_at {u v} {
    global columns rows
    if {$u >= $columns / 2} {
        return [subdac_at [expr {$columns - 1 - $u}] [expr {$rows - 1 - $v}]]
    }
    expr {($u + $v) % 4}
}

# cell index at each position
set taken [dict create]
for {set v 0} {$v < $rows} {incr v} {
    for {set u 0} {$u < $columns / 2} {incr u} {
        set group [subdac_at $u $v]
        set m [expr {[dict exists $taken $group] ? [dict get $taken $group] : 0}]
        dict set taken $group [expr {$m + 1}]
        set index [expr {$group * $cells_per_subdac + 2 * $m}]
        set position($u,$v) $index
        set position([expr {$columns - 1 - $u}],[expr {$rows - 1 - $v}]) [expr {$index + 1}]
    }
}
dict for {group count} $taken {
    if {2 * $count != $cells_per_subdac} {
        error "sub-DAC $group holds [expr {2 * $count}] cells"
    }
}

set centre_axis [expr {([column_axis [expr {$columns / 2 - 1}]] + [column_axis [expr {$columns / 2}]]) / 2}]
set left_ring [expr {-$column_pitch}]
set right_ring [expr {[column_axis [expr {$columns - 1}]] + $column_pitch}]
set left_edge [expr {$left_ring - $source_width / 2 - 1.5}]
set right_edge [expr {$right_ring + $source_width / 2 + 1.5}]
set core_left [expr {-$channel_edge}]
set core_right [expr {[column_axis [expr {$columns - 1}]] + $channel_edge}]
set array_top [expr {$rows * $row_pitch + $source_bottom + $w_source + 1.2}]
set track_bottom $stub_bottom
set collector_p {-2.5 -0.5}
set collector_n {-5.0 -3.0}

drc off
crashbackups stop
load cell_array -silent
units microns

# substrate rail with taps, one per row
proc rail {y} {
    global left_edge right_edge
    rect metal1 $left_edge $y $right_edge [expr {$y + 0.6}]
    rect psd [expr {$left_edge + 0.1}] [expr {$y + 0.1}] [expr {$right_edge - 0.1}] [expr {$y + 0.5}]
    rect psc [expr {$left_edge + 0.17}] [expr {$y + 0.17}] [expr {$right_edge - 0.17}] [expr {$y + 0.43}]
}

# source-sized dummy, every terminal on vss
proc dummy {name x y} {
    global source source_width source_bottom w_source
    set left [expr {$x - $source_width / 2}]
    set bottom [expr {$y + $source_bottom}]
    place $name $source $left $bottom viasrc 0 viadrn 0 viagate 0
    for {set i 0} {$i <= [dict get $source nf]} {incr i} {
        set strip [expr {$left + [strip_x $source $i]}]
        rect metal1 [expr {$strip - 0.13}] [expr {$y + 0.3}] [expr {$strip + 0.13}] [expr {$bottom + $w_source + 0.33}]
    }
    rect metal1 $left [expr {$bottom + $w_source + 0.32}] [expr {$left + $source_width}] [expr {$bottom + $w_source + 0.6}]
}

proc current_cell {index x y} {
    global source switch source_width switch_width source_bottom w_source w_switch
    global common_bottom switch_bottom switch_centre
    set left [expr {$x - $source_width / 2}]
    set bottom [expr {$y + $source_bottom}]
    place source_$index $source $left $bottom viasrc 0 viadrn 100 viagate 0
    set common_low [expr {$y + $common_bottom}]
    set common_high [expr {$y + $switch_bottom}]
    # sources down to the rail, drains up to the common bar
    for {set i 0} {$i <= [dict get $source nf]} {incr i} {
        set strip [expr {$left + [strip_x $source $i]}]
        if {$i % 2} {
            rect metal1 [expr {$strip - 0.13}] [expr {$y + 0.3}] [expr {$strip + 0.13}] [expr {$bottom + 0.26}]
        } else {
            rect metal2 [expr {$strip - 0.1}] [expr {$bottom + $w_source}] [expr {$strip + 0.1}] $common_high
            rect via1 [expr {$strip - 0.1}] [expr {$common_low + 0.05}] [expr {$strip + 0.1}] [expr {$common_high - 0.05}]
        }
    }
    rect metal1 $left $common_low [expr {$left + $source_width}] $common_high

    foreach side {-1 1} name {plus minus} {
        set centre [expr {$x + $side * $switch_centre}]
        set switch_left [expr {$centre - $switch_width / 2}]
        set top [expr {$common_high + $w_switch}]
        place ${name}_$index $switch $switch_left $common_high viasrc 100 viadrn 0 viagate 100
        # outer strips join the common bar; the middle one is the output
        foreach i {0 2} {
            set strip [expr {$switch_left + [strip_x $switch $i]}]
            rect metal1 [expr {$strip - 0.13}] $common_high [expr {$strip + 0.13}] [expr {$common_high + 0.3}]
        }
        # both gate contacts to one via stack
        rect metal1 [expr {$centre - 0.47}] [expr {$top + 0.295}] [expr {$centre + 0.47}] [expr {$top + 0.505}]
        rect metal2 [expr {$centre - 0.355}] [expr {$top + 0.255}] [expr {$centre + 0.355}] [expr {$top + 0.545}]
        rect via2 [expr {$centre - 0.1}] [expr {$top + 0.3}] [expr {$centre + 0.1}] [expr {$top + 0.5}]
        rect via2 [expr {$centre - 0.1}] [expr {$common_high + 1.0}] [expr {$centre + 0.1}] [expr {$common_high + 3.0}]
    }
}

# switch gate stub across the whole half channel, with its via on one track
proc stub {x y side track} {
    global switch_centre channel_edge track_inner track_pitch stub_bottom
    set low [expr {$y + $stub_bottom}]
    set high [expr {$low + 0.3}]
    set near [expr {$x + $side * ($switch_centre - 0.1)}]
    set far [expr {$x + $side * $channel_edge}]
    rect metal3 [expr {min($near, $far)}] $low [expr {max($near, $far)}] $high
    set inner [expr {$x + $side * ($track_inner + $track_pitch * $track)}]
    set outer [expr {$inner + $side * 0.2}]
    rect via2 [expr {min($inner, $outer)}] [expr {$low + 0.05}] [expr {max($inner, $outer)}] [expr {$high - 0.05}]
}

# output jog from the switch's middle strip to its column bus
proc jog {x y side} {
    global switch_centre bus_inner bus_width jog_bottom jog_top
    set near [expr {$x + $side * ($switch_centre - 0.1)}]
    set far [expr {$x + $side * ($bus_inner + $bus_width)}]
    rect metal3 [expr {min($near, $far)}] [expr {$y + $jog_bottom}] [expr {max($near, $far)}] [expr {$y + $jog_top}]
    set inner [expr {$x + $side * $bus_inner}]
    rect via3 [expr {min($inner, $far)}] [expr {$y + $jog_bottom}] [expr {max($inner, $far)}] [expr {$y + $jog_top}]
}

for {set v -1} {$v <= $rows} {incr v} {
    rail [expr {$v * $row_pitch}]
}

# dummy ring
set ring 0
for {set v -1} {$v <= $rows} {incr v} {
    set y [expr {$v * $row_pitch}]
    if {$v < 0 || $v == $rows} {
        for {set u 0} {$u < $columns} {incr u} {
            dummy dummy_[incr ring] [column_axis $u] $y
        }
    }
    dummy dummy_[incr ring] $left_ring $y
    dummy dummy_[incr ring] $right_ring $y
}

# cells, bias line and reference halves
for {set v 0} {$v < $rows} {incr v} {
    set y [expr {$v * $row_pitch}]
    for {set u 0} {$u < $columns} {incr u} {
        set x [column_axis $u]
        set index $position($u,$v)
        current_cell $index $x $y
        stub $x $y -1 $v
        stub $x $y 1 $v
        jog $x $y -1
        jog $x $y 1
    }
    rect metal1 $core_left [expr {$y + $bias_bottom}] $core_right [expr {$y + $bias_top}]
    rect via1 [expr {$centre_axis - 0.1}] [expr {$y + $bias_bottom + 0.04}] [expr {$centre_axis + 0.1}] [expr {$y + $bias_top - 0.04}]
    if {$v == $rows / 2 - 1 || $v == $rows / 2} {
        set left [expr {$centre_axis - $reference_width / 2}]
        set bottom [expr {$y + $source_bottom}]
        place reference_$v $reference_half $left $bottom viasrc 0 viadrn 0 viagate 0
        set drain [expr {$left + [strip_x $reference_half 0]}]
        set source_strip [expr {$left + [strip_x $reference_half 1]}]
        rect metal1 [expr {$drain - 0.13}] [expr {$bottom + $w_source}] [expr {$drain + 0.13}] [expr {$y + $bias_bottom + 0.01}]
        rect metal1 [expr {$source_strip - 0.13}] [expr {$y + 0.3}] [expr {$source_strip + 0.13}] [expr {$bottom + 0.26}]
    }
}

# gate tracks, ports at the top
for {set u 0} {$u < $columns} {incr u} {
    set x [column_axis $u]
    for {set v 0} {$v < $rows} {incr v} {
        set index $position($u,$v)
        foreach side {-1 1} net {gp gn} {
            set inner [expr {$x + $side * ($track_inner + $track_pitch * $v)}]
            set outer [expr {$inner + $side * 0.2}]
            set x0 [expr {min($inner, $outer)}]
            set x1 [expr {max($inner, $outer)}]
            rect metal2 $x0 $track_bottom $x1 $array_top
            pin "$net\[$index\]" metal2 $x0 [expr {$array_top - 0.5}] $x1 $array_top
        }
    }
    # vss shields at both ends of each half channel
    foreach side {-1 1} {
        foreach k [list -1 $rows] {
            set centre [expr {$x + $side * ($track_inner + 0.1 + $track_pitch * $k)}]
            rect metal2 [expr {$centre - 0.1}] -$row_pitch [expr {$centre + 0.1}] $array_top
            for {set v -1} {$v <= $rows} {incr v} {
                set y [expr {$v * $row_pitch}]
                rect via1 [expr {$centre - 0.1}] [expr {$y + 0.2}] [expr {$centre + 0.1}] [expr {$y + 0.4}]
            }
        }
    }
}

# output buses, one pair a column, and their collectors below the ring
set bus_top [expr {($rows - 1) * $row_pitch + $jog_top}]
set bus_bottom [expr {-$row_pitch + [lindex $collector_n 0]}]
for {set u 0} {$u < $columns} {incr u} {
    set x [column_axis $u]
    foreach side {-1 1} collector [list $collector_p $collector_n] {
        set inner [expr {$x + $side * $bus_inner}]
        set outer [expr {$inner + $side * $bus_width}]
        rect metal4 [expr {min($inner, $outer)}] $bus_bottom [expr {max($inner, $outer)}] $bus_top
        rect via4 [expr {min($inner, $outer)}] [expr {-$row_pitch + [lindex $collector 0]}] \
            [expr {max($inner, $outer)}] [expr {-$row_pitch + [lindex $collector 1]}]
    }
}
set collector_left [expr {-$bus_inner - $bus_width}]
set collector_right [expr {[column_axis [expr {$columns - 1}]] + $bus_inner + $bus_width}]
foreach net {outp outn} collector [list $collector_p $collector_n] {
    set low [expr {-$row_pitch + [lindex $collector 0]}]
    set high [expr {-$row_pitch + [lindex $collector 1]}]
    rect metal5 $collector_left $low $collector_right $high
    pin $net metal5 [expr {$centre_axis - 1}] $low [expr {$centre_axis + 1}] $high
}

# bias spine in the centre column
rect metal2 [expr {$centre_axis - 0.25}] $bias_bottom [expr {$centre_axis + 0.25}] $array_top
pin vbias metal2 [expr {$centre_axis - 0.25}] [expr {$array_top - 0.5}] [expr {$centre_axis + 0.25}] $array_top

# vss straps at both ends of the rails
set rail_low -$row_pitch
set rail_high [expr {$rows * $row_pitch + 0.6}]
foreach x [list $left_edge [expr {$right_edge - 1.0}]] {
    rect metal1 $x $rail_low [expr {$x + 1.0}] $rail_high
    rect metal2 $x $rail_low [expr {$x + 1.0}] $rail_high
    for {set v -1} {$v <= $rows} {incr v} {
        set y [expr {$v * $row_pitch}]
        rect via1 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.9}] [expr {$y + 0.5}]
    }
}

# The cells' 2 mA a rail would drop tens of millivolts along Metal1. A via stack between the buses of
# each column lifts every cell rail to a TopMetal1 strap down that column, TopMetal2 straps over the
# cell rails carry the current to both edges, and TopMetal2 edge straps carry the pins.
# The Metal1 and Metal2 pads stop short of the switch gate plates below and the source drains above.
# Metal3 and up keep 1.2 um from the buses: at 0.3 um the pads added 150 fF to vss on each output.
set pad_half [expr {$bus_inner - 0.3}]
set upper_half [expr {$bus_inner - 1.2}]
set upper_high 2.0
set stack_low -0.2
# TopMetal2 lines wider than 5 um that run side by side for over 50 um keep 5 um apart
set strap_high [expr {$row_pitch + $stack_low - 5.0}]
set edge_strap 4.0
proc stack {x y} {
    global pad_half upper_half upper_high stack_low
    set x0 [expr {$x - $pad_half}]
    set x1 [expr {$x + $pad_half}]
    rect metal1 $x0 [expr {$y - 0.28}] $x1 [expr {$y + 1.0}]
    rect metal2 $x0 [expr {$y - 0.21}] $x1 [expr {$y + 0.945}]
    rect via1 $x0 [expr {$y - 0.21}] $x1 [expr {$y + 0.945}]
    set x0 [expr {$x - $upper_half}]
    set x1 [expr {$x + $upper_half}]
    rect via2 $x0 [expr {$y + $stack_low}] $x1 [expr {$y + 0.945}]
    foreach layer {metal3 metal4 metal5 via3 via4 via5} {
        rect $layer $x0 [expr {$y + $stack_low}] $x1 [expr {$y + $upper_high}]
    }
}
set network_low $stack_low
set network_high [expr {($rows - 1) * $row_pitch + $strap_high}]
# TopMetal1 encloses TopVia1 by 0.42 um
for {set u 0} {$u < $columns} {incr u} {
    set x [column_axis $u]
    rect metal6 [expr {$x - $upper_half - 0.42}] [expr {$network_low - 0.42}] \
        [expr {$x + $upper_half + 0.42}] $network_high
}
for {set v 0} {$v < $rows} {incr v} {
    set y [expr {$v * $row_pitch}]
    rect metal7 $left_edge [expr {$y + $stack_low}] $right_edge [expr {$y + $strap_high}]
    for {set u 0} {$u < $columns} {incr u} {
        set x [column_axis $u]
        stack $x $y
        rect via6 [expr {$x - $upper_half}] [expr {$y + $stack_low}] [expr {$x + $upper_half}] [expr {$y + $strap_high}]
    }
}
foreach x [list $left_edge [expr {$right_edge - $edge_strap}]] {
    rect metal7 $x $network_low [expr {$x + $edge_strap}] $network_high
    pin vss metal7 $x $network_low [expr {$x + $edge_strap}] $network_high
}

select top cell
puts "cell_array: $columns x $rows cells, $ring dummies, [box width] x [box height] um"
file mkdir build/layout
cd build/layout
writeall force
gds write cell_array.gds
cd ../..
quit -noprompt
