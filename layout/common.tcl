# SIZE TABLES

# legal device sizes of the kit, um
set kit_width {0.42 28.0}
set kit_length {0.15 100.0}

proc on_grid {value} {
    set steps [expr {$value / 0.005}]
    expr {abs($steps - round($steps)) < 1e-6}
}

proc number {value where} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not a number"
    }
}

# The rows of a table with a group a row, as where and fields; the generator's
# kinds name its groups.
proc table_rows {path what columns} {
    global kinds
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} continue
        set where "$path:$number"
        if {[llength $fields] != [llength $columns]} {
            error "$where: expected [join [lrange $columns 0 end-1] {, }] and [lindex $columns end],\
                got [llength $fields] fields"
        }
        if {![dict exists $kinds [lindex $fields 0]]} {
            error "$where: unknown group '[lindex $fields 0]'"
        }
        lappend rows $where $fields
    }
    return $rows
}

proc all_groups {found path} {
    global kinds
    set missing {}
    foreach group [dict keys $kinds] {
        if {![dict exists $found $group]} {
            lappend missing $group
        }
    }
    if {[llength $missing] > 0} {
        error "$path: missing groups [join $missing {, }]"
    }
}

# A size row's group may stand once and must be of its kind, with numbers for w and l.
proc size_row {sizes where group device w l} {
    global kinds
    if {[dict exists $sizes $group]} {
        error "$where: group '$group' is given twice"
    }
    if {$device ne [dict get $kinds $group]} {
        error "$where: group '$group' must be an [dict get $kinds $group], not '$device'"
    }
    number $w $where
    number $l $where
}

proc fingers {value where} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        error "$where: finger count '$value' is not a whole number of at least 1"
    }
    scan $value %d
}

# RULES

set band 0.23           ;# guard ring width
set well_gap 0.15       ;# p tap ring to n well
set well_over 0.18      ;# n well beyond its tap ring

# gate contact centre from the diffusion edge, as in the kit's generator
proc gate_to_contact {kind} {
    expr {$kind eq "nfet" ? 0.275 : 0.32}
}

proc snapped {value} {
    expr {round($value / 0.005) * 0.005}
}

# DRAWING

set shapes [dict create]
set side 1              ;# -1 while the left half is drawn

proc shape {layer x1 y1 x2 y2} {
    global shapes
    dict lappend shapes $layer [list \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# The crossing metal xm is metal2 in the left half and metal3 in the right,
# so that a net and its mirror image may cross the middle.
proc layer_of {layer} {
    global side
    if {$layer eq "xm"} {
        return [expr {$side < 0 ? "m2" : "m3"}]
    }
    return $layer
}

# u runs outwards from the middle of the cell
proc put {layer u1 y1 u2 y2} {
    global side
    shape [layer_of $layer] [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

proc at {layer u y half_u half_y} {
    put $layer [expr {$u - $half_u}] [expr {$y - $half_y}] [expr {$u + $half_u}] [expr {$y + $half_y}]
}

# wires between centre points, with square ends
proc hwire {layer u1 u2 y {width 0.14}} {
    set h [expr {$width / 2}]
    put $layer [expr {min($u1, $u2) - $h}] [expr {$y - $h}] [expr {max($u1, $u2) + $h}] [expr {$y + $h}]
}

proc vwire {layer u y1 y2 {width 0.14}} {
    set h [expr {$width / 2}]
    put $layer [expr {$u - $h}] [expr {min($y1, $y2) - $h}] [expr {$u + $h}] [expr {max($y1, $y2) + $h}]
}

proc um {value} {
    format %.3fum [snapped $value]
}

proc set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc paint_all {} {
    global shapes
    # Contacts go last, so that no plain layer painted after them covers one.
    foreach layer {dnwell nwell ndiff pdiff psd nsd poly li m1 m2 m3 m4 pc ndc pdc psc nsc mcon via1 via2 via3} {
        if {![dict exists $shapes $layer]} continue
        foreach rect [dict get $shapes $layer] {
            set_box {*}$rect
            paint $layer
        }
    }
}

# centred rectangle whose longer side runs along y, or along u when turned
proc landing {layer u y short long turned} {
    if {$turned} {
        at $layer $u $y $long $short
    } else {
        at $layer $u $y $short $long
    }
}

# contacts between two layers of li, m1, m2 and m3
proc via {u y bottom top {turned 0}} {
    set order {li m1 m2 m3}
    set from [lsearch $order [layer_of $bottom]]
    set to [lsearch $order [layer_of $top]]
    if {$from <= 0 && $to >= 1} {
        at mcon $u $y 0.085 0.085
        landing m1 $u $y 0.115 0.145 $turned
    }
    if {$from <= 1 && $to >= 2} {
        at via1 $u $y 0.13 0.13
        landing m1 $u $y 0.13 0.16 $turned
        landing m2 $u $y 0.13 0.16 $turned
    }
    if {$from <= 2 && $to >= 3} {
        at via2 $u $y 0.14 0.14
        landing m2 $u $y 0.14 0.185 $turned
        at m3 $u $y 0.165 0.165
    }
}

# contacts from local interconnect up to the given metal
proc stack {u y top {turned 0}} {
    via $u $y li $top $turned
}

# DEVICE CELLS

set cells [dict create]

# Contact columns carry local interconnect alone: metal1 over a whole column
# would more than double its coupling to the neighbouring columns.
# Magic names a generated device by a 30-bit hash of its parameters and
# paints a device whose name collides into the earlier cell, so the earlier
# cell is renamed out of the way first.
proc device_cell {kind w l {cover 100}} {
    global cells
    set key "$kind $w $l $cover"
    if {![dict exists $cells $key]} {
        set device sky130_fd_pr__${kind}_01v8
        set request [dict create w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 diffcov $cover]
        set hashed ${device}_[magic::get_gencell_hash [magic::gencell_defaults $device sky130 $request]]
        dict for {other name} $cells {
            if {$name eq $hashed} {
                set renamed ${name}_[dict size $cells]
                cellname rename $name $renamed
                dict set cells $other $renamed
            }
        }
        set name [magic::gencell_makecell sky130::$device {*}$request]
        set made [cellname property $name parameters]
        if {$name ne $hashed || [dict get $made w] != $w || [dict get $made l] != $l} {
            error "the kit's generator drew $name for $kind w = $w um, l = $l um"
        }
        dict set cells $key $name
    }
    dict get $cells $key
}

# STRIPS

# The kit's generator centres each finger on the cell origin, so a width or
# length of an odd number of grid steps would come out one step larger.
# Such a finger is drawn one step smaller and the step is painted beside it.
proc even_steps {value} {
    expr {floor($value / 0.01 + 1e-6) * 0.01}
}

# Finger k lies between columns k and k + 1.  A strip's own coordinates are
# s along the row and v across it, towards the gate contacts.  It is placed
# with column 0 at s0, columns running by dir (1 or -1), the cell middle at
# v0 and the gate contacts on the side sense.  An upright strip has s along
# u and v along y; a turned one has s along y and v along u.
proc strip {sizes group columns gates} {
    set size [dict get $sizes $group]
    set w [dict get $size w]
    set l [dict get $size l]
    set cell_w [even_steps $w]
    set cell_l [even_steps $l]
    dict create kind [dict get $size kind] w $w l $l cell_w $cell_w cell_l $cell_l \
        half [expr {$cell_w / 2}] edge [expr {$w - $cell_w / 2}] \
        pitch [expr {$cell_l + 0.29}] columns $columns gates $gates \
        s0 0 dir 1 v0 0 sense 1 turned 0 pads {} tie 1 reach {}
}

proc place {strip s0 dir v0 sense {turned 0}} {
    dict set strip s0 $s0
    dict set strip dir $dir
    dict set strip v0 $v0
    dict set strip sense $sense
    dict set strip turned $turned
    return $strip
}

proc column_s {strip k} {
    expr {[dict get $strip s0] + [dict get $strip dir] * $k * [dict get $strip pitch]}
}

proc finger_s {strip k} {
    expr {[dict get $strip s0] + [dict get $strip dir] * ($k + 0.5) * [dict get $strip pitch]}
}

# placed coordinate across the strip of a height v above its middle
proc across {strip v} {
    expr {[dict get $strip v0] + [dict get $strip sense] * $v}
}

proc gate_edge {strip} {
    across $strip [dict get $strip edge]
}

proc back_edge {strip} {
    across $strip [expr {-[dict get $strip half]}]
}

# default gate contact height
proc pad_v {strip} {
    expr {[dict get $strip edge] + [gate_to_contact [dict get $strip kind]]}
}

# contact on a column near the diffusion edge (towards 1 gate side, -1 back)
proc column_v {strip towards} {
    set half [dict get $strip half]
    across $strip [expr {$towards * max(0, $half - 0.21)}]
}

# u and y of a point of the strip
proc spot {strip s v} {
    set a [across $strip $v]
    if {[dict get $strip turned]} {
        return [list $a $s]
    }
    list $s $a
}

proc local {strip layer s1 v1 s2 v2} {
    lassign [spot $strip $s1 $v1] u1 y1
    lassign [spot $strip $s2 $v2] u2 y2
    put $layer $u1 $y1 $u2 $y2
}

proc local_at {strip layer s v half_s half_v} {
    local $strip $layer [expr {$s - $half_s}] [expr {$v - $half_v}] [expr {$s + $half_s}] [expr {$v + $half_v}]
}

# Each run of fingers on one gate net gets one contact, at s and height v;
# the poly bar across the run ends flush with its outer fingers.
proc add_pad {strip net s {v {}}} {
    if {$v eq {}} {
        set v [pad_v $strip]
    }
    dict lappend strip pads [list $net $s $v]
    return $strip
}

proc pad_spot {strip {index 0}} {
    lassign [lindex [dict get $strip pads] $index] - s v
    spot $strip $s $v
}

proc draw_strip {strip} {
    global side
    set kind [dict get $strip kind]
    set l [dict get $strip l]
    set cell_l [dict get $strip cell_l]
    set half [dict get $strip half]
    set edge [dict get $strip edge]
    set gates [dict get $strip gates]
    set right [expr {$l - $cell_l / 2}]
    set reach [dict get $strip reach]
    set cover [expr {[dict size $reach] ? 0 : 100}]
    set cell [device_cell $kind [dict get $strip cell_w] $cell_l $cover]
    set to_contact [gate_to_contact $kind]
    set turned [dict get $strip turned]

    # fingers
    set k 0
    foreach gate $gates {
        set s [finger_s $strip $k]
        lassign [spot $strip $s 0] u y
        if {$turned} {
            getcell $cell 90 child 0 0 parent [um [expr {$side * $u}]] [um $y]
        } else {
            getcell $cell child 0 0 parent [um [expr {$side * $u}]] [um $y]
        }
        if {$l > $cell_l} {
            local $strip poly [expr {$s + $cell_l / 2}] [expr {-$half - 0.13}] [expr {$s + $right}] $half
        }
        if {$l > $cell_l || $edge > $half} {
            local $strip poly [expr {$s - $cell_l / 2}] $half [expr {$s + $right}] [expr {$edge + 0.13}]
        }
        incr k
    }
    if {$edge > $half} {
        set a [column_s $strip 0]
        set b [column_s $strip [llength $gates]]
        local $strip [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}] \
            [expr {min($a, $b) - 0.145}] $half [expr {max($a, $b) + 0.145}] $edge
    }

    # Columns on the nets in reach are contacted from the back edge over the
    # given share of the width, which keeps their li off much of the
    # neighbouring columns and gates; the outer columns of dummies carry no
    # current and get a single contact.
    if {[dict size $reach]} {
        set contact [expr {$kind eq "nfet" ? "ndc" : "pdc"}]
        set last [llength $gates]
        set k 0
        foreach net [dict get $strip columns] {
            set s [column_s $strip $k]
            set outer [expr {($k == 0 && [lindex $gates 0] eq "dummy") ||
                ($k == $last && [lindex $gates end] eq "dummy")}]
            if {$outer && $half >= 0.65} {
                # the generator's middle contact reaches this one through the
                # diffusion
                set top [expr {-$half + 0.235}]
            } elseif {$outer} {
                set top -0.255
            } elseif {[dict exists $reach $net]} {
                set top [expr {max(0.085, -$half + [dict get $reach $net] * 2 * $half)}]
            } else {
                set top [expr {$half - 0.065}]
            }
            # clear of the generator's own contact in the middle
            if {min($top, -0.255) + $half - 0.065 > 0.17 - 1e-6} {
                local $strip $contact [expr {$s - 0.085}] [expr {-$half + 0.065}] [expr {$s + 0.085}] \
                    [expr {min($top, -0.255)}]
            }
            if {$top >= 0.425} {
                local $strip $contact [expr {$s - 0.085}] 0.255 [expr {$s + 0.085}] $top
            }
            local $strip li [expr {$s - 0.085}] [expr {-$half - 0.02}] [expr {$s + 0.085}] \
                [expr {$outer && $half >= 0.65 ? $top + 0.08 : max($top + 0.08, 0.165)}]
            incr k
        }
    }

    # gate contacts
    foreach pad [dict get $strip pads] {
        lassign $pad net pad_s v
        set lo $pad_s
        set hi $pad_s
        set k 0
        foreach gate $gates {
            set s [finger_s $strip $k]
            if {$gate eq $net} {
                local $strip poly [expr {$s - $cell_l / 2}] $half [expr {$s + $right}] $v
                set lo [expr {min($lo, $s - $cell_l / 2)}]
                set hi [expr {max($hi, $s + $right)}]
            }
            incr k
        }
        local $strip poly $lo [expr {$v - 0.165}] $hi [expr {$v + 0.165}]
        local_at $strip poly $pad_s $v 0.135 0.165
        local_at $strip pc $pad_s $v 0.085 0.085
        local_at $strip li $pad_s $v 0.165 0.085
        local_at $strip mcon $pad_s $v 0.085 0.085
        local_at $strip m1 $pad_s $v 0.145 0.145
    }

    # Dummy gates are contacted on the back side and tied in li to their outer
    # column, so that gate, drain and source share a net and LVS drops them.
    if {[dict get $strip tie]} {
        set k 0
        foreach gate $gates {
            if {$gate eq "dummy"} {
                set s [finger_s $strip $k]
                set outer [column_s $strip [expr {$k == 0 ? 0 : $k + 1}]]
                set v [expr {-$half - $to_contact}]
                local $strip poly [expr {$s - $cell_l / 2}] [expr {-$half}] [expr {$s + $right}] $v
                local_at $strip poly $s $v 0.135 0.165
                local_at $strip pc $s $v 0.085 0.085
                local $strip li [expr {min($s - 0.165, $outer - 0.085)}] [expr {$v - 0.085}] \
                    [expr {max($s + 0.165, $outer + 0.085)}] [expr {$v + 0.085}]
                local $strip li [expr {$outer - 0.085}] [expr {$v - 0.085}] [expr {$outer + 0.085}] [expr {-$half}]
            }
            incr k
        }
    }
}

# li along a column from the diffusion middle out to a height v
proc column_li {strip k v} {
    set s [column_s $strip $k]
    local $strip li [expr {$s - 0.085}] 0 [expr {$s + 0.085}] $v
}

# li along a column of an upright strip from the diffusion middle to y
proc column_to {strip k y} {
    set s [column_s $strip $k]
    set v0 [dict get $strip v0]
    put li [expr {$s - 0.085}] [expr {min($v0, $y)}] [expr {$s + 0.085}] [expr {max($v0, $y)}]
}

# GUARD RINGS

# inner edges x1 y1 x2 y2, with bands of tap, li and metal1 outside them
proc ring {tap contact x1 y1 x2 y2} {
    global band
    set a [expr {$x1 - $band}]
    set b [expr {$y1 - $band}]
    set c [expr {$x2 + $band}]
    set d [expr {$y2 + $band}]
    set middle [expr {$band / 2}]
    foreach layer [list $tap li m1] {
        shape $layer $a $b $c $y1
        shape $layer $a $y2 $c $d
        shape $layer $a $y1 $x1 $y2
        shape $layer $x2 $y1 $c $y2
    }
    set bottom [expr {$y1 - $middle}]
    set top [expr {$y2 + $middle}]
    set left [expr {$x1 - $middle}]
    set right [expr {$x2 + $middle}]
    foreach layer [list $contact mcon] {
        shape $layer [expr {$a + 0.12}] [expr {$bottom - 0.085}] [expr {$c - 0.12}] [expr {$bottom + 0.085}]
        shape $layer [expr {$a + 0.12}] [expr {$top - 0.085}] [expr {$c - 0.12}] [expr {$top + 0.085}]
        shape $layer [expr {$left - 0.085}] [expr {$y1 + 0.2}] [expr {$left + 0.085}] [expr {$y2 - 0.2}]
        shape $layer [expr {$right - 0.085}] [expr {$y1 + 0.2}] [expr {$right + 0.085}] [expr {$y2 - 0.2}]
    }
}

# straight tap band x1 y1 x2 y2, contacted along its middle, with li and
# metal1 over it
proc band {tap contact x1 y1 x2 y2} {
    set middle [expr {($y1 + $y2) / 2}]
    foreach layer [list $tap li m1] {
        shape $layer $x1 $y1 $x2 $y2
    }
    foreach layer [list $contact mcon] {
        shape $layer [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    }
}

# CELL

proc require_env {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "environment variable $name is not set"
        }
    }
}

# top cell name, from CELL when it is set
proc cell_name {default} {
    global env
    set top $default
    if {[info exists env(CELL)]} {
        set top $env(CELL)
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $top]} {
        error "cell name '$top' must be a letter followed by letters, digits and underscores"
    }
    return $top
}

proc start_cell {top} {
    drc off
    snap internal
    cellname create $top
    load $top
}

proc label_net {name layer x y} {
    set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $layer]
}

proc label_port {name layer x y index} {
    label_net $name $layer $x $y
    port make $index
}

proc write_cell {top gds} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "$top: %.3f x %.3f um, %.2f um2" $width $height [expr {$width * $height}]]
    gds write $gds
}
