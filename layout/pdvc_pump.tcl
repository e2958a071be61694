drc off
units internal
snap internal
tech unlock *

# SHARED PROCEDURES
# Both halves of pdvc_pump use these. Coordinates are internal units (5 nm) unless named um.
#   um value                                  -> internal units of value um
#   paint_box layer x1 y1 x2 y2               paints a rectangle, corners in any order
#   paint_centered layer x y width height
#   via_stack x y from to                     pads on metal from..to with the vias between
#   port_label name layer x1 y1 x2 y2 index   paints, labels and makes port index
#   make_unit generator params                -> unit dict (cell bbox columns pads, or bbox top bottom
#                                                for a MIM); equal calls return the same unit; may
#                                                leave generator_scratch loaded, so make every unit
#                                                before loading the cell being drawn
#   place_unit unit name x y                  -> placed dict, the unit's geometry moved to x y
#   column_via column                         via1 over a first-metal column
#   column_end_strap column y_to length       via1 over length um at the end nearest y_to, metal2
#                                                from there to y_to
#   center_x rect
#   tie_dummy device                          shorts a placed dummy's terminals at its gate pads
#   guard_ring x1 y1 x2 y2                    p+ ring with metal1 on its centre line, for vss
#   nwell_ring x1 y1 x2 y2                    n+ ring in an nwell covering the box, metal1 on its
#                                                centre line, for vdd
#   interface_pin name edge_x y side          metal3 pin 1.2 um tall centred on y, 2 um deep, its
#                                                outer side on edge_x; side is right (pump half) or left
#                                                (control half); the port index is the net's place in
#                                                interface_nets
#   interface_nets                            vss up dn up_g dn_g vbuf out up_ref dn_nref vdd
# The top cell reads each half's interface pins back from its labels, so a pin can sit at any
# height, in that order from bottom to top and 4 um apart. Nothing of a half may reach past its
# pin edge, because the joining straps cross the gap between the halves on metal3 and metal4.

# CELL AND OUTPUT FOLDER
set top_cell pdvc_pump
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
    global made_units
    if {[info exists made_units([list $generator $params])]} {
        return $made_units([list $generator $params])
    }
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
        dict set geometry top [bounds [mag_rects $path {mimcapcontact}]]
        set made_units([list $generator $params]) $geometry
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
    set made_units([list $generator $params]) $geometry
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

# A strap from the end of a column nearest y_to, with via1 over at most length um of it, so
# that a tall column carries no metal2 beside its neighbour. Both metals reach 0.1 um past
# the via, and the via stops that far short of the column's end, because Magic spaces the
# cuts of a via1 area by its length and a flush end can miss the end enclosure (via.5a, m2.5).
proc column_end_strap {column y_to length} {
    lassign $column x1 y1 x2 y2
    set center [expr {($x1 + $x2) / 2}]
    set inset [um 0.1]
    set span [um $length]
    if {$y_to < $y1} {
        set via_y1 [expr {$y1 + $inset}]
        set via_y2 [expr {min($y2 - $inset, $via_y1 + $span)}]
    } else {
        set via_y2 [expr {$y2 - $inset}]
        set via_y1 [expr {max($y1 + $inset, $via_y2 - $span)}]
    }
    if {$via_y2 - $via_y1 < [um 0.26]} {error "column at $center too short for via1"}
    paint_box metal1 [expr {$center - [um 0.13]}] [expr {$via_y1 - $inset}] \
        [expr {$center + [um 0.13]}] [expr {$via_y2 + $inset}]
    paint_box via1 [expr {$center - [um 0.13]}] $via_y1 [expr {$center + [um 0.13]}] $via_y2
    paint_box metal2 [expr {$center - [um 0.13]}] [expr {min($y_to, $via_y1 - $inset)}] \
        [expr {$center + [um 0.13]}] [expr {max($y_to, $via_y2 + $inset)}]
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
proc tap_ring {x1 y1 x2 y2 diffusion contact substrate} {
    box values [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] \
        [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    set across [expr {100.0 * ($width - 2.17) / ($width - 0.17)}]
    set along [expr {100.0 * ($height - 2.17) / ($height - 0.17)}]
    set params [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diffusion plus_contact_type $contact sub_type $substrate full_metal 1 \
        viagb $across viagt $across viagl $along viagr $along]]
    sky130::guard_ring $width $height $params

    set half [um 0.15]
    paint_box metal1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    paint_box metal1 [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    paint_box metal1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    paint_box metal1 [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc guard_ring {x1 y1 x2 y2} {
    tap_ring $x1 $y1 $x2 $y2 psd psc psub
}

# The n+ ring sits in an nwell that covers the whole box, so every pfet inside shares it.
proc nwell_ring {x1 y1 x2 y2} {
    set well [um 0.6]
    paint_box nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
    tap_ring $x1 $y1 $x2 $y2 nsd nsc nwell
}

# INTERFACE BETWEEN THE HALVES
set interface_nets {vss up dn up_g dn_g vbuf out up_ref dn_nref vdd}

proc interface_pin {name edge_x y side} {
    set index [expr {[lsearch -exact $::interface_nets $name] + 1}]
    if {$index == 0} {error "$name is not an interface net"}
    set depth [expr {$side eq "right" ? -[um 2.0] : [um 2.0]}]
    port_label $name metal3 [expr {$edge_x + $depth}] [expr {$y - [um 0.6]}] \
        $edge_x [expr {$y + [um 0.6]}] $index
}

# PUMP HALF SIZES
# Each device: generator, W and L of one schematic unit, unit count m, fingers of a unit, and
# its drain, gate and source (a resistor's or capacitor's two ends in the drain and source
# places). A switch wider than switch_width is drawn as parallel units.
set switch_width 6
set pump_devices {
    R1  {res_xhigh_po 1 17 1 1 vbn - ipump}
    C1  {cap_mim_m3_1 22 22 1 1 ipump - vss}
    M1  {nfet_01v8 3 0.15 1 1 vbn ipump nref}
    M2  {nfet_01v8 16 4 1 2 nref vbn vss}
    M9  {nfet_01v8 16 4 2 2 copy_s vbn vss}
    M10 {nfet_01v8 3 0.15 2 1 vbp ipump copy_s}
    M11 {pfet_01v8 96 2 2 4 pref vbp vdd}
    M12 {pfet_01v8 16 0.15 2 1 vbp vcp pref}
    M13 {nfet_01v8 16 4 1 2 vcp vbn vss}
    M14 {pfet_01v8 48 2 1 2 vcp vcp vdd}
    M3  {nfet_01v8 16 4 10 2 dn_s vbn vss}
    M4  {nfet_01v8 3 0.15 10 1 dn_x ipump dn_s}
    M5  {nfet_01v8 5 0.15 1 1 out dn_g dn_x}
    M6  {pfet_01v8 10 0.15 1 1 out dn_bg dn_x}
    M7  {nfet_01v8 5 0.15 1 1 vbuf dn_bg dn_x}
    M8  {pfet_01v8 10 0.15 1 1 vbuf dn_g dn_x}
    M15 {pfet_01v8 96 2 10 4 up_s vbp vdd}
    M16 {pfet_01v8 16 0.15 10 1 up_x vcp up_s}
    M17 {pfet_01v8 10 0.15 1 1 out up_bg up_x}
    M18 {nfet_01v8 5 0.15 1 1 out up_g up_x}
    M19 {pfet_01v8 10 0.15 1 1 vbuf up_g up_x}
    M20 {nfet_01v8 5 0.15 1 1 vbuf up_bg up_x}
    M21 {pfet_01v8 1 0.15 1 1 en_b en vdd}
    M22 {nfet_01v8 0.5 0.15 1 1 en_b en vss}
    M23 {pfet_01v8 8 0.15 1 1 up_bg up vdd}
    M24 {pfet_01v8 8 0.15 1 1 up_bg en vdd}
    M25 {nfet_01v8 12 0.15 1 1 up_bg up up_nand}
    M26 {nfet_01v8 12 0.15 1 1 up_nand en vss}
    M27 {pfet_01v8 24 0.15 1 1 up_nor up_b vdd}
    M28 {pfet_01v8 24 0.15 1 1 up_g en_b up_nor}
    M29 {nfet_01v8 4 0.15 1 1 up_g up_b vss}
    M30 {nfet_01v8 4 0.15 1 1 up_g en_b vss}
    M31 {pfet_01v8 8 0.15 1 1 dn_bg dn vdd}
    M32 {pfet_01v8 8 0.15 1 1 dn_bg en vdd}
    M33 {nfet_01v8 12 0.15 1 1 dn_bg dn dn_nand}
    M34 {nfet_01v8 12 0.15 1 1 dn_nand en vss}
    M35 {pfet_01v8 24 0.15 1 1 dn_nor dn_b vdd}
    M36 {pfet_01v8 24 0.15 1 1 dn_g en_b dn_nor}
    M37 {nfet_01v8 4 0.15 1 1 dn_g dn_b vss}
    M38 {nfet_01v8 4 0.15 1 1 dn_g en_b vss}
    M82 {pfet_01v8 86 0.5 2 4 up_bx up_ref vdd}
    M83 {pfet_01v8 20 0.15 1 1 vint up_bg up_bx}
    M84 {nfet_01v8 10 0.15 1 1 vint up_g up_bx}
    M85 {pfet_01v8 4 0.15 1 1 vbuf up_g up_bx}
    M86 {nfet_01v8 2 0.15 1 1 vbuf up_bg up_bx}
    M121 {pfet_01v8 15 0.5 1 2 up_x up_ref vdd}
    M90 {nfet_01v8 25.6 0.8 2 2 dn_bx dn_nref vss}
    M91 {nfet_01v8 10 0.15 1 1 vint dn_g dn_bx}
    M92 {pfet_01v8 20 0.15 1 1 vint dn_bg dn_bx}
    M93 {nfet_01v8 2 0.15 1 1 vbuf dn_bg dn_bx}
    M94 {pfet_01v8 4 0.15 1 1 vbuf dn_g dn_bx}
    M126 {nfet_01v8 4.5 0.8 1 1 dn_x dn_nref vss}
}

# Rows from the bottom, each with the terminal that leaves downward. An array item is a
# matched group named from the outside in: its units are split evenly about the centre, with
# a dummy at each end. The two switch rows face each other: their sources, the switch nodes,
# meet in the one channel between them, and the switches of one node stand side by side.
set pump_rows {
    n_mirror  source {{array M3 M9 M2 M13} {array M90 M126}}
    n_cascode source {{array M4 M10 M1}}
    n_switch  drain  {M25 M26 M20 M18 M86 M84 M29 M30 M22 M37 M38 M5 M7 M91 M93 M33 M34}
    p_switch  source {M23 M24 M17 M19 M83 M85 M27 M28 M21 M35 M36 M8 M6 M94 M92 M31 M32}
    p_cascode drain {{array M16 M12}}
    p_mirror  drain {{array M15 M11 M14} {array M82 M121}}
}

# ROUTING GRID
# Every source and drain column leaves its row in metal2 toward the channel above or below,
# and every gate leaves downward in metal1. A channel holds, from the top, the tracks of the
# upper row's downward columns, then its gates, then the lower row's upward columns, so
# verticals of different kinds never meet. Tracks are metal3, and a net with tracks in several
# places is joined on its own metal4 spine.
set track_pitch [um 1.0]
set track_half [um 0.3]
set channel_margin [um 1.2]
set ring_margin [um 1.6]
set unit_gap [um 1.2]

# DEVICE UNITS
proc device_nets {name} {
    return [lrange [dict get $::pump_devices $name] 5 7]
}

# The kit's generator takes the width of one finger.
proc device_unit {name} {
    global switch_width
    lassign [dict get $::pump_devices $name] generator w l m nf
    set split 1
    if {$nf == 1 && $w > $switch_width} {set split [expr {int(ceil($w / double($switch_width)))}]}
    set finger [expr {round(100.0 * $w / $nf / $split) / 100.0}]
    set params [list w $finger l $l nf $nf m 1 guard 0 topc 0 botc 1]
    return [list [make_unit sky130_fd_pr__$generator $params] [expr {$m * $split}]]
}

proc centroid_order {names} {
    set left {}
    set middle {}
    foreach name $names {
        set count [lindex [device_unit $name] 1]
        lappend left {*}[lrepeat [expr {$count / 2}] $name]
        if {$count % 2} {lappend middle $name}
    }
    return [concat [list dummy] $left $middle [lreverse $left] [list dummy]]
}

proc row_units {items} {
    set units {}
    foreach item $items {
        if {[lindex $item 0] eq "array"} {
            set names [lrange $item 1 end]
            set dummy_unit [lindex [device_unit [lindex $names 0]] 0]
            foreach name [centroid_order $names] {
                if {$name eq "dummy"} {
                    lappend units [list dummy $dummy_unit]
                } else {
                    lappend units [list $name [lindex [device_unit $name] 0]]
                }
            }
        } else {
            lassign [device_unit $item] unit count
            for {set index 0} {$index < $count} {incr index} {lappend units [list $item $unit]}
        }
    }
    return $units
}

# The resistor generator forces the width of its own name, so its draw procedure is called
# directly with the schematic's width.
proc make_resistor {name} {
    lassign [dict get $::pump_devices $name] generator w l
    set cell pump_[string tolower $name]
    load $cell -silent
    box values 0 0 0 0
    set params [dict merge $sky130::ruleset [sky130::sky130_fd_pr__${generator}_0p35_defaults] \
        [dict create w $w l $l nx 1 m 1 guard 0]]
    sky130::sky130_fd_pr__${generator}_0p35_draw $params
    writeall force $cell
    set ends [lsort -integer -index 1 [merge_rects [mag_rects $cell.mag {metal1}]]]
    return [dict create cell $cell bottom [lindex $ends 0] top [lindex $ends end] \
        bbox [bounds [mag_rects $cell.mag {xpolycontact xpolyres metal1}]]]
}

# FREE HEIGHTS OVER THE ROWS
# Rows carry no metal3, so exits and pins cross the cell at heights taken from the row spans.
proc take_height {spans_name taken_name target spacing {direction near} {far {}} {far_spacing 0}} {
    upvar $spans_name spans $taken_name taken
    set best ""
    foreach span $spans {
        lassign $span low high
        for {set y $low} {$y <= $high} {incr y [um 0.5]} {
            if {$direction eq "up" && $y < $target} {continue}
            if {$direction eq "down" && $y > $target} {continue}
            set clear 1
            foreach other $taken {
                if {abs($other - $y) < $spacing} {set clear 0; break}
            }
            foreach other $far {
                if {abs($other - $y) < $far_spacing} {set clear 0; break}
            }
            if {!$clear} {continue}
            if {$best eq "" || abs($y - $target) < abs($best - $target)} {set best $y}
        }
    }
    if {$best eq ""} {error "no free height near $target"}
    lappend taken $best
    return $best
}

# PUMP HALF
# DRIVES AND BIASES
# The UP and DN drives switch at different times and the biases must stay still, so a track of
# one drive never lies next to one of the other drive or of a bias: such neighbours stand a
# track apart, and the gates under a row run UP drives, then the rest, then DN drives.
set up_drives {up up_b up_g up_bg up_nand up_nor}
set dn_drives {dn dn_b dn_g dn_bg dn_nand dn_nor}
set quiet_biases {vbn vbp vcp ipump nref pref copy_s}

proc drive_side {net} {
    if {$net in $::up_drives} {return up}
    if {$net in $::dn_drives} {return dn}
    if {$net in $::quiet_biases} {return bias}
    return other
}

proc drives_apart {a b} {
    set sa [drive_side $a]
    set sb [drive_side $b]
    if {$sa eq "other" || $sb eq "other" || $sa eq $sb} {return 0}
    return 1
}

proc drive_order {nets} {
    set up [lmap net $nets {expr {[drive_side $net] eq "up" ? $net : [continue]}}]
    set dn [lmap net $nets {expr {[drive_side $net] eq "dn" ? $net : [continue]}}]
    set rest [lmap net $nets {expr {[drive_side $net] in {up dn} ? [continue] : $net}}]
    return [concat $up $rest $dn]
}

proc draw_pdvc_pump_out {} {
    global pump_rows pump_devices track_pitch track_half channel_margin ring_margin \
        unit_gap interface_nets

    # UNITS
    set rows {}
    foreach {row_name direction items} $pump_rows {
        lappend rows [list $row_name $direction [row_units $items]]
    }
    set resistor [make_resistor R1]
    lassign [dict get $pump_devices C1] - cap_w cap_l
    set capacitor [make_unit sky130_fd_pr__cap_mim_m3_1 [list w $cap_w l $cap_l nx 1 ny 1]]
    load pdvc_pump_out -silent
    box values 0 0 0 0

    # ZONE NETS
    # Each row lists the nets of its downward columns, its gates and its upward columns.
    set row_nets {}
    foreach row $rows {
        lassign $row row_name direction units
        set rail [expr {[string match n_* $row_name] ? "vss" : "vdd"}]
        set down {}; set gates {}; set up {}
        foreach entry $units {
            lassign $entry name
            if {$name eq "dummy"} {
                if {$rail ni $gates} {lappend gates $rail}
                continue
            }
            lassign [device_nets $name] drain gate source
            if {$direction eq "source"} {set low $source; set high $drain} else {set low $drain; set high $source}
            if {$low ni $down} {lappend down $low}
            if {$high ni $up} {lappend up $high}
            if {$gate ni $gates} {lappend gates $gate}
        }
        lappend row_nets [list $rail $down $gates $up]
    }

    # FLOORPLAN
    set rail_height [um 3.0]
    lassign [dict get $capacitor bbox] kx1 ky1 kx2 ky2
    lassign [dict get $resistor bbox] rx1 ry1 rx2 ry2
    set cap_x [expr {[um 1.0] - $kx1}]
    set cap_y [expr {$rail_height + [um 2.5] - $ky1}]
    set ring_left [expr {$cap_x + $kx2 + [um 2.5]}]
    set resistor_x [expr {$ring_left + [um 2.5] - $rx1}]
    set rows_x [expr {$resistor_x + $rx2 + [um 3.0]}]

    # Heights from the bottom: the vss rail, the nfet rows in their p+ ring, the pfet rows in
    # their nwell ring, the vdd rail.
    set nfet_rows {}
    set pfet_rows {}
    set index 0
    foreach row $rows {
        if {[string match n_* [lindex $row 0]]} {lappend nfet_rows $index} else {lappend pfet_rows $index}
        incr index
    }
    set regions [list $nfet_rows $pfet_rows]
    set track_y [dict create]
    set row_y {}
    set ring_lines {}
    set tap_lines {}
    set tap_offset [um 1.0]
    set y [expr {$rail_height + [um 1.5]}]
    foreach region $regions {
        set ring_bottom $y
        set count [llength $region]
        for {set channel 0} {$channel <= $count} {incr channel} {
            set lower [expr {$channel > 0 ? [lindex $region [expr {$channel - 1}]] : ""}]
            set upper [expr {$channel < $count ? [lindex $region $channel] : ""}]
            set zones {}
            if {$lower ne ""} {lappend zones [list up $lower [lindex $row_nets $lower 3]]}
            if {$upper ne ""} {
                lappend zones [list gate $upper [lindex $row_nets $upper 2]]
                lappend zones [list down $upper [lindex $row_nets $upper 1]]
            }
            if {$lower ne ""} {
                lappend tap_lines [list $lower [expr {$y + $tap_offset}]]
                set y [expr {$y + 2 * $tap_offset}]
            }
            set y [expr {$y + ($lower eq "" ? $ring_margin : $channel_margin)}]
            set previous ""
            foreach zone $zones {
                lassign $zone kind row nets
                if {$kind eq "gate"} {set nets [drive_order $nets]}
                foreach net $nets {
                    if {$previous ne ""} {
                        set y [expr {$y + $track_pitch * ([drives_apart $previous $net] ? 2 : 1)}]
                    }
                    set previous $net
                    dict set track_y $kind $row $net $y
                }
            }
            set y [expr {$y + ($upper eq "" ? $ring_margin : $channel_margin)}]
            if {$upper ne ""} {
                lappend tap_lines [list $upper [expr {$y + $tap_offset}]]
                set y [expr {$y + 2 * $tap_offset}]
                set height 0
                foreach entry [lindex $rows $upper 2] {
                    lassign [dict get [lindex $entry 1] bbox] - uy1 - uy2
                    set height [expr {max($height, $uy2 - $uy1)}]
                }
                lappend row_y [list $y [expr {$y + $height}]]
                set y [expr {$y + $height}]
            }
        }
        lappend ring_lines [list $ring_bottom $y]
        set y [expr {$y + [um 3.5]}]
    }

    # PLACEMENT
    set placed_rows {}
    set row_right {}
    foreach row $rows span $row_y {
        lassign $row row_name direction units
        set x $rows_x
        set placed {}
        set index 0
        foreach entry $units {
            lassign $entry name unit
            lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
            set device [place_unit $unit ${row_name}_${name}_$index [expr {$x - $ux1}] [expr {[lindex $span 0] - $uy1}]]
            lappend placed [list $name $device]
            set x [expr {$x + $ux2 - $ux1 + $unit_gap}]
            incr index
        }
        lappend placed_rows $placed
        lappend row_right [expr {$x - $unit_gap}]
    }

    # LANES
    # Even columns carry the downward net and odd columns the upward one.
    set tracks [dict create]
    set row_index 0
    foreach row $rows placed $placed_rows nets $row_nets {
        lassign $row row_name direction
        set rail [lindex $nets 0]
        foreach entry $placed {
            lassign $entry name device
            set pads [dict get $device pads]
            lassign [bounds $pads] px1 py1 px2 py2
            paint_box metal1 $px1 $py1 $px2 $py2
            set gate_x [center_x [lindex $pads 0]]
            if {$name eq "dummy"} {
                tie_dummy $device
                set gate $rail
            } else {
                lassign [device_nets $name] drain gate source
                if {$direction eq "source"} {set low $source; set high $drain} else {set low $drain; set high $source}
                set column_index 0
                foreach column [dict get $device columns] {
                    set kind [expr {$column_index % 2 ? "up" : "down"}]
                    set net [expr {$column_index % 2 ? $high : $low}]
                    set lane_y [dict get $track_y $kind $row_index $net]
                    column_end_strap $column $lane_y 1.0
                    via_stack [center_x $column] $lane_y 2 3
                    dict lappend tracks [list $net $lane_y] [center_x $column]
                    incr column_index
                }
            }
            set lane_y [dict get $track_y gate $row_index $gate]
            paint_box metal1 [expr {$gate_x - [um 0.15]}] $lane_y [expr {$gate_x + [um 0.15]}] $py2
            via_stack $gate_x $lane_y 1 3
            dict lappend tracks [list $gate $lane_y] $gate_x
        }
        incr row_index
    }

    # RINGS AND RAILS
    set nfet_right [expr {[tcl::mathfunc::max {*}[lmap index $nfet_rows {lindex $row_right $index}]] + [um 1.5]}]
    set pfet_right [expr {[tcl::mathfunc::max {*}[lmap index $pfet_rows {lindex $row_right $index}]] + [um 1.5]}]
    lassign [lindex $ring_lines 0] nfet_ring_bottom nfet_ring_top
    lassign [lindex $ring_lines 1] pfet_ring_bottom pfet_ring_top
    guard_ring $ring_left $nfet_ring_bottom $nfet_right $nfet_ring_top
    nwell_ring [expr {$rows_x - [um 1.5]}] $pfet_ring_bottom $pfet_right $pfet_ring_top

    # A tap line runs above and below every row, because the rings alone leave a row farther
    # than 15 um from a tap (LU.2, LU.3). The nfet lines stop right of the resistor.
    foreach line $tap_lines {
        lassign $line row tap_y
        if {$row in $nfet_rows} {
            set diffusion psubstratepdiff; set contact psubstratepcontact
            set x1 [expr {$resistor_x + $rx2 + [um 1.0]}]; set x2 $nfet_right
        } else {
            set diffusion nsubstratendiff; set contact nsubstratencontact
            set x1 [expr {$rows_x - [um 1.5]}]; set x2 $pfet_right
        }
        paint_box $diffusion $x1 [expr {$tap_y - [um 0.25]}] $x2 [expr {$tap_y + [um 0.25]}]
        paint_box $contact [expr {$x1 + [um 0.3]}] [expr {$tap_y - [um 0.085]}] \
            [expr {$x2 - [um 0.3]}] [expr {$tap_y + [um 0.085]}]
        paint_box locali $x1 [expr {$tap_y - [um 0.17]}] $x2 [expr {$tap_y + [um 0.17]}]
    }

    set track_count [dict create]
    dict for {key lanes} $tracks {
        dict incr track_count [lindex $key 0]
    }

    # RESISTOR AND CAPACITOR
    set resistor_y [expr {[lindex $row_y 0 0] + [um 2.0] - $ry1}]
    box values $resistor_x $resistor_y $resistor_x $resistor_y
    getcell [dict get $resistor cell] child 0 0 parent $resistor_x $resistor_y
    identify R1
    set cap [place_unit $capacitor C1 $cap_x $cap_y]

    # Exits run from the left to a spine and pins from a spine to the right edge, both in
    # metal3 over the rows, so each takes a height of its own.
    set spans {}
    foreach span $row_y {
        lassign $span low high
        lappend spans [list [expr {$low + [um 1.0]}] [expr {$high - [um 1.0]}]]
    }
    set heights {}
    set exits [dict create]

    # Resistor ends rise in metal2 to a free height.
    lassign [device_nets R1] top_net - bottom_net
    foreach end {top bottom} net [list $top_net $bottom_net] direction {up down} {
        set pad [shift [dict get $resistor $end] $resistor_x $resistor_y]
        set pad_x [center_x $pad]
        set pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}]
        set exit_y [take_height spans heights $pad_y [um 2.0] $direction]
        via_stack $pad_x $pad_y 1 2
        paint_box metal2 [expr {$pad_x - [um 0.3]}] $pad_y [expr {$pad_x + [um 0.3]}] $exit_y
        via_stack $pad_x $exit_y 2 3
        dict lappend exits $net [list $exit_y $pad_x]
    }

    # The bottom plate drops to the vss rail, the top plate rises in metal4 over the capacitor.
    lassign [dict get $cap bottom] bx1 by1 bx2 by2
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    set rail_y [expr {$rail_height / 2}]
    paint_box metal3 $bx1 $rail_y [expr {$bx1 + [um 2.0]}] $by1
    via_stack [expr {$bx1 + [um 1.0]}] $rail_y 2 3
    lassign [device_nets C1] plate_net
    set riser_x [expr {($tx1 + $tx2) / 2}]
    set exit_y [take_height spans heights [expr {$by2 + [um 2.0]}] [um 2.0] up]
    paint_box metal4 [expr {$riser_x - [um 0.3]}] [expr {$ty2 - [um 1.0]}] [expr {$riser_x + [um 0.3]}] $exit_y
    via_stack $riser_x $exit_y 3 4
    dict lappend exits $plate_net [list $exit_y $riser_x]

    # Ports that only this half carries leave at its left edge, clear of the capacitor.
    set port_index 11
    foreach net {up_b dn_b en ipump vint} {
        set exit_y [take_height spans heights [expr {$by2 + [um 3.0]}] [um 2.0] up]
        dict lappend exits $net [list $exit_y 0]
        port_label $net metal3 0 [expr {$exit_y - [um 0.3]}] [um 1.0] [expr {$exit_y + [um 0.3]}] $port_index
        incr port_index
    }

    # Interface pins in order, 4 um apart.
    set interface_inner [lrange $interface_nets 1 end-1]
    set pin_y [dict create]
    set pin_heights {}
    set previous [lindex $row_y 0 0]
    foreach net $interface_inner {
        set y [take_height spans heights [expr {$previous + [um 4.0]}] [um 2.0] up $pin_heights [um 4.0]]
        lappend pin_heights $y
        set previous $y
        dict set pin_y $net $y
    }
    set vdd_rail_y [expr {$pfet_ring_top + $rail_height / 2}]

    # SPINES
    # A net joined in several places gets a metal4 spine near the middle of its lanes, moved
    # sideways until it clears every spine beside it. Short spines keep the switch nodes light.
    set spined {}
    dict for {net count} $track_count {
        if {$count > 1 || [dict exists $exits $net] || $net in $interface_nets} {lappend spined $net}
    }
    dict for {net points} $exits {
        if {$net ni $spined} {lappend spined $net}
    }
    set spine_range [dict create]
    set spine_lanes [dict create]
    dict for {key lanes} $tracks {
        lassign $key net lane_y
        dict lappend spine_lanes $net {*}$lanes
        dict lappend spine_range $net $lane_y
    }
    dict for {net points} $exits {
        foreach point $points {dict lappend spine_range $net [lindex $point 0]}
    }
    dict for {net y} $pin_y {dict lappend spine_range $net $y}
    dict lappend spine_range vss $rail_y
    dict lappend spine_range vdd $vdd_rail_y

    set spine_x [dict create]
    set placed_spines {}
    set spine_clearance [um 1.0]
    set rails {vss vdd}
    foreach net [concat [lmap net $spined {expr {$net in $rails ? [continue] : $net}}] $rails] {
        set ys [dict get $spine_range $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - [um 1.0]}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + [um 1.0]}]
        set lanes [lsort -integer [expr {[dict exists $spine_lanes $net] ? [dict get $spine_lanes $net] : [list $rows_x]}]]
        set want [lindex $lanes [expr {[llength $lanes] / 2}]]
        set want [expr {max($want, $rows_x)}]
        for {set step 0} {1} {incr step} {
            set offset [expr {($step + 1) / 2 * [um 0.5] * ($step % 2 ? 1 : -1)}]
            set x [expr {$want + $offset}]
            if {$x < $rows_x} {continue}
            set clear 1
            foreach other $placed_spines {
                lassign $other other_x other_low other_high
                if {abs($other_x - $x) < $spine_clearance && $other_low < $high && $low < $other_high} {
                    set clear 0
                    break
                }
            }
            if {$clear} {break}
        }
        dict set spine_x $net $x
        lappend placed_spines [list $x $low $high]
    }
    set edge_x [expr {max($nfet_right, $pfet_right) + [um 3.0]}]
    foreach other $placed_spines {set edge_x [expr {max($edge_x, [lindex $other 0] + [um 3.0])}]}

    # TRACKS
    dict for {key lanes} $tracks {
        lassign $key net lane_y
        set x1 [tcl::mathfunc::min {*}$lanes]
        set x2 [tcl::mathfunc::max {*}$lanes]
        if {$net in $spined} {
            set spine [dict get $spine_x $net]
            set x1 [expr {min($x1, $spine)}]
            set x2 [expr {max($x2, $spine)}]
            via_stack $spine $lane_y 3 4
        }
        paint_box metal3 [expr {$x1 - $track_half}] [expr {$lane_y - $track_half}] \
            [expr {$x2 + $track_half}] [expr {$lane_y + $track_half}]
    }

    # EXITS AND PINS
    dict for {net points} $exits {
        set spine [dict get $spine_x $net]
        foreach point $points {
            lassign $point point_y point_x
            paint_box metal3 [expr {min($point_x, $spine) - $track_half}] [expr {$point_y - $track_half}] \
                [expr {max($point_x, $spine) + $track_half}] [expr {$point_y + $track_half}]
            via_stack $spine $point_y 3 4
        }
    }
    dict for {net y} $pin_y {
        set spine [dict get $spine_x $net]
        paint_box metal3 [expr {$spine - $track_half}] [expr {$y - $track_half}] $edge_x [expr {$y + $track_half}]
        via_stack $spine $y 3 4
        interface_pin $net $edge_x $y right
    }
    via_stack [dict get $spine_x vss] $rail_y 2 4
    via_stack [dict get $spine_x vdd] $vdd_rail_y 2 4
    dict for {net x} $spine_x {
        set ys [dict get $spine_range $net]
        paint_box metal4 [expr {$x - $track_half}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + $track_half}] [tcl::mathfunc::max {*}$ys]
    }

    # RAILS
    # Each ring line meets its rail, with via1 along it.
    paint_box metal2 0 0 $edge_x [expr {$nfet_ring_bottom + [um 0.3]}]
    paint_box metal2 0 [expr {$pfet_ring_top - [um 0.3]}] $edge_x [expr {$pfet_ring_top + $rail_height}]
    for {set x [expr {$ring_left + [um 2.0]}]} {$x < $nfet_right - [um 1.0]} {incr x [um 10.0]} {
        via_stack $x $nfet_ring_bottom 1 2
    }
    for {set x [expr {$rows_x + [um 1.0]}]} {$x < $pfet_right - [um 1.0]} {incr x [um 10.0]} {
        via_stack $x $pfet_ring_top 1 2
    }
    via_stack [expr {$edge_x - [um 1.0]}] $rail_y 2 3
    interface_pin vss $edge_x $rail_y right
    via_stack [expr {$edge_x - [um 1.0]}] $vdd_rail_y 2 3
    interface_pin vdd $edge_x $vdd_rail_y right
}

# CONTROL HALF SIZES
# One drawn unit a line: generator, finger width (um), length (um), fingers, units.
# A schematic device of m units may be drawn as fewer units of more fingers, since LVS
# merges parallel devices. M81 and M110 share the finger of the pump's M82, and M89 and
# M116 that of M90, with M81 and M89 narrower only in their finger width.
set ctl_sizes {
    M60  {nfet_01v8 4 2 1 2}
    M61  {nfet_01v8 4 2 1 2}
    M62  {pfet_01v8 6 2 2 1}
    M63  {pfet_01v8 6 2 2 3}
    M64  {pfet_01v8 6 2 1 1}
    M102 {nfet_01v8 4 2 1 2}
    M103 {pfet_01v8 6 2 2 1}
    M65  {pfet_01v8 2 0.15 1 1}
    M66  {pfet_01v8 2 0.15 1 1}
    M67  {nfet_01v8 1 0.15 1 1}
    M68  {nfet_01v8 1 0.15 1 1}
    M69  {pfet_01v8 2 0.15 1 1}
    M70  {nfet_01v8 1 0.15 1 1}
    M71  {pfet_01v8 4 0.15 1 1}
    M72  {nfet_01v8 2 0.15 1 1}
    M73  {pfet_01v8 2 0.15 1 1}
    M74  {pfet_01v8 2 0.15 1 1}
    M75  {nfet_01v8 2 0.15 1 1}
    M76  {nfet_01v8 9 0.15 1 5}
    M77  {nfet_01v8 9 0.15 1 1}
    M78  {nfet_01v8 0.5 1 2 21}
    M95  {nfet_01v8 5 0.15 1 8}
    M96  {pfet_01v8 6 2 2 1}
    M97  {nfet_01v8 1 2 1 1}
    M79  {nfet_01v8 4 0.15 1 4}
    M80  {nfet_01v8 4 0.15 1 4}
    M81  {pfet_01v8 20.75 0.5 4 1}
    M87  {pfet_01v8 7.5 0.35 4 2}
    M88  {pfet_01v8 7.5 0.35 4 2}
    M89  {nfet_01v8 12.55 0.8 2 1}
    M98  {pfet_01v8 6 2 2 2}
    M99  {nfet_01v8 0.5 1 2 2}
    M110 {pfet_01v8 21.5 0.5 4 8}
    M111 {nfet_01v8 1.6 2 1 1}
    M112 {nfet_01v8 4 0.15 1 1}
    M113 {nfet_01v8 4 0.15 1 1}
    M114 {nfet_01v8 4 0.15 1 1}
    M115 {nfet_01v8 4 0.15 1 1}
    M116 {nfet_01v8 12.8 0.8 2 8}
    M117 {pfet_01v8 2.4 2 1 1}
    M118 {pfet_01v8 8 0.15 1 1}
    M119 {pfet_01v8 8 0.15 1 1}
    M120 {pfet_01v8 8 0.15 1 1}
    M40  {nfet_01v8 0.5 1 2 20}
    M41  {nfet_01v8_lvt 5 0.5 2 2}
    M42  {nfet_01v8_lvt 5 0.5 2 2}
    M43  {pfet_01v8_lvt 4 1 2 2}
    M44  {pfet_01v8_lvt 4 1 2 2}
    M45  {nfet_01v8 0.5 1 2 1}
    M46  {pfet_01v8_lvt 4 1 2 1}
    M47  {pfet_01v8_lvt 4 1 2 20}
    M48  {pfet_01v8_lvt 5 0.5 4 2}
    M49  {pfet_01v8_lvt 5 0.5 4 2}
    M50  {nfet_01v8_lvt 4 1 2 2}
    M51  {nfet_01v8_lvt 4 1 2 2}
}

# Sides in um, array columns and rows, top plate first. The kit's MIM stops at 30 um a
# side, so the two large ones are arrays of four with the same total area, which LVS merges.
set ctl_capacitors {
    C2 {26 26 2 2 vbuf vss}
    C5 {25 25 2 2 tbias vss}
    C6 {22 22 1 1 pgate vss}
    C7 {16 16 1 1 ncas vss}
    C3 {5 5 1 1 ramp bottom}
    C4 {5 5 1 1 ramp vss}
}

# CONTROL HALF CONNECTIONS
# drain gate source body
set ctl_terminals {
    M60  {ipdvc ipdvc vss vss}
    M61  {pgate ipdvc vss vss}
    M62  {pgate pgate vdd vdd}
    M63  {ramp_src pgate vdd vdd}
    M64  {rep pgate vdd vdd}
    M102 {pgate_aux ipdvc vss vss}
    M103 {pgate_aux pgate_aux vdd vdd}
    M65  {or_m up vdd vdd}
    M66  {idle dn or_m vdd}
    M67  {idle up vss vss}
    M68  {idle dn vss vss}
    M69  {busy idle vdd vdd}
    M70  {busy idle vss vss}
    M71  {bottom busy vdd vdd}
    M72  {bottom busy vss vss}
    M73  {ramp idle ramp_src vdd}
    M74  {vss busy ramp_src vdd}
    M75  {ramp idle rep vss}
    M76  {rep rep vss vss}
    M77  {leg ramp clamp vss}
    M78  {clamp_tail tbias vss vss}
    M95  {clamp ncas clamp_tail vss}
    M96  {ncas pgate_aux vdd vdd}
    M97  {ncas ncas vss vss}
    M79  {leg up_g up_ref vss}
    M80  {leg dn_g dn_ref vss}
    M81  {up_ref up_ref vdd vdd}
    M87  {dn_ref dn_ref vdd vdd}
    M88  {dn_nref dn_ref vdd vdd}
    M89  {dn_nref dn_nref vss vss}
    M98  {tbias pgate_aux vdd vdd}
    M99  {tbias tbias vss vss}
    M110 {preset preset vdd vdd}
    M111 {preset ipdvc vss vss}
    M112 {up_ref idle preset vss}
    M118 {up_ref busy preset vdd}
    M113 {dn_ref idle preset vss}
    M119 {dn_ref busy preset vdd}
    M114 {dn_nref idle npreset vss}
    M116 {npreset npreset vss vss}
    M117 {npreset pgate_aux vdd vdd}
    M115 {leg idle preset vss}
    M120 {leg busy preset vdd}
    M40  {ntail tbias vss vss}
    M41  {na out ntail vss}
    M42  {vbuf vbuf ntail vss}
    M43  {na na vdd vdd}
    M44  {vbuf na vdd vdd}
    M45  {obias tbias vss vss}
    M46  {obias obias vdd vdd}
    M47  {ptail obias vdd vdd}
    M48  {pa out ptail ptail}
    M49  {vbuf vbuf ptail ptail}
    M50  {pa pa vss vss}
    M51  {vbuf pa vss vss}
}

# A first-metal point taken down to its metal3 track through a metal2 strap
proc ctl_drop {x y_from y_track} {
    via_stack $x $y_from 1 2
    paint_box metal2 [expr {$x - [um 0.15]}] $y_track [expr {$x + [um 0.15]}] $y_from
    via_stack $x $y_track 2 3
}

# ORDERS IN A ROW
proc ctl_units {device} {
    return [lindex [dict get $::ctl_sizes $device] 4]
}

# Outer devices split in halves around the centre devices, the right half mirrored.
proc ctl_centred {outer centre} {
    set left {}
    set right {}
    foreach device $outer {
        set count [ctl_units $device]
        set half [expr {$count / 2}]
        lappend left {*}[lrepeat $half $device]
        set right [concat [lrepeat [expr {$count - $half}] $device] $right]
    }
    set middle {}
    foreach device $centre {lappend middle {*}[lrepeat [ctl_units $device] $device]}
    return [concat $left $middle $right]
}

# Two devices of an even unit count each, as A B B A
proc ctl_cross {first second} {
    set half [expr {[ctl_units $first] / 2}]
    set order {}
    for {set index 0} {$index < $half} {incr index} {lappend order $first $second}
    for {set index 0} {$index < $half} {incr index} {lappend order $second $first}
    return $order
}

proc ctl_all {devices} {
    set order {}
    foreach device $devices {lappend order {*}[lrepeat [ctl_units $device] $device]}
    return $order
}

# A dummy of the device's own unit at each end
proc ctl_flanked {device order} {
    return [concat dummy:$device $order dummy:$device]
}

# Bands from the bottom up, each of segments side by side with their own ring: well type,
# body net, units left to right. A band's segments share its two routing channels.
proc ctl_bands {} {
    return [list \
        [list \
            [list n vss [ctl_flanked M78 [ctl_centred M78 M99]]] \
            [list n vss [ctl_flanked M40 [ctl_centred M40 M45]]]] \
        [list \
            [list p vdd [concat [ctl_flanked M110 [concat M81 [ctl_all M110]]] \
                [ctl_flanked M87 [ctl_cross M87 M88]]]] \
            [list p vdd [concat [ctl_flanked M43 [ctl_cross M43 M44]] \
                [ctl_flanked M47 [ctl_centred M47 M46]]]]] \
        [list \
            [list n vss [concat [ctl_flanked M41 [ctl_cross M41 M42]] \
                [ctl_flanked M50 [ctl_cross M50 M51]]]] \
            [list n vss [concat [ctl_flanked M60 [ctl_centred {M60 M61 M102} M111]] M97]]] \
        [list \
            [list n vss [ctl_flanked M116 [ctl_centred M116 M89]]] \
            [list n vss [concat [ctl_flanked M76 [ctl_centred M76 M77]] M75]] \
            [list p vdd {M74 M73}]] \
        [list \
            [list p vdd [ctl_all {M65 M66 M69 M71 M120 M119 M118}]] \
            [list n vss [ctl_all {M112 M113 M114 M115 M79 M80 M95 M67 M68 M70 M72}]]] \
        [list \
            [list p vdd [concat [ctl_flanked M63 [ctl_centred M63 {M62 M64}]] \
                [ctl_flanked M98 [ctl_centred M98 {M103 M96 M117}]]]] \
            [list p ptail [ctl_flanked M48 [ctl_cross M48 M49]]]]]
}

# The capacitors stand in columns beside the bands above this one, fed from its upper channel
set ctl_cap_band 1
set ctl_cap_columns {{C6 C7} {C5 C2}}

# The ramp devices share one band: M77 in its replica array with M75 beside it, then M73
# and the capacitors C4 and C3, whose plates are strapped straight up to the band's drain
# tracks. The ramp takes no spine, and one riser at the gate of M77 joins its two tracks, so
# the timing node stays short and clear of the bottom plate.
set ctl_row_caps {3 {C4 C3}}
set ctl_local_nets {ramp}

# These stand at the top of their row, so that the straps of the ramp and the references up
# to the channel stay short and run beside rep, ramp_src or leg only briefly. Row capacitors
# do the same.
set ctl_top_aligned {M73 M74 M75 M79 M80 M112 M113 M114 M115}

# The boost references are slow nodes that the pulse edges must not kick, so each gets an
# empty slot on either side, in channels and among spines, and their spines stand nearest
# the rows to keep their tracks short.
set ctl_quiet_nets {up_ref dn_ref dn_nref}

# The ramp and the bottom plate of C3 form the step capacitor, so a wire between them adds to
# C3 and moves the knee. In a channel the ramp sits beside a supply with an empty slot on each
# side and the bottom plate goes to the far end, and among the spines the bottom plate takes
# the one farthest from the rows. Under a row the ramp takes the track nearest the row, for
# the shortest gate drop to M77.
# The UP and DN drives (here up, up_g against dn, dn_g) take the first and the last slots, as
# under the pump half's rows (drive_order), each kept an empty slot from the nets between.
proc ctl_slots {nets {spines 0} {gates 0}} {
    set slots [drive_order [lsearch -all -inline -not -regexp $nets {^(ramp|bottom)$}]]
    set first [lsearch -exact -not [lmap net $slots {drive_side $net}] up]
    if {$first > 0} {set slots [linsert $slots $first ""]}
    set last [lsearch -exact [lmap net $slots {drive_side $net}] dn]
    if {$last > 0} {set slots [linsert $slots $last ""]}
    set ramp [expr {[lsearch -exact $nets ramp] >= 0}]
    set bottom [expr {[lsearch -exact $nets bottom] >= 0}]
    if {$spines} {
        set quiet [lsearch -all -inline -regexp $slots "^([join $::ctl_quiet_nets |])\$"]
        set slots [concat [lsearch -all -inline -not -regexp $slots "^([join $::ctl_quiet_nets |])\$"] $quiet]
        if {$bottom} {set slots [concat bottom {""} $slots]}
        if {$ramp} {lappend slots "" ramp}
    } elseif {$gates} {
        if {$ramp} {lappend slots "" ramp}
        if {$bottom} {set slots [concat bottom {""} $slots]}
    } else {
        if {$ramp} {
            set supply [lsearch -regexp $slots {^(vss|vdd)$}]
            set slots [linsert $slots [expr {$supply + 1}] "" ramp ""]
        }
        if {$bottom} {lappend slots "" bottom}
    }

    set spaced {}
    foreach net $slots {
        if {$net in $::ctl_quiet_nets} {
            if {[llength $spaced] && [lindex $spaced end] ne ""} {lappend spaced ""}
            lappend spaced $net ""
        } elseif {$net ne "" || [lindex $spaced end] ne ""} {
            lappend spaced $net
        }
    }
    return $spaced
}

# CONTROL HALF GEOMETRY
# All in um
set ctl_gap 0.7         ;# between units in a row
set ctl_pitch 1.0       ;# channel tracks
set ctl_spine_pitch 1.2 ;# spines and risers
set ctl_cap_gap 3.0
set ctl_rail 3.0

# UNITS OF THE TABLE
proc ctl_unit {device} {
    lassign [dict get $::ctl_sizes $device] generator width length fingers
    return [make_unit sky130_fd_pr__$generator [list w $width l $length nf $fingers m 1 guard 0 topc 0 botc 1]]
}

# The generator leaves metal4 stubs on the lower edge of a capacitor: over the via3 strip
# they reach the bottom plate, elsewhere the top plate of their column. An array joins its
# columns only through these stubs.
proc ctl_cap_stubs {unit} {
    set path [dict get $unit cell].mag
    set cuts [mag_rects $path {via3}]
    set shapes [mag_rects $path {metal4}]
    set lowest [lindex [bounds $shapes] 1]
    set stubs {}
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        if {$y1 != $lowest || $x2 - $x1 > [um 1.0]} {continue}
        set kind top
        foreach cut $cuts {
            lassign $cut cx1 - cx2
            if {$cx1 < $x2 && $x1 < $cx2} {set kind bottom}
        }
        lappend stubs [list $kind $x1 $y1 $x2]
    }
    return $stubs
}

proc ctl_via2 {x y} {
    paint_centered metal2 $x $y [um 0.28] [um 0.46]
    paint_centered via2 $x $y [um 0.28] [um 0.28]
}

# Nets a band needs under it (gates, and the bodies for its rings) and over it (sources, drains)
proc ctl_channel_nets {band} {
    set below {}
    set above {}
    foreach segment $band {
        lassign $segment well body order
        if {[lsearch -exact $below $body] < 0} {lappend below $body}
        foreach item $order {
            if {[string match dummy:* $item]} {continue}
            lassign [dict get $::ctl_terminals $item] drain gate source
            if {[lsearch -exact $below $gate] < 0} {lappend below $gate}
            foreach net [list $source $drain] {
                if {[lsearch -exact $above $net] < 0} {lappend above $net}
            }
        }
    }
    return [list $below $above]
}

proc ctl_extend {spans key x} {
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
    return $spans
}

# PDVC AND BUFFER HALF
proc draw_pdvc_pump_ctl {} {
    global ctl_gap ctl_pitch ctl_spine_pitch ctl_cap_gap ctl_rail ctl_cap_band
    set bands [ctl_bands]

    # UNITS AND CHANNELS
    foreach band $bands {
        foreach segment $band {
            foreach item [lindex $segment 2] {ctl_unit [string map {dummy: {}} $item]}
        }
    }
    set capacitors {}
    dict for {name spec} $::ctl_capacitors {
        lassign $spec width length across down
        dict set capacitors $name [make_unit sky130_fd_pr__cap_mim_m3_1 [list w $width l $length nx $across ny $down]]
    }
    set band_channels {}
    foreach band $bands {lappend band_channels [ctl_channel_nets $band]}
    set cap_nets {}
    foreach name [concat {*}$::ctl_cap_columns] {
        foreach net [lrange [dict get $::ctl_capacitors $name] 4 5] {
            if {[lsearch -exact $cap_nets $net] < 0} {lappend cap_nets $net}
        }
    }
    dict for {band names} $::ctl_row_caps {
        set nets [lindex $band_channels $band 1]
        foreach name $names {
            foreach net [lrange [dict get $::ctl_capacitors $name] 4 5] {
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
        }
        lset band_channels $band 1 $nets
    }
    set cap_channel [lindex $band_channels $ctl_cap_band]
    foreach net $cap_nets {
        if {$net in $::ctl_local_nets} {continue}
        if {[lsearch -exact [lindex $cap_channel 1] $net] < 0} {lset cap_channel 1 end+1 $net}
    }
    lset band_channels $ctl_cap_band $cap_channel

    set channels [concat {*}$band_channels]

    # SPINES
    # A net that leaves its channel, reaches a pin or a plate runs on its own metal4 spine.
    set uses [dict create]
    foreach nets $channels {
        foreach net $nets {dict incr uses $net}
    }
    set spined [concat $::interface_nets ipdvc]
    dict for {net count} $uses {
        if {$count > 1 && [lsearch -exact $spined $net] < 0} {lappend spined $net}
    }
    foreach net $cap_nets {
        if {[lsearch -exact $spined $net] < 0} {lappend spined $net}
    }
    set spined [lsearch -all -inline -not -regexp $spined "^([join $::ctl_local_nets |])\$"]
    set spine_x [dict create]
    set x [um 3.0]
    foreach net [ctl_slots $spined 1] {
        if {$net ne ""} {dict set spine_x $net $x}
        incr x [um $ctl_spine_pitch]
    }
    set rows_x [expr {$x + [um 3.0]}]

    load pdvc_pump_ctl -silent
    box values 0 0 0 0

    set spans [dict create]
    set track_y [dict create]
    set pin_y [dict create]
    set right_x $rows_x
    set cursor [expr {[um $ctl_rail] + [um 1.0]}]

    # BANDS
    set band_index 0
    set serial 0
    set free {}
    foreach band $bands band_nets $band_channels {
        lassign $band_nets below above

        # channel of gates
        set gate_tracks [dict create]
        set index 0
        foreach net [ctl_slots $below 0 1] {
            if {$net ne ""} {dict set gate_tracks $net [expr {$cursor + [um 0.6] + $index * [um $ctl_pitch]}]}
            incr index
        }
        set ring_y1 [expr {$cursor + [um 1.2] + ($index - 1) * [um $ctl_pitch] + [um 1.2]}]
        set row_y [expr {$ring_y1 + [um 1.4]}]

        # placement
        set height 0
        foreach segment $band {
            foreach item [lindex $segment 2] {
                lassign [dict get [ctl_unit [string map {dummy: {}} $item]] bbox] - uy1 - uy2
                set height [expr {max($height, $uy2 - $uy1)}]
            }
        }
        if {[dict exists $::ctl_row_caps $band_index]} {
            foreach name [dict get $::ctl_row_caps $band_index] {
                lassign [dict get $capacitors $name bbox] - ky1 - ky2
                set height [expr {max($height, $ky2 - $ky1)}]
            }
        }
        set x $rows_x
        set segments {}
        foreach segment $band {
            lassign $segment well body order
            set placed {}
            set start $x
            foreach item $order {
                set device [string map {dummy: {}} $item]
                if {[lindex [dict get $::ctl_terminals $device] 3] ne $body} {
                    error "$device has its body on [lindex [dict get $::ctl_terminals $device] 3], not on $body"
                }
                set unit [ctl_unit $device]
                lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
                set name [expr {$item eq $device ? "${device}_$serial" : "dummy_$serial"}]
                set y [expr {$row_y - $uy1}]
                if {$device in $::ctl_top_aligned} {set y [expr {$row_y + $height - $uy2}]}
                lappend placed [list $item [place_unit $unit $name [expr {$x - $ux1}] $y]]
                set x [expr {$x + $ux2 - $ux1 + [um $ctl_gap]}]
                incr serial
            }
            set ring_x1 [expr {$start - [um 1.2]}]
            set ring_x2 [expr {$x - [um $ctl_gap] + [um 1.2]}]
            lappend segments [list $well $body $placed $ring_x1 $ring_x2]
            set right_x [expr {max($right_x, $ring_x2 + [um 1.0])}]
            set x [expr {$ring_x2 + [um 4.0] + [um 1.2]}]
        }

        # capacitors in the row
        set row_caps {}
        set band_right 0
        if {[dict exists $::ctl_row_caps $band_index]} {
            set x [expr {$x - [um 2.2]}]
            foreach name [dict get $::ctl_row_caps $band_index] {
                set unit [dict get $capacitors $name]
                lassign [dict get $unit bbox] kx1 ky1 kx2 ky2
                set y [expr {$row_y + $height - $ky2}]
                lappend row_caps [list $name $unit [place_unit $unit $name [expr {$x - $kx1}] $y] \
                    [expr {$x - $kx1}] $y]
                set x [expr {$x + $kx2 - $kx1 + [um 2.0]}]
            }
            set band_right $x
            set right_x [expr {max($right_x, $x)}]
        }
        set ring_y2 [expr {$row_y + $height + [um 1.0]}]
        lappend free [list [expr {$ring_y1 + [um 1.5]}] [expr {$ring_y2 - [um 1.5]}]]

        # channel of sources and drains
        set base [expr {$ring_y2 + [um 0.8]}]
        set drain_tracks [dict create]
        set index 0
        foreach net [ctl_slots $above] {
            if {$net ne ""} {dict set drain_tracks $net [expr {$base + [um 0.6] + $index * [um $ctl_pitch]}]}
            incr index
        }
        set cursor [expr {$base + [um 1.2] + ($index - 1) * [um $ctl_pitch] + [um 0.6]}]
        if {$band_index == $ctl_cap_band} {
            set cap_tracks $drain_tracks
            set cap_floor $cursor
            set narrow_right $rows_x
        } elseif {$band_index > $ctl_cap_band} {
            foreach segment $segments {set narrow_right [expr {max($narrow_right, [lindex $segment 4])}]}
            set narrow_right [expr {max($narrow_right, $band_right)}]
        }

        foreach segment $segments {
            lassign $segment well body placed ring_x1 ring_x2

            # ring
            if {$well eq "n"} {
                guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
            } else {
                nwell_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
            }
            set y [dict get $gate_tracks $body]
            ctl_drop $ring_x1 $ring_y1 $y
            set key [list $band_index gate $body]
            dict set track_y $key $y
            set spans [ctl_extend $spans $key $ring_x1]

            # gates
            foreach entry $placed {
                lassign $entry item device
                set pads [dict get $device pads]
                lassign [bounds $pads] px1 py1 px2 py2
                if {[string match dummy:* $item]} {
                    tie_dummy $device
                    set gate $body
                } else {
                    set gate [lindex [dict get $::ctl_terminals $item] 1]
                    paint_box metal1 $px1 $py1 $px2 $py2
                }
                set gx [expr {($px1 + $px2) / 2}]
                set via_y [expr {$py1 - [um 0.45]}]
                paint_box metal1 [expr {$gx - [um 0.15]}] $via_y [expr {$gx + [um 0.15]}] $py2
                set y [dict get $gate_tracks $gate]
                ctl_drop $gx $via_y $y
                set key [list $band_index gate $gate]
                dict set track_y $key $y
                set spans [ctl_extend $spans $key $gx]
            }

            # sources and drains
            foreach entry $placed {
                lassign $entry item device
                if {[string match dummy:* $item]} {continue}
                lassign [dict get $::ctl_terminals $item] drain - source
                set index 0
                foreach column [dict get $device columns] {
                    set net [expr {$index % 2 ? $drain : $source}]
                    set y [dict get $drain_tracks $net]
                    column_end_strap $column $y 1.0
                    set cx [center_x $column]
                    ctl_via2 $cx $y
                    set key [list $band_index drain $net]
                    dict set track_y $key $y
                    set spans [ctl_extend $spans $key $cx]
                    incr index
                }
            }
        }

        # capacitor plates up to the drain tracks
        foreach entry $row_caps {
            lassign $entry name unit cap cap_x cap_y
            lassign [dict get $::ctl_capacitors $name] - - across down top_net bottom_net
            if {$across * $down > 1} {error "$name: only a single capacitor can stand in a row"}
            lassign [dict get $cap top] tx1 - - ty2
            set sx [expr {$tx1 + [um 1.0]}]
            set plates [list $top_net $sx [expr {$ty2 - [um 1.0]}] [um 1.0]]
            foreach stub [ctl_cap_stubs $unit] {
                lassign $stub kind stub_x1 stub_y1 stub_x2
                if {$kind ne "bottom"} {continue}
                lassign [dict get $cap bbox] - - - cap_top
                lappend plates $bottom_net [expr {($stub_x1 + $stub_x2) / 2 + $cap_x}] \
                    [expr {$cap_top - [um 1.0]}] [expr {$stub_x2 - $stub_x1}]
            }
            foreach {net px py width} $plates {
                set y [dict get $drain_tracks $net]
                paint_box metal4 [expr {$px - $width / 2}] $py [expr {$px + $width / 2}] $y
                via_stack $px $y 3 4
                set key [list $band_index drain $net]
                dict set track_y $key $y
                set spans [ctl_extend $spans $key $px]
            }
        }
        incr band_index
    }

    # Pins of the interface sit over the band bodies, where the spine field has no tracks.
    set places {}
    foreach span $free {
        lassign $span low high
        for {set y $low} {$y <= $high} {incr y [um 4.0]} {lappend places $y}
    }
    set middle [lrange $::interface_nets 1 end-1]
    set last [expr {[llength $middle] - 1}]
    if {[llength $places] <= $last} {error "too few places for the interface pins"}
    set index 0
    foreach net $middle {
        set pick [expr {int(round($index * ([llength $places] - 1) / double($last)))}]
        dict set pin_y $net [lindex $places $pick]
        incr index
    }

    # CAPACITORS
    # Each column has a metal4 riser for every net on its left, from the channel over the
    # capacitor band up to a metal3 jog under each capacitor, where the plate stubs land.
    set x [expr {$narrow_right + [um 2.5]}]
    set cap_top $cap_floor
    foreach column $::ctl_cap_columns {
        set nets {}
        foreach name $column {
            foreach net [lrange [dict get $::ctl_capacitors $name] 4 5] {
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
        }
        set riser [dict create]
        set riser_top [dict create]
        foreach net [ctl_slots $nets] {
            if {$net ne ""} {dict set riser $net $x}
            incr x [um $ctl_spine_pitch]
        }
        incr x [um 1.5]
        set y [expr {$cap_floor + [um 1.0]}]
        set width 0
        foreach name $column {
            lassign [dict get $::ctl_capacitors $name] - - - - top_net bottom_net
            set unit [dict get $capacitors $name]
            lassign [dict get $unit bbox] kx1 ky1 kx2 ky2
            lassign [dict get $unit bottom] - by1
            if {$top_net in $::ctl_local_nets || $bottom_net in $::ctl_local_nets} {
                error "$name: a capacitor on a local net must stand in its row"
            }
            set jog [dict create $bottom_net [expr {$y + [um 0.5]}] $top_net [expr {$y + [um 1.5]}]]
            set cap_x [expr {$x - $kx1}]
            set cap_y [expr {$y + [um 3.0] - $by1}]
            set cap [place_unit $unit $name $cap_x $cap_y]
            lassign [dict get $cap top] tx1 ty1
            set width [expr {max($width, $kx2 - $kx1)}]
            set reach [dict create]

            # top plate and generator stubs down to the jogs
            set sx [expr {$tx1 + [um 1.0]}]
            set jog_y [dict get $jog $top_net]
            paint_box metal4 [expr {$sx - [um 0.5]}] $jog_y [expr {$sx + [um 0.5]}] [expr {$ty1 + [um 1.0]}]
            via_stack $sx $jog_y 3 4
            dict set reach $top_net $sx
            foreach stub [ctl_cap_stubs $unit] {
                lassign $stub kind stub_x1 stub_y1 stub_x2
                set net [expr {$kind eq "top" ? $top_net : $bottom_net}]
                set jog_y [dict get $jog $net]
                set sx [expr {($stub_x1 + $stub_x2) / 2 + $cap_x}]
                paint_box metal4 [expr {$stub_x1 + $cap_x}] $jog_y [expr {$stub_x2 + $cap_x}] \
                    [expr {$stub_y1 + $cap_y + [um 0.1]}]
                via_stack $sx $jog_y 3 4
                if {![dict exists $reach $net] || $sx > [dict get $reach $net]} {dict set reach $net $sx}
            }

            # jogs to the risers
            dict for {net jog_y} $jog {
                set rx [dict get $riser $net]
                paint_box metal3 [expr {$rx - [um 0.3]}] [expr {$jog_y - [um 0.25]}] \
                    [expr {[dict get $reach $net] + [um 0.3]}] [expr {$jog_y + [um 0.25]}]
                via_stack $rx $jog_y 3 4
                dict set riser_top $net $jog_y
            }
            set y [expr {[lindex [dict get $cap bbox] 3] + [um 1.0]}]
        }

        # risers down to the channel
        dict for {net rx} $riser {
            set track [dict get $cap_tracks $net]
            paint_box metal4 [expr {$rx - [um 0.3]}] [expr {$track - [um 0.3]}] \
                [expr {$rx + [um 0.3]}] [expr {[dict get $riser_top $net] + [um 0.3]}]
            via_stack $rx $track 3 4
            set key [list $ctl_cap_band drain $net]
            dict set track_y $key $track
            set spans [ctl_extend $spans $key $rx]
        }
        set cap_top [expr {max($cap_top, $y)}]
        set x [expr {$x + $width + [um $ctl_cap_gap]}]
    }
    set right_x [expr {max($right_x, $x - [um $ctl_cap_gap] + [um 1.0])}]
    set cap_top [expr {max($cap_top, $cursor)}]

    # LOCAL RISERS
    foreach net $::ctl_local_nets {
        set keys [lsearch -all -inline -index end [dict keys $spans] $net]
        set gates [lsort -integer [lmap key $keys {
            expr {[lindex $key 1] eq "gate" ? [lindex [dict get $spans $key] 0] : [continue]}}]]
        set riser_x [lindex $gates 0]
        set ys {}
        foreach key $keys {
            set spans [ctl_extend $spans $key $riser_x]
            lappend ys [dict get $track_y $key]
            via_stack $riser_x [dict get $track_y $key] 3 4
        }
        paint_box metal4 [expr {$riser_x - [um 0.3]}] [expr {[tcl::mathfunc::min {*}$ys] - [um 0.3]}] \
            [expr {$riser_x + [um 0.3]}] [expr {[tcl::mathfunc::max {*}$ys] + [um 0.3]}]
    }

    # TRACKS
    set spine_low [dict create]
    set spine_high [dict create]
    dict for {key span} $spans {
        set net [lindex $key end]
        set y [dict get $track_y $key]
        lassign $span low high
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set low [expr {min($low, $sx)}]
            via_stack $sx $y 3 4
            if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {dict set spine_low $net $y}
            if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {dict set spine_high $net $y}
        }
        paint_box metal3 [expr {$low - [um 0.3]}] [expr {$y - [um 0.25]}] \
            [expr {$high + [um 0.3]}] [expr {$y + [um 0.25]}]
    }

    # RAILS
    set top [expr {$cap_top + [um 1.0] + [um $ctl_rail]}]
    set rail [um $ctl_rail]
    paint_box metal2 0 0 $right_x $rail
    paint_box metal2 0 [expr {$top - $rail}] $right_x $top
    dict set pin_y vss [expr {$rail / 2}]
    dict set pin_y vdd [expr {$top - $rail / 2}]
    dict set spine_low vss [um 0.4]
    dict set spine_high vdd [expr {$top - [um 0.4]}]
    foreach net {vss vdd} {
        set y [dict get $pin_y $net]
        foreach offset {-0.8 0 0.8} {
            via_stack [dict get $spine_x $net] [expr {$y + [um $offset]}] 2 4
            via_stack [um 1.0] [expr {$y + [um $offset]}] 2 3
        }
    }

    # PINS
    foreach net $::interface_nets {
        set y [dict get $pin_y $net]
        set sx [dict get $spine_x $net]
        paint_box metal3 0 [expr {$y - [um 0.6]}] [expr {$sx + [um 0.3]}] [expr {$y + [um 0.6]}]
        via_stack $sx $y 3 4
        interface_pin $net 0 $y left
        if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {dict set spine_low $net $y}
        if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {dict set spine_high $net $y}
    }
    set sx [dict get $spine_x ipdvc]
    dict set spine_high ipdvc $top
    port_label ipdvc metal4 [expr {$sx - [um 0.3]}] [expr {$top - [um 1.0]}] [expr {$sx + [um 0.3]}] $top 11

    # SPINES ON METAL4
    dict for {net sx} $spine_x {
        paint_box metal4 [expr {$sx - [um 0.3]}] [expr {[dict get $spine_low $net] - [um 0.3]}] \
            [expr {$sx + [um 0.3]}] [expr {[dict get $spine_high $net] + [um 0.3]}]
    }

    writeall force pdvc_pump_ctl
}

# TOP CELL
# Labels of a saved cell: a list of {name layer x1 y1 x2 y2}.
proc cell_labels {cell} {
    writeall force $cell
    set labels {}
    set handle [open $cell.mag r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            lappend labels [list $name $layer $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $labels
}

proc cell_bbox {cell} {
    load $cell -silent
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

proc label_rect {labels name layer} {
    foreach label $labels {
        if {[lindex $label 0] eq $name && [lindex $label 1] eq $layer} {return [lrange $label 2 5]}
    }
    error "no $layer label $name"
}

proc label_layer {labels name} {
    foreach label $labels {
        if {[lindex $label 0] eq $name && [string match metal* [lindex $label 1]]} {return [lindex $label 1]}
    }
    error "no label $name on metal"
}

proc pin_center {labels name} {
    lassign [label_rect $labels $name metal3] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2}]
}

# Straps between the halves: metal3 out of each pin and a metal4 jog in the gap. Returns the
# first order and offset of the right half that keep unequal nets' metal3 apart.
proc plan_straps {left_y right_y jog_x0 pitch} {
    set nets $::interface_nets
    set clearance [um 1.6]
    foreach shift_um {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 8 -8 10 -10 12 -12 16 -16 20 -20} {
        set shift [um $shift_um]
        foreach order [list $nets [lreverse $nets]] {
            set jog [dict create]
            set x $jog_x0
            foreach net $order {dict set jog $net $x; incr x $pitch}
            set clear 1
            foreach a $nets {
                foreach b $nets {
                    if {$a eq $b} {continue}
                    # the left piece of a against the right piece of b
                    set ya [dict get $left_y $a]
                    set yb [expr {[dict get $right_y $b] + $shift}]
                    if {[dict get $jog $b] < [dict get $jog $a] && abs($ya - $yb) < $clearance} {set clear 0}
                    if {abs($ya - [dict get $left_y $b]) < $clearance} {set clear 0}
                    if {abs([dict get $right_y $a] - [dict get $right_y $b]) < $clearance} {set clear 0}
                }
            }
            if {$clear} {return [list $jog $shift]}
        }
    }
    error "no clear strap plan between the halves"
}

proc draw_pdvc_pump {} {
    global interface_nets
    draw_pdvc_pump_out
    draw_pdvc_pump_ctl
    set out_labels [cell_labels pdvc_pump_out]
    set ctl_labels [cell_labels pdvc_pump_ctl]
    lassign [cell_bbox pdvc_pump_out] ax1 ay1 ax2 ay2
    lassign [cell_bbox pdvc_pump_ctl] bx1 by1 bx2 by2

    # PLACEMENT
    # The right half sits a gap away with its vss rail level with the left one, then moves up
    # or down until no two straps meet.
    set gap [um 20.0]
    set jog_pitch [um 1.4]
    set left_y [dict create]
    set right_y [dict create]
    foreach net $interface_nets {
        dict set left_y $net [pin_center $out_labels $net]
        dict set right_y $net [expr {[pin_center $ctl_labels $net] - [pin_center $ctl_labels vss] \
            + [pin_center $out_labels vss]}]
    }
    set jog_x0 [expr {$ax2 + ($gap - [llength $interface_nets] * $jog_pitch) / 2}]
    lassign [plan_straps $left_y $right_y $jog_x0 $jog_pitch] jog shift
    set right_x [expr {$ax2 + $gap - $bx1}]
    set right_dy [expr {[pin_center $out_labels vss] - [pin_center $ctl_labels vss] + $shift}]

    load pdvc_pump -silent
    box values 0 0 0 0
    getcell pdvc_pump_out child 0 0 parent 0 0
    identify pump
    box values $right_x $right_dy $right_x $right_dy
    getcell pdvc_pump_ctl child 0 0 parent $right_x $right_dy
    identify control

    # STRAPS
    set edge_left $ax2
    set edge_right [expr {$bx1 + $right_x}]
    set half [um 0.6]
    foreach net $interface_nets {
        set y1 [dict get $left_y $net]
        set y2 [expr {[dict get $right_y $net] + $shift}]
        set x [dict get $jog $net]
        paint_box metal3 [expr {$edge_left - [um 1.0]}] [expr {$y1 - $half}] [expr {$x + [um 0.3]}] [expr {$y1 + $half}]
        paint_box metal3 [expr {$x - [um 0.3]}] [expr {$y2 - $half}] [expr {$edge_right + [um 1.0]}] [expr {$y2 + $half}]
        if {$y1 != $y2} {
            via_stack $x $y1 3 4
            via_stack $x $y2 3 4
            paint_box metal4 [expr {$x - [um 0.3]}] $y1 [expr {$x + [um 0.3]}] $y2
        }
    }

    # SUPPLIES
    # The rails also join in metal2, 3 um wide, which the straps leave free in the gap.
    set rail_half [um 1.5]
    set riser_x [expr {$edge_left + [um 2.0]}]
    foreach net {vss vdd} {
        set y1 [dict get $left_y $net]
        set y2 [expr {[dict get $right_y $net] + $shift}]
        paint_box metal2 [expr {$edge_left - [um 1.0]}] [expr {$y1 - $rail_half}] \
            [expr {$riser_x + $rail_half}] [expr {$y1 + $rail_half}]
        paint_box metal2 [expr {$riser_x - $rail_half}] [expr {min($y1, $y2) - $rail_half}] \
            [expr {$riser_x + $rail_half}] [expr {max($y1, $y2) + $rail_half}]
        paint_box metal2 [expr {$riser_x - $rail_half}] [expr {$y2 - $rail_half}] \
            [expr {$edge_right + [um 1.0]}] [expr {$y2 + $rail_half}]
    }

    # PORTS
    set ports {up up_b dn dn_b en ipump ipdvc out vint vdd vss}
    set index 1
    foreach net $ports {
        if {$net in $interface_nets} {
            set y [dict get $left_y $net]
            port_label $net metal3 [expr {$edge_left + [um 0.5]}] [expr {$y - $half}] \
                [expr {$edge_left + [um 1.5]}] [expr {$y + $half}] $index
        } elseif {$net eq "ipdvc"} {
            set layer [label_layer $ctl_labels ipdvc]
            lassign [label_rect $ctl_labels ipdvc $layer] x1 y1 x2 y2
            port_label $net $layer [expr {$x1 + $right_x}] [expr {$y1 + $right_dy}] \
                [expr {$x2 + $right_x}] [expr {$y2 + $right_dy}] $index
        } else {
            lassign [label_rect $out_labels $net metal3] x1 y1 x2 y2
            port_label $net metal3 $x1 $y1 $x2 $y2 $index
        }
        incr index
    }
}

# CELLS
set unit_count 0
switch $top_cell {
    pdvc_pump_out {
        draw_pdvc_pump_out
    }
    pdvc_pump_ctl {
        draw_pdvc_pump_ctl
    }
    pdvc_pump {
        draw_pdvc_pump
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
