# UNIT SIZES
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
    M76  {nfet_01v8 5 0.5 6 5}
    M77  {nfet_01v8 5 0.5 6 1}
    M78  {nfet_01v8 0.5 1 2 21}
    M95  {nfet_01v8 5 0.15 1 8}
    M96  {pfet_01v8 6 2 2 1}
    M97  {nfet_01v8 1 2 1 1}
    M79  {nfet_01v8 4 0.15 1 4}
    M80  {nfet_01v8 4 0.15 1 4}
    M81  {pfet_01v8 20.75 0.5 4 1}
    M87  {pfet_01v8 7.5 0.35 4 2}
    M88  {pfet_01v8 7.5 0.35 4 2}
    M89  {nfet_01v8 7.85 0.5 2 1}
    M98  {pfet_01v8 6 2 2 2}
    M99  {nfet_01v8 0.5 1 2 2}
    M110 {pfet_01v8 21.5 0.5 4 8}
    M111 {nfet_01v8 1.6 2 1 1}
    M112 {nfet_01v8 4 0.15 1 1}
    M113 {nfet_01v8 4 0.15 1 1}
    M114 {nfet_01v8 4 0.15 1 1}
    M115 {nfet_01v8 4 0.15 1 1}
    M116 {nfet_01v8 8 0.5 2 8}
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

# CONNECTIONS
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
            [list n vss [ctl_flanked M76 [ctl_centred M76 M77]]] \
            [list n vss [ctl_flanked M116 [ctl_centred M116 M89]]]] \
        [list \
            [list n vss [ctl_all {M67 M68 M70 M72 M75 M112 M113 M114 M115 M79 M80 M95}]] \
            [list p vdd [ctl_all {M65 M66 M69 M71 M73 M74 M118 M119 M120}]]] \
        [list \
            [list p vdd [concat [ctl_flanked M63 [ctl_centred M63 {M62 M64}]] \
                [ctl_flanked M98 [ctl_centred M98 {M103 M96 M117}]]]] \
            [list p ptail [ctl_flanked M48 [ctl_cross M48 M49]]]]]
}

# The capacitors stand in columns beside the bands above this one, fed from its upper channel
set ctl_cap_band 1
set ctl_cap_columns {{C6 C7 C3 C4} {C5 C2}}

# The ramp and the bottom plate of C3 form the step capacitor, so a wire between them adds to
# C3 and moves the knee. In a channel the ramp sits beside a supply with an empty slot on each
# side and the bottom plate goes to the far end. Among the spines the ramp takes the one
# nearest the rows, for the shortest tracks, and the bottom plate the farthest.
proc ctl_slots {nets {spines 0}} {
    set slots [lsearch -all -inline -not -regexp $nets {^(ramp|bottom)$}]
    set ramp [expr {[lsearch -exact $nets ramp] >= 0}]
    set bottom [expr {[lsearch -exact $nets bottom] >= 0}]
    if {$spines} {
        if {$bottom} {set slots [concat bottom {""} $slots]}
        if {$ramp} {lappend slots "" ramp}
        return $slots
    }
    if {$ramp} {
        set supply [lsearch -regexp $slots {^(vss|vdd)$}]
        set slots [linsert $slots [expr {$supply + 1}] "" ramp ""]
    }
    if {$bottom} {lappend slots "" bottom}
    return $slots
}

# GEOMETRY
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

# Via1 stops short of the column ends inside a column widened to the via, because a
# full-length via leaves the last cut without its end enclosure at some column lengths.
proc ctl_column_strap {column y} {
    lassign $column x1 y1 x2 y2
    set center [expr {($x1 + $x2) / 2}]
    paint_box metal1 [expr {$center - [um 0.13]}] $y1 [expr {$center + [um 0.13]}] $y2
    paint_box via1 [expr {$center - [um 0.13]}] [expr {$y1 + [um 0.1]}] \
        [expr {$center + [um 0.13]}] [expr {$y2 - [um 0.1]}]
    paint_box metal2 [expr {$center - [um 0.13]}] $y1 [expr {$center + [um 0.13]}] [expr {max($y, $y2)}]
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
    dict for {name spec} $::ctl_capacitors {
        foreach net [lrange $spec 4 5] {
            if {[lsearch -exact $cap_nets $net] < 0} {lappend cap_nets $net}
        }
    }
    set cap_channel [lindex $band_channels $ctl_cap_band]
    foreach net $cap_nets {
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
        foreach net [ctl_slots $below] {
            if {$net ne ""} {dict set gate_tracks $net [expr {$cursor + [um 0.6] + $index * [um $ctl_pitch]}]}
            incr index
        }
        set ring_y1 [expr {$cursor + [um 1.2] + ($index - 1) * [um $ctl_pitch] + [um 1.2]}]
        set row_y [expr {$ring_y1 + [um 1.4]}]

        # placement
        set height 0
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
                lappend placed [list $item [place_unit $unit $name [expr {$x - $ux1}] [expr {$row_y - $uy1}]]]
                set x [expr {$x + $ux2 - $ux1 + [um $ctl_gap]}]
                set height [expr {max($height, $uy2 - $uy1)}]
                incr serial
            }
            set ring_x1 [expr {$start - [um 1.2]}]
            set ring_x2 [expr {$x - [um $ctl_gap] + [um 1.2]}]
            lappend segments [list $well $body $placed $ring_x1 $ring_x2]
            set right_x [expr {max($right_x, $ring_x2 + [um 1.0])}]
            set x [expr {$ring_x2 + [um 4.0] + [um 1.2]}]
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
            via_stack $ring_x1 $ring_y1 1 2
            paint_box metal2 [expr {$ring_x1 - [um 0.15]}] $y [expr {$ring_x1 + [um 0.15]}] $ring_y1
            via_stack $ring_x1 $y 2 3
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
                via_stack $gx $via_y 1 2
                paint_box metal1 [expr {$gx - [um 0.15]}] $via_y [expr {$gx + [um 0.15]}] $py2
                set y [dict get $gate_tracks $gate]
                paint_box metal2 [expr {$gx - [um 0.15]}] $y [expr {$gx + [um 0.15]}] $via_y
                via_stack $gx $y 2 3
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
                    ctl_column_strap $column $y
                    set cx [center_x $column]
                    ctl_via2 $cx $y
                    set key [list $band_index drain $net]
                    dict set track_y $key $y
                    set spans [ctl_extend $spans $key $cx]
                    incr index
                }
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
