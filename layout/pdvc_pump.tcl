drc off
units internal
snap internal
tech unlock *

# CELL AND OUTPUT FOLDER
set top_cell pdvc_pump_trial
if {[info exists env(LAYOUT_CELL)]} {set top_cell $env(LAYOUT_CELL)}
set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
set out_dir [file normalize $out_dir]
set cell_dir [file join $out_dir $top_cell]
file mkdir $cell_dir
file delete [file join $out_dir $top_cell.gds]

# Magic writes every new cell into the working folder, and load would read back a cell
# left there by an earlier run, so each cell gets its own folder, emptied first.
cd $cell_dir
foreach stale [glob -nocomplain *.mag] {file delete $stale}

# UNITS
# Magic's internal grid is 5 nm under magscale 1 2.
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc paint_centered {layer x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    paint_box $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# VIA STACKS
# Each metal gets a 0.6 um pad, so that a stack lands on a minimum-width wire.
set via_layers {1 via1 2 via2 3 via3}

proc via_stack {x y from to} {
    global via_layers
    set pad [um 0.6]
    set cut [um 0.4]
    for {set level $from} {$level <= $to} {incr level} {
        paint_centered metal$level $x $y $pad $pad
    }
    for {set level $from} {$level < $to} {incr level} {
        paint_centered [dict get $via_layers $level] $x $y $cut $cut
    }
}

# LABELS
proc port_label {name layer x1 y1 x2 y2 index} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# GEOMETRY OF A GENERATED CELL
proc mag_rects {path layers} {
    set rects {}
    set current ""
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} {continue}
        if {[lsearch -exact $layers $current] < 0} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

proc touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Magic stores a wire as several tiles, so touching tiles are joined into one shape.
proc merge_rects {rects} {
    set shapes {}
    foreach rect $rects {
        set joined $rect
        set rest {}
        foreach shape $shapes {
            if {[touching $shape $joined]} {
                lassign $shape sx1 sy1 sx2 sy2
                lassign $joined jx1 jy1 jx2 jy2
                set joined [list [expr {min($sx1, $jx1)}] [expr {min($sy1, $jy1)}] \
                    [expr {max($sx2, $jx2)}] [expr {max($sy2, $jy2)}]]
            } else {
                lappend rest $shape
            }
        }
        set shapes [concat $rest [list $joined]]
    }
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        set x1 [expr {min($x1, $rx1)}]; set y1 [expr {min($y1, $ry1)}]
        set x2 [expr {max($x2, $rx2)}]; set y2 [expr {max($y2, $ry2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# UNIT CELLS
# Each device is generated once in a scratch cell and placed by its origin, so every unit
# of a mirror is the same cell. Its first-metal shapes are read back from the saved cell.
proc make_unit {generator params} {
    load generator_scratch -silent
    set instance unit[incr ::unit_count]
    box values 0 0 0 0
    magic::gencell sky130::$generator $instance {*}$params
    set cell [instance list celldef $instance]
    writeall force $cell
    set path $cell.mag
    set geometry [dict create cell $cell]
    dict set geometry bbox [bounds [mag_rects $path {nmos pmos ndiff pdiff poly locali metal1 metal2 metal3 metal4 mimcap}]]
    if {[string match *cap_mim* $generator]} {
        dict set geometry bottom [bounds [mag_rects $path {metal3}]]
        dict set geometry top [bounds [mag_rects $path {metal4}]]
        return $geometry
    }
    set columns {}
    set pads {}
    foreach shape [merge_rects [mag_rects $path {metal1}]] {
        lassign $shape x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {lappend columns $shape} else {lappend pads $shape}
    }
    dict set geometry columns [lsort -integer -index 0 $columns]
    dict set geometry pads [lsort -integer -index 0 $pads]
    return $geometry
}

proc place_unit {unit name x y} {
    box values $x $y $x $y
    getcell [dict get $unit cell] child 0 0 parent $x $y
    identify $name
    set placed [dict create]
    dict set placed bbox [shift [dict get $unit bbox] $x $y]
    foreach key {columns pads} {
        if {![dict exists $unit $key]} {continue}
        set shapes {}
        foreach shape [dict get $unit $key] {lappend shapes [shift $shape $x $y]}
        dict set placed $key $shapes
    }
    foreach key {top bottom} {
        if {[dict exists $unit $key]} {dict set placed $key [shift [dict get $unit $key] $x $y]}
    }
    return $placed
}

# WIRING HELPERS
# A column carries via1 over its whole length, widened to the 0.26 um that Magic's via1 needs.
proc column_via {column} {
    lassign $column x1 y1 x2 y2
    set center [expr {($x1 + $x2) / 2}]
    paint_box via1 [expr {$center - [um 0.13]}] $y1 [expr {$center + [um 0.13]}] $y2
}

proc column_strap {column y_from y_to} {
    lassign $column x1 y1 x2 y2
    set center [expr {($x1 + $x2) / 2}]
    column_via $column
    paint_box metal2 [expr {$center - [um 0.13]}] [expr {min($y_from, $y1)}] \
        [expr {$center + [um 0.13]}] [expr {max($y_to, $y2)}]
}

proc center_x {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2}]
}

# Shorts every terminal of a dummy at its gate contacts.
proc tie_dummy {device} {
    set columns [dict get $device columns]
    set pads [dict get $device pads]
    lassign [lindex $columns 0] x1 column_bottom
    lassign [lindex $columns end] - - x2
    lassign [bounds $pads] - pad_bottom
    paint_box metal1 $x1 $pad_bottom $x2 [expr {$column_bottom + [um 0.2]}]
}

# The kit's mcon rows meet at the corners closer than mcon.2 allows, so each row stops
# 1 um short of a corner and a continuous first-metal ring is painted over them.
proc guard_ring {x1 y1 x2 y2} {
    box values [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] \
        [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    set across [expr {100.0 * ($width - 2.17) / ($width - 0.17)}]
    set along [expr {100.0 * ($height - 2.17) / ($height - 0.17)}]
    set params [dict merge $sky130::ruleset [dict create \
        plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1 \
        viagb $across viagt $across viagl $along viagr $along]]
    sky130::guard_ring $width $height $params

    set half [um 0.15]
    paint_box metal1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    paint_box metal1 [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    paint_box metal1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    paint_box metal1 [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

# CASCODED MIRROR WITH ITS FILTER CAPACITOR
# The reference sits in the middle of its outputs with one dummy at each end. The mirror
# devices carry a gate contact below them and the cascodes one below theirs, so every
# gate strip runs in first metal under its row.
proc draw_cascoded_mirror {name ratio mirror_params cascode_params cap_params} {
    set mirror [make_unit sky130_fd_pr__nfet_01v8 $mirror_params]
    set cascode [make_unit sky130_fd_pr__nfet_01v8 $cascode_params]
    set capacitor [make_unit sky130_fd_pr__cap_mim_m3_1 $cap_params]

    load $name -silent
    box values 0 0 0 0

    # PLACEMENT
    set half [expr {$ratio / 2}]
    set kinds [concat dummy [lrepeat $half out] ref [lrepeat [expr {$ratio - $half}] out] dummy]
    lassign [dict get $mirror bbox] mx1 my1 mx2 my2
    lassign [dict get $cascode bbox] cx1 cy1 cx2 cy2
    set pitch [expr {$mx2 - $mx1 + [um 1.4]}]
    set cascode_y [expr {$my2 - $cy1 + [um 3.0]}]

    set mirrors {}
    set cascodes {}
    set index 0
    foreach kind $kinds {
        set x [expr {$index * $pitch}]
        lappend mirrors [place_unit $mirror m_${kind}_$index $x 0]
        lappend cascodes [place_unit $cascode c_${kind}_$index $x $cascode_y]
        incr index
    }

    set first_active [lindex $mirrors 1]
    set last_active [lindex $mirrors end-1]
    lassign [bounds [dict get $first_active pads]] gate_x1 gate_y1
    lassign [bounds [dict get $last_active pads]] - - gate_x2 gate_y2
    lassign [dict get [lindex $mirrors 0] bbox] array_x1 array_y1
    lassign [dict get [lindex $mirrors end] bbox] - - array_x2
    lassign [dict get [lindex $cascodes 0] bbox] - - - cascode_top

    set vss_y1 [expr {$gate_y1 - [um 1.7]}]
    set vss_y2 [expr {$gate_y1 - [um 0.7]}]
    set iin_y [expr {$cascode_top + [um 1.2]}]
    set out_y [expr {$cascode_top + [um 2.6]}]
    set bus_half [um 0.4]

    # MIRROR GATES AND SOURCES
    paint_box metal1 $gate_x1 $gate_y1 $gate_x2 $gate_y2
    paint_box metal2 $array_x1 $vss_y1 $array_x2 $vss_y2
    foreach device $mirrors kind $kinds {
        set columns [dict get $device columns]
        foreach column [list [lindex $columns 0] [lindex $columns end]] {
            column_strap $column $vss_y1 $vss_y1
        }
        if {$kind eq "dummy"} {tie_dummy $device}
    }

    # MIRROR TO CASCODE
    # The output legs share one tail node, joined in third metal over the ref's own jog.
    set jog_y1 [expr {$my2 + [um 0.6]}]
    set jog_y2 [expr {$jog_y1 + [um 0.3]}]
    set tail_y [expr {($jog_y1 + $jog_y2) / 2}]
    set tail_x {}
    foreach device $mirrors upper $cascodes kind $kinds {
        set lower_column [lindex [dict get $device columns] 1]
        set upper_column [lindex [dict get $upper columns] 0]
        if {$kind eq "dummy"} {
            tie_dummy $upper
            column_strap $upper_column $vss_y1 $vss_y1
            continue
        }
        column_strap $lower_column $jog_y2 $jog_y2
        column_strap $upper_column $jog_y1 $jog_y1
        set lower_x [center_x $lower_column]
        set upper_x [center_x $upper_column]
        paint_box metal2 [expr {min($lower_x, $upper_x) - [um 0.13]}] $jog_y1 \
            [expr {max($lower_x, $upper_x) + [um 0.13]}] $jog_y2
        if {$kind eq "out"} {
            set jog_x [expr {($lower_x + $upper_x) / 2}]
            via_stack $jog_x $tail_y 2 3
            lappend tail_x $jog_x
        }
    }
    paint_box metal3 [lindex $tail_x 0] [expr {$tail_y - [um 0.3]}] \
        [lindex $tail_x end] [expr {$tail_y + [um 0.3]}]

    # CASCODE GATES
    lassign [bounds [dict get [lindex $cascodes 1] pads]] vcas_x1 vcas_y1
    lassign [bounds [dict get [lindex $cascodes end-1] pads]] - - vcas_x2 vcas_y2
    set vcas_exit [expr {[center_x [dict get [lindex $cascodes end-1] bbox]] + $pitch / 2}]
    paint_box metal1 $vcas_x1 $vcas_y1 [expr {$vcas_exit + [um 0.3]}] $vcas_y2
    set vcas_y [expr {($vcas_y1 + $vcas_y2) / 2}]
    via_stack $vcas_exit $vcas_y 1 3

    # DRAINS TO THE BUSES
    paint_box metal3 $array_x1 [expr {$iin_y - $bus_half}] $array_x2 [expr {$iin_y + $bus_half}]
    paint_box metal3 $array_x1 [expr {$out_y - $bus_half}] $array_x2 [expr {$out_y + $bus_half}]
    foreach upper $cascodes kind $kinds {
        if {$kind eq "dummy"} {continue}
        set drain [lindex [dict get $upper columns] end]
        set bus_y [expr {$kind eq "ref" ? $iin_y : $out_y}]
        column_strap $drain $bus_y $bus_y
        via_stack [center_x $drain] $bus_y 2 3
    }

    # REFERENCE GATE TO ITS DRAIN
    set ref_index [expr {$half + 1}]
    set link_x [expr {$ref_index * $pitch + $pitch / 2}]
    set link_y [expr {($gate_y1 + $gate_y2) / 2}]
    via_stack $link_x $link_y 1 2
    paint_box metal2 [expr {$link_x - [um 0.15]}] $link_y [expr {$link_x + [um 0.15]}] $iin_y
    via_stack $link_x $iin_y 2 3

    # GUARD RING
    set ring_x1 [expr {$array_x1 - [um 1.5]}]
    set ring_x2 [expr {$array_x2 + [um 1.5]}]
    set ring_y1 [expr {$vss_y1 - [um 1.0]}]
    set ring_y2 [expr {$out_y + $bus_half + [um 1.0]}]
    guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set ring_mid [expr {($array_x1 + $array_x2) / 2}]
    paint_box metal2 [expr {$ring_mid - [um 0.3]}] $ring_y1 [expr {$ring_mid + [um 0.3]}] $vss_y2
    via_stack $ring_mid $ring_y1 1 2

    # CAPACITOR
    lassign [dict get $capacitor bbox] kx1 ky1 kx2 ky2
    set cap_x [expr {$ring_x2 - $kx1 + [um 4.0]}]
    set cap_y [expr {$vcas_y - ($ky1 + $ky2) / 2}]
    set cap [place_unit $capacitor cap $cap_x $cap_y]
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    lassign [dict get $cap bottom] bx1 by1 bx2 by2

    set vcas_corner [expr {$bx1 - [um 1.5]}]
    paint_box metal3 $vcas_exit [expr {$vcas_y - [um 0.3]}] $vcas_corner [expr {$vcas_y + [um 0.3]}]
    via_stack $vcas_corner $vcas_y 3 4
    paint_box metal4 $vcas_corner [expr {$vcas_y - [um 0.3]}] [expr {$tx1 + [um 1.0]}] [expr {$vcas_y + [um 0.3]}]

    # The bottom plate reaches the ring below the capacitor, clear of the vcas wire.
    set plate_x [expr {($bx1 + $bx2) / 2}]
    paint_box metal3 [expr {$plate_x - [um 0.5]}] $ring_y1 [expr {$plate_x + [um 0.5]}] $by1
    paint_box metal3 $ring_x2 [expr {$ring_y1 - [um 0.5]}] [expr {$plate_x + [um 0.5]}] [expr {$ring_y1 + [um 0.5]}]
    via_stack $ring_x2 $ring_y1 1 3

    # PORTS
    set label_half [um 0.3]
    port_label iin metal3 [expr {$array_x1}] [expr {$iin_y - $bus_half}] \
        [expr {$array_x1 + [um 1.0]}] [expr {$iin_y + $bus_half}] 1
    port_label vcas metal3 [expr {$vcas_corner - [um 1.0]}] [expr {$vcas_y - $label_half}] \
        $vcas_corner [expr {$vcas_y + $label_half}] 2
    port_label out metal3 [expr {$array_x1}] [expr {$out_y - $bus_half}] \
        [expr {$array_x1 + [um 1.0]}] [expr {$out_y + $bus_half}] 3
    port_label vss metal2 [expr {$ring_mid - [um 0.3]}] $vss_y1 \
        [expr {$ring_mid + [um 0.3]}] $vss_y2 4
}

# CELLS
set unit_count 0
switch $top_cell {
    pdvc_pump_trial {
        # The pump's DN sink: 1:10, 4 um mirror devices and 0.15 um cascodes.
        draw_cascoded_mirror pdvc_pump_trial 10 \
            {w 8 l 4 nf 2 m 1 guard 0 topc 0 botc 1} \
            {w 3 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1} \
            {w 20 l 20 nx 1 ny 1}
    }
    default {
        puts stderr "no layout procedure for $top_cell"
        exit 1
    }
}

# OUTPUT
load $top_cell
cellname delete generator_scratch
select top cell
writeall force
gds write [file join $out_dir $top_cell.gds]
puts "wrote [file join $out_dir $top_cell.gds]"
quit -noprompt
