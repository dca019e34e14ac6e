source [file join [file dirname [file normalize [info script]]] common.tcl]

# SIZE TABLE

set kinds {
    switch nfet
    well_track nfet
    well_hold nfet
    ramp nfet
    bottom_first nfet
    bottom_hold nfet
    top_charge pfet
    pass pfet
    pass_follow nfet
    pass_start nfet
    pass_off pfet
    gate_off nfet
    logic_n nfet
    logic_p pfet
    driver_n nfet
    driver_p pfet
    delay nfet
    boost mim
}

# sizes this generator draws, um: one finger, and a square-ish MIM
set finger_width {0.42 4.0}
set finger_length {0.15 4.0}
set mim_side {6.0 20.0}      ;# a smaller plate would not span the channel

proc read_sizes {path} {
    global kinds finger_width finger_length mim_side
    set sizes [dict create]
    foreach {where fields} [table_rows $path "size table" {group device w l nf}] {
        lassign $fields group device w l nf
        size_row $sizes $where $group $device $w $l
        if {$nf ne "1"} {
            error "$where: group '$group' has '$nf' fingers; the layout draws exactly 1"
        }
        if {$device eq "mim"} {
            lassign $mim_side low high
            foreach name {w l} value [list $w $l] {
                if {$value < $low || $value > $high} {
                    error "$where: $name = [format %g $value] um of the boost capacitor is outside\
                        [format %g $low] to [format %g $high] um"
                }
            }
        } else {
            foreach name {w l} value [list $w $l] range [list $finger_width $finger_length] {
                lassign $range low high
                if {$value < $low || $value > $high} {
                    error "$where: $name = [format %g $value] um of group '$group' is outside\
                        [format %g $low] to [format %g $high] um"
                }
            }
        }
        if {![on_grid $w] || ![on_grid $l]} {
            error "$where: w and l must lie on the 0.005 um grid"
        }
        dict set sizes $group [dict create kind $device w $w l $l nf 1]
    }
    all_groups $sizes $path
    return $sizes
}

# CIRCUIT

set ports {IN OUT TRK VDD VSS}
set probed {gate top bot pgate well hold1 track2 hold3 track4 hold5 track6 hold7}

# RULES

set pad_gap 0.50        ;# right column to the gate contact beside it
set device_gap 0.50     ;# gate contact to the next device's left column
set tap_gap 0.30        ;# tap band to the diffusion of a device
set ndiff_well 0.34     ;# n diffusion to n well
set dnw_out 0.40        ;# n well ring beyond the deep n well
set dnw_in 1.03         ;# n well ring inside the deep n well
set dnw_space 4.50      ;# deep n well to any other n well
set track_pitch 0.46    ;# metal2 tracks of the channel
set track_width 0.20
set pin_width 0.26      ;# metal1 from a terminal to its track
set pin_space 0.40      ;# least distance of two pins on different nets
set cell_well 0.35      ;# the kit's p device cell draws its own n well this far past the diffusion

# DEVICES

# One finger upright, its two columns on the given nets and its gate
# contact beside the right column; sense 1 puts the contact above the
# diffusion, -1 below. The diffusion's edge away from the contact lies on y.
proc device {sizes group columns gate s0 y sense} {
    global pad_gap
    set strip [strip $sizes $group $columns [list $gate]]
    set half [dict get $strip half]
    set strip [place $strip $s0 1 [expr {$y + $sense * $half}] $sense]
    add_pad $strip $gate [expr {[column_s $strip 1] + $pad_gap}]
}

proc right_of {strip} {
    global device_gap
    expr {[lindex [pad_spot $strip] 0] + $device_gap}
}

# top of the gate contact's poly, or its bottom below a turned-down device
proc pad_reach {strip} {
    expr {[lindex [pad_spot $strip] 1] + [dict get $strip sense] * 0.165}
}

proc diffusion_reach {strip} {
    gate_edge $strip
}

# Pins of a drawn device: one for each column that is not on a rail, and
# the gate contact. Rail columns run in li to the band on their back side.
proc device_pins {strip rails y_rail} {
    set pins {}
    set k 0
    foreach net [dict get $strip columns] {
        set u [column_s $strip $k]
        if {[dict exists $rails $net]} {
            set v [expr {($y_rail - [dict get $strip v0]) * [dict get $strip sense]}]
            column_li $strip $k $v
        } else {
            set y [column_v $strip 1]
            via $u $y li m1
            lappend pins [list $net $u $y]
        }
        incr k
    }
    lassign [pad_spot $strip] u y
    lappend pins [list [lindex [dict get $strip pads] 0 0] $u $y]
    return $pins
}

# MIM

proc mim_cell {w l} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set made [cellname property $name parameters]
    if {[dict get $made w] != $w || [dict get $made l] != $l} {
        error "the kit's generator drew $name for a MIM of $w x $l um"
    }
    return $name
}

# CHANNEL

# Tracks by the left-edge rule: each net takes the lowest track whose last
# net ends far enough to its left. The spans include the via landings.
proc assign_tracks {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set tracks [dict create]
    foreach span $order {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $left - 0.5} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set tracks $net $track
    }
    return $tracks
}

# FLOORPLAN
# One row of n devices stands on the VSS band: the isolated well's devices
# in their deep n well on the left, then the substrate devices of the well
# and the bottom plate, the top plate's p devices in a well of their own,
# and the n half of the control chain. The p half of the chain hangs under
# the VDD band, each device over its partner. Every terminal that is not on
# a rail rises or drops in metal1 to its net's metal2 track in the channel
# between the rows. The boost capacitor lies over the channel with its
# bottom plate's contact column on the left, reached by via2, and its top
# plate on the right, reached through metal4.

proc place_bottom_row {} {
    uplevel 1 {
        set y_vss 0.0
        set y_vss_top [expr {$y_vss + $band}]
        set y_back [expr {$y_vss_top + $tap_gap}]

        # ISOLATED WELL
        set xd1 [expr {$dnw_out + 0.3}]
        set yd1 [expr {$y_vss_top + $well_gap + $dnw_out}]
        set y_iso [expr {$yd1 + $dnw_in + $well_gap}]
        set u_well [expr {$xd1 + $dnw_in + $well_gap + 0.25}]
        set s [expr {$u_well + 0.6}]
        set iso {}
        foreach {group columns gate} {
            gate_off {track4 gate} VDD
            switch {IN OUT} gate
            well_track {IN well} gate
            ramp {IN bot} gate
            pass_follow {bot pgate} gate
        } {
            set strip [device $sizes $group $columns $gate $s [expr {$y_iso + $band + $tap_gap}] 1]
            lappend iso $strip
            set s [right_of $strip]
        }
        set xd2 [expr {[column_s [lindex $iso end] 1] + 0.145 + $ndiff_well + $dnw_in}]
        set reach 0
        foreach strip $iso {
            set reach [expr {max($reach, [gate_edge $strip])}]
        }
        set yd2 [expr {$reach + $ndiff_well + $dnw_in}]
        set y_ring_tap [expr {$yd2 - 0.5}]
        set u_vdd [expr {$xd1 - 0.2}]

        # SUBSTRATE DEVICES OF THE WELL AND THE BOTTOM PLATE
        set s [expr {$xd2 + $dnw_out + $ndiff_well + 0.145}]
        set substrate {}
        foreach {group columns gate} {
            well_hold {VSS well} hold5
            well_hold {VSS well} hold7
            bottom_first {VSS bot} hold1
            bottom_hold {VSS bot} hold7
            pass_start {bot pgate} TRK
        } {
            set strip [device $sizes $group $columns $gate $s $y_back 1]
            lappend substrate $strip
            set s [right_of $strip]
        }

        # TOP PLATE WELL
        set xt1 [expr {max($xd2 + $dnw_space, $s - $device_gap + 0.165 + $ndiff_well)}]
        set yt1 [expr {$y_vss_top + $well_gap}]
        set y_top_band [expr {$yt1 + $well_over}]
        set u_top [expr {$xt1 + $well_over + 0.25}]
        set s [expr {$u_top + 0.6}]
        set boosted {}
        foreach {group columns gate} {
            top_charge {VDD top} gate
            pass {top gate} pgate
        } {
            set strip [device $sizes $group $columns $gate $s [expr {$y_top_band + $band + $tap_gap}] 1]
            lappend boosted $strip
            set s [right_of $strip]
        }
        set xt2 [expr {$s - $device_gap + 0.165 + $well_over}]
        set reach 0
        foreach strip $boosted {
            set reach [expr {max($reach, [gate_edge $strip])}]
        }
        set yt2 [expr {$reach + $well_over}]

        # CONTROL CHAIN, N HALF
        set s [expr {$xt2 + $ndiff_well + 0.145}]
        set chain_n {}
        foreach {group columns gate} {
            logic_n {VSS hold1} TRK
            delay {VSS VSS} hold1
            logic_n {VSS track2} hold1
            delay {VSS VSS} track2
            logic_n {VSS hold3} track2
            delay {VSS VSS} hold3
            driver_n {VSS track4} hold3
            delay {VSS VSS} track4
            logic_n {VSS hold5} track4
            delay {VSS VSS} hold5
            logic_n {VSS track6} hold5
            delay {VSS VSS} track6
            driver_n {VSS hold7} track6
            delay {VSS VSS} hold7
        } {
            set strip [device $sizes $group $columns $gate $s $y_back 1]
            lappend chain_n $strip
            set s [right_of $strip]
        }
        set x_right [expr {$s - $device_gap + 0.165 + 0.3}]

        set bottom [concat $iso $substrate $boosted $chain_n]
        set y_bottom_reach 0
        foreach strip $bottom {
            set y_bottom_reach [expr {max($y_bottom_reach, [pad_reach $strip])}]
        }
    }
}

# The p half's columns and gate contacts, placed at height 0 until the
# channel's height is known.
proc place_top_columns {} {
    uplevel 1 {
        set partners {}
        foreach strip $chain_n group {logic_p {} logic_p {} logic_p {} driver_p {} logic_p {} logic_p {} driver_p {}} {
            if {$group ne ""} {
                set columns [lreplace [dict get $strip columns] 0 0 VDD]
                lappend partners [list $group $columns [lindex [dict get $strip pads] 0 0] [dict get $strip s0]]
            }
        }
        # The pull-up of the pass device's gate stands in the free columns
        # between the isolated well's last pin and the substrate's first.
        set free [expr {([lindex [pad_spot [lindex $iso end]] 0] + [dict get [lindex $substrate 0] s0]) / 2}]
        set pitch [dict get [strip $sizes pass_off {VDD pgate} track4] pitch]
        lappend partners [list pass_off {VDD pgate} track4 [expr {$free - ($pitch + $pad_gap) / 2}]]
        set top_row {}
        foreach partner $partners {
            lassign $partner group columns gate s0
            lappend top_row [device $sizes $group $columns $gate $s0 0 -1]
        }
    }
}

proc pin_columns {strip rails} {
    set pins {}
    set k 0
    foreach net [dict get $strip columns] {
        if {![dict exists $rails $net] && $net ne "OUT"} {
            lappend pins [list $net [column_s $strip $k]]
        }
        incr k
    }
    lappend pins [list [lindex [dict get $strip pads] 0 0] [lindex [pad_spot $strip] 0]]
}

proc place_channel {} {
    uplevel 1 {
        set rails [dict create VSS 1 VDD 1]
        set columns {}
        foreach strip [concat $substrate $chain_n $top_row] {
            set columns [concat $columns [pin_columns $strip $rails]]
        }
        foreach strip [concat $iso $boosted] {
            set columns [concat $columns [pin_columns $strip [dict create]]]
        }
        lappend columns [list well $u_well] [list top $u_top] [list VDD $u_vdd]

        # The capacitor's bottom plate contact lies over the substrate
        # devices, its top plate contact just left of the top plate well.
        # The kit's MIM cell is its plate w + 1.86 um wide, with the bottom
        # plate's contact column on one side, and l + 0.4 um tall.
        set mim_half_w [expr {([dict get $sizes boost w] + 1.86) / 2}]
        set mim_half_h [expr {([dict get $sizes boost l] + 0.4) / 2}]
        set mim_u [expr {$xt1 - 0.9 - $mim_half_w}]
        set u_mim_bot [expr {$mim_u - $mim_half_w + 0.83}]
        set u_mim_top [expr {$mim_u + $mim_half_w + 1.45}]
        lappend columns [list bot $u_mim_bot] [list top $u_mim_top]

        set spans [dict create]
        foreach column $columns {
            lassign $column net u
            if {![dict exists $spans $net]} {
                dict set spans $net [list $u $u]
            }
            lassign [dict get $spans $net] left right
            dict set spans $net [list [expr {min($left, $u)}] [expr {max($right, $u)}]]
        }
        set list {}
        dict for {net span} $spans {
            lappend list [list $net {*}$span]
        }
        set tracks [assign_tracks $list]
        set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
        set y_channel [expr {$y_bottom_reach + 0.45}]
        proc track_y {net} [list expr "$y_channel + \[dict get {$tracks} \$net\] * $track_pitch"]
        set y_channel_top [expr {$y_channel + ($count - 1) * $track_pitch}]
    }
}

proc place_top_row {} {
    uplevel 1 {
        # the top row's gate contacts hang clear of the channel's last track
        set reach 0
        foreach strip $top_row {
            set v_pad [lindex [dict get $strip pads] 0 2]
            set reach [expr {max($reach, [dict get $strip half] + $v_pad + 0.165)}]
        }
        # and their well keeps clear of the deep n well
        set depth 0
        foreach strip $top_row {
            set depth [expr {max($depth, [dict get $strip half] + [dict get $strip edge])}]
        }
        set y_top_back [expr {max($y_channel_top + 0.45 + $reach, $yd2 + $dnw_space + $cell_well + $depth)}]
        set placed {}
        foreach strip $top_row {
            set half [dict get $strip half]
            lappend placed [place $strip [dict get $strip s0] 1 [expr {$y_top_back - $half}] -1]
        }
        set top_row $placed
        set y_vdd [expr {$y_top_back + $tap_gap}]
        set y_vdd_top [expr {$y_vdd + $band}]
        set y_top_diffusion $y_top_back
        set x_top_left $x_right
        set x_top_right 0
        foreach strip $top_row {
            set y_top_diffusion [expr {min($y_top_diffusion, [gate_edge $strip])}]
            set x_top_left [expr {min($x_top_left, [dict get $strip s0] - 0.145)}]
            set x_top_right [expr {max($x_top_right, [column_s $strip 1] + 0.145)}]
        }
    }
}

# metal1 from each pin to its track, metal2 along each track
proc draw_channel {} {
    uplevel 1 {
        set pins {}
        foreach strip [concat $substrate $chain_n] {
            draw_strip $strip
            set pins [concat $pins [device_pins $strip $rails [expr {$y_vss + $band / 2}]]]
        }
        foreach strip [concat $iso $boosted] {
            draw_strip $strip
            set pins [concat $pins [device_pins $strip [dict create] 0]]
        }
        foreach strip $top_row {
            draw_strip $strip
            set pins [concat $pins [device_pins $strip $rails [expr {$y_vdd + $band / 2}]]]
        }
        lappend pins [list well $u_well [expr {$y_iso + $band / 2}]]
        lappend pins [list top $u_top [expr {$y_top_band + $band / 2}]]
        lappend pins [list VDD $u_vdd [expr {$y_ring_tap + $band / 2}]]
        via $u_vdd [expr {$y_ring_tap + $band / 2}] li m1

        # The output keeps to its column's contact, away from the input's
        # metal, which would otherwise couple the moving input into the held
        # sample.
        set runs {}
        foreach pin $pins {
            lassign $pin net u y
            if {$net eq "OUT"} {
                set u_out $u
                set y_out $y
                vwire m1 $u $y [expr {$y - 0.2}] $pin_width
                continue
            }
            set y_track [track_y $net]
            if {$net eq "VDD"} {
                set y_end [expr {$y_vdd + $band / 2}]
                set runs [lappend runs [list $net $u [expr {min($y, $y_end)}] [expr {max($y, $y_end)}]]]
            } else {
                set runs [lappend runs [list $net $u [expr {min($y, $y_track)}] [expr {max($y, $y_track)}]]]
            }
        }
        foreach first $runs {
            lassign $first net u y1 y2
            foreach second $runs {
                lassign $second other v z1 z2
                if {$net ne $other && abs($u - $v) < $pin_space && $y1 < $z2 + 0.3 && $z1 < $y2 + 0.3} {
                    puts stderr "runs: [lsort -real -index 1 $runs]"
                    error "pins of $net and $other meet at u = [format %.3f $u] and [format %.3f $v] um"
                }
            }
        }
        foreach run $runs {
            lassign $run net u y1 y2
            vwire m1 $u $y1 $y2 $pin_width
            via $u [track_y $net] m1 m2 1
        }
        dict for {net span} $spans {
            lassign $span left right
            hwire m2 $left $right [track_y $net] $track_width
        }
    }
}

proc draw_capacitor {} {
    uplevel 1 {
        set mim_v [expr {($y_channel + $y_channel_top) / 2}]
        foreach net {bot top} {
            if {abs([track_y $net] - $mim_v) > $mim_half_h - 0.6} {
                error "the $net track lies outside the boost capacitor"
            }
        }
        set mim [mim_cell [dict get $sizes boost w] [dict get $sizes boost l]]
        getcell $mim 180 child 0 0 parent [um $mim_u] [um $mim_v]
        lassign [box values] x1 y1 x2 y2
        if {abs(($x2 - $x1) * 0.005 - 2 * $mim_half_w) > 0.01 || abs(($y2 - $y1) * 0.005 - 2 * $mim_half_h) > 0.01} {
            error "the kit's MIM cell measures [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um,\
                not [expr {2 * $mim_half_w}] x [expr {2 * $mim_half_h}] um"
        }

        # bottom plate: via2 in its contact column, clear of the MIM
        via $u_mim_bot [track_y bot] m2 m3

        # top plate: metal4 to an island of metal3 right of the plate, as far
        # from the plate as the MIM rules ask of unrelated metal3
        set y_island [expr {[track_y top] + ([track_y top] > $mim_v ? -0.6 : 0.6)}]
        via $u_mim_top [track_y top] m2 m3
        put m3 [expr {$u_mim_top - 0.2}] [expr {min($y_island, [track_y top]) - 0.2}] \
            [expr {$u_mim_top + 0.2}] [expr {max($y_island, [track_y top]) + 0.2}]
        at via3 $u_mim_top $y_island 0.16 0.16
        put m4 [expr {$mim_u + $mim_half_w - 1.5}] [expr {$y_island - 0.3}] [expr {$u_mim_top + 0.3}] [expr {$y_island + 0.3}]
    }
}

proc draw_wells {} {
    uplevel 1 {
        # rails
        band psd psc 0 $y_vss $x_right $y_vss_top
        band nsd nsc 0.18 $y_vdd [expr {$x_right - 0.18}] $y_vdd_top

        # deep n well, its ring tied to VDD through an li band on its top
        # side, which the device pins cross in metal1
        shape dnwell $xd1 $yd1 $xd2 $yd2
        set a [expr {$xd1 - $dnw_out}]
        set b [expr {$yd1 - $dnw_out}]
        set c [expr {$xd2 + $dnw_out}]
        set d [expr {$yd2 + $dnw_out}]
        shape nwell $a $b $c [expr {$yd1 + $dnw_in}]
        shape nwell $a [expr {$yd2 - $dnw_in}] $c $d
        shape nwell $a $b [expr {$xd1 + $dnw_in}] $d
        shape nwell [expr {$xd2 - $dnw_in}] $b $c $d
        set t1 [expr {$a + $well_over}]
        set t2 [expr {$c - $well_over}]
        shape nsd $t1 $y_ring_tap $t2 [expr {$y_ring_tap + $band}]
        shape li $t1 $y_ring_tap $t2 [expr {$y_ring_tap + $band}]
        shape nsc [expr {$t1 + 0.12}] [expr {$y_ring_tap + 0.03}] [expr {$t2 - 0.12}] [expr {$y_ring_tap + $band - 0.03}]
        band psd psc [expr {$xd1 + $dnw_in + $well_gap}] $y_iso [expr {$xd2 - $dnw_in - $well_gap}] [expr {$y_iso + $band}]

        # top plate well
        shape nwell $xt1 $yt1 $xt2 $yt2
        band nsd nsc [expr {$xt1 + $well_over}] $y_top_band [expr {$xt2 - $well_over}] [expr {$y_top_band + $band}]

        # p half of the chain
        shape nwell 0 [expr {$y_vdd_top + $well_over - 0.84}] $x_right [expr {$y_vdd_top + $well_over}]
        set y_well_bottom [expr {$y_top_diffusion - $well_over}]
        shape nwell [expr {$x_top_left - $well_over}] $y_well_bottom [expr {$x_top_right + $well_over}] $y_vdd
        set gap_dnw [expr {hypot(max(0, $x_top_left - $well_over - $xd2), $y_top_diffusion - $cell_well - $yd2)}]
        if {$gap_dnw < $dnw_space - 1e-6 || $y_vdd_top + $well_over - 0.84 - $yd2 < $dnw_space - 1e-6} {
            error "the p half's well stands [format %.2f $gap_dnw] um from the deep n well"
        }
        if {$y_well_bottom - $yt2 < 1.27} {
            error "the p half's well stands [format %.2f [expr {$y_well_bottom - $yt2}]] um above the top plate well"
        }
        paint_all
    }
}

proc label_ports {} {
    uplevel 1 {
        set labels [dict create \
            VDD [list m1 [expr {$x_right / 2}] [expr {$y_vdd + $band / 2}]] \
            VSS [list m1 [expr {$x_right / 2}] [expr {$y_vss + $band / 2}]]]
        dict set labels OUT [list m1 $u_out $y_out]
        foreach net [concat {IN TRK} $probed] {
            lassign [dict get $spans $net] left right
            dict set labels $net [list m2 [expr {($left + $right) / 2}] [track_y $net]]
        }
        set index 1
        foreach port $ports {
            label_port $port {*}[dict get $labels $port] $index
            incr index
        }

        # probed nets
        # The bench reaches these nets by name, which needs a label in the top cell.
        foreach net $probed {
            label_net $net {*}[dict get $labels $net]
        }
    }
}

# MAIN

proc build {} {
    global env ports probed band well_gap well_over pad_gap device_gap tap_gap ndiff_well \
        dnw_out dnw_in dnw_space track_pitch track_width pin_width pin_space cell_well

    require_env {SIZES GDS}
    set top [cell_name bootstrap]
    set sizes [read_sizes $env(SIZES)]
    start_cell $top

    place_bottom_row
    place_top_columns
    place_channel
    place_top_row
    draw_channel
    draw_capacitor
    draw_wells
    label_ports
    write_cell $top $env(GDS)
}

if {[catch build message]} {
    puts stderr "bootstrap: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
