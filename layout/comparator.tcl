# SIZE TABLE

set kinds {
    input nfet
    tail nfet
    precharge pfet
    clock_n nfet
    clock_p pfet
    latch_tail pfet
    latch_p pfet
    latch_n nfet
    pulldown nfet
    buffer_n nfet
    buffer_p pfet
    sr_n nfet
    sr_p pfet
}

proc on_grid {value} {
    set steps [expr {$value / 0.005}]
    expr {abs($steps - round($steps)) < 1e-6}
}

proc read_sizes {path} {
    global kinds widest
    if {![file isfile $path]} {
        error "size table $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # rows
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} continue
        set where "$path:$number"
        if {[llength $fields] != 5} {
            error "$where: expected group, device, w, l and nf, got [llength $fields] fields"
        }
        lassign $fields group device w l nf
        if {![dict exists $kinds $group]} {
            error "$where: unknown group '$group'"
        }
        if {[dict exists $sizes $group]} {
            error "$where: group '$group' is given twice"
        }
        if {$device ne [dict get $kinds $group]} {
            error "$where: group '$group' must be an [dict get $kinds $group], not '$device'"
        }
        foreach value [list $w $l] {
            if {![string is double -strict $value]} {
                error "$where: '$value' is not a number"
            }
        }
        if {![regexp {^[0-9]+$} $nf] || [scan $nf %d] < 1} {
            error "$where: finger count '$nf' is not a whole number of at least 1"
        }
        if {$w < 0.42 || $w > $widest} {
            error "$where: w = $w um is outside 0.42 to $widest um"
        }
        if {$l < 0.15 || $l > 100.0} {
            error "$where: l = $l um is outside 0.15 to 100 um"
        }
        if {![on_grid $w] || ![on_grid $l]} {
            error "$where: w and l must lie on the 0.005 um grid"
        }
        dict set sizes $group [dict create kind $device w $w l $l nf [scan $nf %d]]
    }

    # missing groups
    set missing {}
    foreach group [dict keys $kinds] {
        if {![dict exists $sizes $group]} {
            lappend missing $group
        }
    }
    if {[llength $missing] > 0} {
        error "$path: missing groups [join $missing {, }]"
    }
    return $sizes
}

# CIRCUIT

# name group drain gate source, as in segment_sizer/comparator.py
set devices {
    M1  input      dip  INP  tail
    M2  input      din  INN  tail
    M3  tail       tail CLK  VSS
    M4  precharge  dip  CLK  VDD
    M5  precharge  din  CLK  VDD
    M6  clock_n    clkb CLK  VSS
    M7  clock_p    clkb CLK  VDD
    M8  latch_tail lt   clkb VDD
    M9  latch_p    outp outn lt
    M10 latch_p    outn outp lt
    M11 latch_n    outp outn VSS
    M12 latch_n    outn outp VSS
    M13 pulldown   outp dip  VSS
    M14 pulldown   outn din  VSS
    M15 buffer_n   sn   outp VSS
    M16 buffer_p   sn   outp VDD
    M17 buffer_n   rn   outn VSS
    M18 buffer_p   rn   outn VDD
    M19 sr_p       Q    sn   VDD
    M20 sr_p       Q    QB   VDD
    M21 sr_n       Q    sn   qs
    M22 sr_n       qs   QB   VSS
    M23 sr_p       QB   rn   VDD
    M24 sr_p       QB   Q    VDD
    M25 sr_n       QB   rn   qbs
    M26 sr_n       qbs  Q    VSS
}

set ports {CLK INP INN Q QB VDD VSS}

# PLACEMENT PLAN

# Strips from the centre out, the input pair in the middle of the n row.
# The right half is drawn as the mirror image of its own list, so past the
# first entries, which flank the centre, the lists must mirror each other.
set nmos_left  {M3 M13 M11 M15 {M21 M22}}
set nmos_right {M6 M14 M12 M17 {M25 M26}}
set pmos_left  {M8 M9 M4 M16 {M20 M19}}
set pmos_right {M7 M10 M5 M18 {M24 M23}}

set mirrored {dip din outp outn sn rn Q QB qs qbs}
set track_order {{dip din} {outp outn} {Q QB} {sn rn} {qs qbs} tail CLK clkb lt}

# RULES

set gap 0.30            ;# diffusion to ring
set exit_pitch 0.40     ;# gate exits beyond the last contact column
set row_pitch 0.54      ;# gate contact rows
set track_pitch 0.42    ;# metal2 tracks
set track_start 0.30    ;# first track from the far diffusion edge
set riser_pitch 0.64    ;# metal3 risers
set band 0.23           ;# guard ring width
set well_gap 0.15       ;# p tap ring to n well
set widest 28.0         ;# finger whose middle lies within the 15 um latch-up reach of the rings

proc rail {kind} {
    expr {$kind eq "nfet" ? "VSS" : "VDD"}
}

# gate contact centre from the diffusion edge, as in the kit's generator
proc gate_to_contact {kind} {
    expr {$kind eq "nfet" ? 0.275 : 0.32}
}

proc snapped {value} {
    expr {round($value / 0.005) * 0.005}
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# DRAWING

set shapes [dict create]
set dry 0               ;# strips report their pins and draw nothing

proc shape {layer x1 y1 x2 y2} {
    global shapes dry
    if {$dry} return
    dict lappend shapes $layer [list \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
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
    foreach layer {nwell ndiff pdiff psd nsd poly li m1 m2 m3 pc psc nsc mcon via1 via2} {
        if {![dict exists $shapes $layer]} continue
        foreach rect [dict get $shapes $layer] {
            set_box {*}$rect
            paint $layer
        }
    }
}

proc via1 {x y} {
    shape m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    shape m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# DEVICE CELLS

set cells [dict create]

proc device_cell {kind w l} {
    global cells
    set key "$kind $w $l"
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
            viasrc 100 viadrn 100 viagate 0]
        dict set cells $key $name
    }
    dict get $cells $key
}

# STRIPS

# finger k of a strip lies between contacts k and k + 1
proc chain {kind parts} {
    # each way of turning the devices, keeping the fewest signal columns
    set best {}
    for {set choice 0} {$choice < (1 << [llength $parts])} {incr choice} {
        set contacts {}
        set gates {}
        set valid 1
        set i 0
        foreach part $parts {
            lassign $part gate drain source fingers
            if {($choice >> $i) & 1} {
                lassign [list $source $drain] first second
            } else {
                lassign [list $drain $source] first second
            }
            if {[llength $contacts] == 0} {
                lappend contacts $first
            } elseif {[lindex $contacts end] ne $first} {
                set valid 0
                break
            }
            for {set k 0} {$k < $fingers} {incr k} {
                lappend gates $gate
                lappend contacts [expr {$k % 2 ? $first : $second}]
            }
            incr i
        }
        if {!$valid} continue
        set score [llength [lsearch -all -not -exact $contacts [rail $kind]]]
        if {$best eq {} || $score < [lindex $best 0]} {
            set best [list $score $contacts $gates]
        }
    }
    if {$best eq {}} {
        error "devices $parts cannot share one diffusion"
    }
    lrange $best 1 2
}

# The kit's generator centres each finger on the cell origin, so a width or
# length of an odd number of grid steps would come out one step larger.
# Such a finger is drawn one step smaller and the step is painted beside it.
proc even_steps {value} {
    expr {floor($value / 0.01 + 1e-6) * 0.01}
}

proc strip_layout {strip} {
    global exit_pitch
    set kind [dict get $strip kind]
    set w [dict get $strip w]
    set l [dict get $strip l]
    set cell_l [even_steps $l]
    dict set strip cell_w [even_steps $w]
    dict set strip cell_l $cell_l
    dict set strip half [expr {[even_steps $w] / 2}]
    dict set strip edge [expr {$w - [even_steps $w] / 2}]  ;# diffusion edge on the routing side
    set contacts [dict get $strip contacts]

    # gate rows
    set rows {}
    set k 0
    foreach gate [dict get $strip gates] {
        if {[lsearch -exact [dict get $strip dummies] $k] < 0 && [lsearch -exact $rows $gate] < 0} {
            lappend rows $gate
        }
        incr k
    }

    # Two gate nets leave on the left and the right, a lone one on either
    # side: over an end column on the rail, whose metal1 runs the other way,
    # or else beyond the strip.
    set ends [dict create L [lindex $contacts 0] R [lindex $contacts end]]
    set beyond [dict create L 0 R 0]
    set used {}
    set exits [dict create]
    set r 0
    foreach net $rows {
        if {[llength $rows] == 1} {
            set sides {R L}
        } else {
            set sides [expr {$r == 0 ? "L" : "R"}]
        }
        foreach side $sides {
            if {[dict get $ends $side] eq [rail $kind] && [lsearch -exact $used $side] < 0} {
                lappend used $side
                dict set exits $net [list $side over 0]
                break
            }
        }
        if {![dict exists $exits $net]} {
            set side [lindex $sides 0]
            dict set exits $net [list $side beyond [dict get $beyond $side]]
            dict incr beyond $side
        }
        incr r
    }

    # extents
    set pitch [expr {$cell_l + 0.29}]
    set x0 [expr {max(0.145, 0.13 + $exit_pitch * [dict get $beyond L])}]
    set last [expr {$x0 + $pitch * ([llength $contacts] - 1)}]
    set width [snapped [expr {$last + max(0.145, 0.13 + $exit_pitch * [dict get $beyond R])}]]

    # side margins by layer
    set pad [expr {max(0.135, $l - $cell_l / 2)}]
    foreach side {L R} outer [list $x0 [expr {$width - $last}]] {
        if {[dict get $beyond $side] > 0} {
            set margins [dict create diff [expr {$outer - 0.145}] m1 0 li 0.045]
        } else {
            set margins [dict create diff 0 m1 0.015 li 0.06]
        }
        dict set margins poly [expr {$outer + $pitch / 2 - $pad}]
        dict set strip margins $side $margins
    }

    dict set strip rows $rows
    dict set strip exits $exits
    dict set strip pitch $pitch
    dict set strip x0 $x0
    dict set strip width $width
    return $strip
}

# space between two strips whose facing sides have these margins
proc spacing {a b} {
    set need 0
    foreach {layer rule} {diff 0.27 m1 0.14 li 0.17 poly 0.21} {
        set need [expr {max($need, $rule - [dict get $a $layer] - [dict get $b $layer])}]
    }
    expr {ceil($need / 0.005 - 1e-6) * 0.005}
}

proc device_strip {sizes names} {
    global devices
    set parts {}
    set groups {}
    foreach name $names {
        set index [lsearch -exact $devices $name]
        lassign [lrange $devices $index [expr {$index + 4}]] - group drain gate source
        lappend parts [list $gate $drain $source [dict get $sizes $group nf]]
        lappend groups $group
    }
    if {[llength [lsort -unique $groups]] > 1} {
        error "devices $names are of different groups and cannot share a diffusion"
    }
    set size [dict get $sizes $group]
    lassign [chain [dict get $size kind] $parts] contacts gates
    strip_layout [dict create kind [dict get $size kind] \
        w [dict get $size w] l [dict get $size l] \
        contacts $contacts gates $gates dummies {}]
}

proc pair_strip {sizes} {
    set size [dict get $sizes input]
    set n [dict get $size nf]
    set gates {dummy}
    if {$n % 2 == 0} {
        # two-finger units in ABBA order, tail at both ends
        set contacts {tail tail}
        for {set unit 0} {$unit < $n} {incr unit} {
            if {$unit % 4 == 0 || $unit % 4 == 3} {
                lappend gates INP INP
                lappend contacts dip tail
            } else {
                lappend gates INN INN
                lappend contacts din tail
            }
        }
        lappend contacts tail
    } else {
        # single fingers at the ends, alternating units between
        set contacts {dip dip tail}
        lappend gates INP
        for {set unit 0} {$unit < $n - 1} {incr unit} {
            if {$unit % 2 == 0} {
                lappend gates INN INN
                lappend contacts din tail
            } else {
                lappend gates INP INP
                lappend contacts dip tail
            }
        }
        lappend gates INN
        lappend contacts din din
    }
    lappend gates dummy
    strip_layout [dict create kind nfet w [dict get $size w] l [dict get $size l] \
        contacts $contacts gates $gates dummies [list 0 [expr {[llength $gates] - 1}]]]
}

# Strip coordinates run from the strip's left edge, and from the diffusion
# centre towards the routing side, which is down for the p row.
proc place_strip {strip x0 flip centre sense} {
    dict set strip place [list $x0 $flip $centre $sense]
    return $strip
}

proc place_x {strip x} {
    lassign [dict get $strip place] x0 flip
    if {$flip} {
        return [expr {$x0 + [dict get $strip width] - $x}]
    }
    expr {$x0 + $x}
}

proc place_y {strip y} {
    lassign [dict get $strip place] - - centre sense
    expr {$centre + $sense * $y}
}

proc local {strip layer x1 y1 x2 y2} {
    shape $layer [place_x $strip $x1] [place_y $strip $y1] [place_x $strip $x2] [place_y $strip $y2]
}

proc centred {strip layer x y half_x half_y} {
    local $strip $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# reach of the strip towards and away from the routing side
proc strip_near {strip} {
    global row_pitch
    set rows [llength [dict get $strip rows]]
    set first [expr {[dict get $strip edge] + [gate_to_contact [dict get $strip kind]]}]
    expr {$first + ($rows - 1) * $row_pitch + 0.165}
}

proc strip_far {strip} {
    set half [dict get $strip half]
    if {[llength [dict get $strip dummies]] > 0} {
        return [expr {-$half - [gate_to_contact [dict get $strip kind]] - 0.165}]
    }
    expr {-$half - 0.13}
}

# Returns the pins as {net x y1 y2 kind limit}, a limit being the lowest
# (n) or highest (p) y that the pin's track may take.
proc draw_strip {strip} {
    global row_pitch exit_pitch dry
    set kind [dict get $strip kind]
    set l [dict get $strip l]
    set cell_l [dict get $strip cell_l]
    set half [dict get $strip half]
    set edge [dict get $strip edge]
    set pitch [dict get $strip pitch]
    set x0 [dict get $strip x0]
    set contacts [dict get $strip contacts]
    set gates [dict get $strip gates]
    set dummies [dict get $strip dummies]
    set last [expr {[llength $contacts] - 1}]
    set to_contact [gate_to_contact $kind]
    set pad [expr {max(0.135, $l - $cell_l / 2)}]
    set right [expr {$l - $cell_l / 2}]    ;# gate's right edge from the finger centre
    set cell [device_cell $kind [dict get $strip cell_w] $cell_l]
    set pins {}

    # fingers
    set k 0
    foreach gate $gates {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        if {!$dry} {
            getcell $cell child 0 0 parent [um [place_x $strip $x]] [um [place_y $strip 0]]
        }
        if {$l > $cell_l} {
            local $strip poly [expr {$x + $cell_l / 2}] [expr {-$half - 0.13}] [expr {$x + $right}] $half
        }
        if {$l > $cell_l || $edge > $half} {
            local $strip poly [expr {$x - $cell_l / 2}] $half [expr {$x + $right}] [expr {$edge + 0.13}]
        }
        incr k
    }
    if {$edge > $half} {
        local $strip [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}] [expr {$x0 - 0.145}] $half \
            [expr {$x0 + $last * $pitch + 0.145}] $edge
    }

    # contact columns
    set k 0
    foreach net $contacts {
        set x [place_x $strip [expr {$x0 + $k * $pitch}]]
        set y1 [place_y $strip [expr {-$half}]]
        set y2 [place_y $strip $half]
        if {$net eq [rail $kind]} {
            lappend pins [list $net $x $y1 $y1 rail {}]
        } else {
            lappend pins [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] column {}]
        }
        incr k
    }

    # gate rows
    set r 0
    foreach net [dict get $strip rows] {
        set y [expr {$edge + $to_contact + $r * $row_pitch}]
        set finger_xs {}
        set runs {}
        set previous {}
        set k 0
        foreach gate $gates {
            if {$gate eq $net && [lsearch -exact $dummies $k] < 0} {
                set x [expr {$x0 + ($k + 0.5) * $pitch}]
                lappend finger_xs $x
                local $strip poly [expr {$x - $cell_l / 2}] $half [expr {$x + $right}] $y
                centred $strip pc $x $y 0.085 0.085
                if {$previous ne {} && $k == $previous + 1} {
                    lset runs end 1 $x
                } else {
                    lappend runs [list $x $x]
                }
                set previous $k
            }
            incr k
        }
        foreach run $runs {
            lassign $run from to
            local $strip poly [expr {$from - $pad}] [expr {$y - 0.165}] [expr {$to + $pad}] [expr {$y + 0.165}]
        }

        # exit
        lassign [dict get $strip exits $net] side how order
        set column [expr {$side eq "L" ? $x0 : $x0 + $last * $pitch}]
        set exit_y $y
        set limit {}
        if {$how eq "over"} {
            # Lift the pad clear of the rail column's metal1, and keep the
            # wire from running back down over that column.
            set exit_x $column
            set exit_y [expr {max($y, $edge + 0.285)}]
            set limit [place_y $strip [expr {$edge + 0.30}]]
        } elseif {$side eq "L"} {
            set exit_x [expr {$column - $exit_pitch * ($order + 1)}]
        } else {
            set exit_x [expr {$column + $exit_pitch * ($order + 1)}]
        }
        set from [expr {min([tcl::mathfunc::min {*}$finger_xs] - 0.165, $exit_x - 0.085)}]
        set to [expr {max([tcl::mathfunc::max {*}$finger_xs] + 0.165, $exit_x + 0.085)}]
        local $strip li $from [expr {$y - 0.085}] $to [expr {$y + 0.085}]
        local $strip li [expr {$exit_x - 0.085}] [expr {$y - 0.085}] \
            [expr {$exit_x + 0.085}] [expr {$exit_y + 0.085}]
        centred $strip mcon $exit_x $exit_y 0.085 0.085
        centred $strip m1 $exit_x $exit_y 0.115 0.145
        set y [place_y $strip $exit_y]
        lappend pins [list $net [place_x $strip $exit_x] $y $y exit $limit]
        incr r
    }

    # Dummy gates are contacted on the far side and tied in li to their outer
    # column, so that gate, drain and source share a net and LVS drops them.
    foreach k $dummies {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        set outer [expr {$k == 0 ? $x0 : $x0 + ($k + 1) * $pitch}]
        set y [expr {-$half - $to_contact}]
        local $strip poly [expr {$x - $cell_l / 2}] [expr {-$half}] [expr {$x + $right}] $y
        centred $strip poly $x $y $pad 0.165
        centred $strip pc $x $y 0.085 0.085
        local $strip li [expr {min($x - 0.165, $outer - 0.085)}] [expr {$y - 0.085}] \
            [expr {max($x + 0.165, $outer + 0.085)}] [expr {$y + 0.085}]
        local $strip li [expr {$outer - 0.085}] [expr {$y - 0.085}] [expr {$outer + 0.085}] [expr {-$half}]
    }
    return $pins
}

proc strip_pins {strip} {
    global dry
    set dry 1
    set pins [draw_strip $strip]
    set dry 0
    return $pins
}

# PLACEMENT

# Both halves step out from the centre together, so that mirrored strips
# land at mirrored places.  Returns {strip x0 flip} for each strip.
proc place_row {sizes left_names right_names with_pair} {
    set left [lmap names $left_names {device_strip $sizes $names}]
    set right [lmap names $right_names {device_strip $sizes $names}]
    set placed {}
    if {$with_pair} {
        set pair [pair_strip $sizes]
        set half [snapped [expr {[dict get $pair width] / 2}]]
        lappend placed [list $pair [expr {-$half}] 0]
        set reach_left $half
        set reach_right [expr {[dict get $pair width] - $half}]
        set facing_left [dict get $pair margins L]
        set facing_right [dict get $pair margins R]
    } else {
        set centre [spacing [dict get [lindex $left 0] margins R] [dict get [lindex $right 0] margins R]]
        set reach_left [snapped [expr {$centre / 2}]]
        set reach_right [expr {$centre - $reach_left}]
        set facing_left {diff 1 m1 1 li 1 poly 1}
        set facing_right $facing_left
    }
    foreach a $left b $right {
        set at [expr {max($reach_left + [spacing $facing_left [dict get $a margins R]],
                          $reach_right + [spacing $facing_right [dict get $b margins R]])}]
        lappend placed [list $a [expr {-$at - [dict get $a width]}] 0]
        lappend placed [list $b $at 1]
        set reach_left [expr {$at + [dict get $a width]}]
        set reach_right [expr {$at + [dict get $b width]}]
        set facing_left [dict get $a margins L]
        set facing_right [dict get $b margins L]
    }
    return $placed
}

# ROUTING

proc free_for_riser {placed x} {
    global riser_pitch
    foreach other $placed {
        if {abs($other - $x) < $riser_pitch} {
            return 0
        }
    }
    return 1
}

# nearest free riser place to want, free at -x too for a mirrored pair
proc riser_place {placed want paired} {
    global riser_pitch
    set want [snapped $want]
    for {set step 0} {1} {incr step} {
        set x [expr {$want + ($step % 2 ? -1 : 1) * 0.005 * (($step + 1) / 2)}]
        if {$paired && $x < $riser_pitch / 2} continue
        if {[free_for_riser $placed $x] && (!$paired || [free_for_riser $placed [expr {-$x}]])} {
            return $x
        }
    }
}

# among the net's pins and their mean, the place for the shortest tracks
proc riser_want {xs net} {
    set best {}
    foreach x [concat [dict get $xs $net] [mean [dict get $xs $net]]] {
        set length 0
        foreach side {nmos pmos} {
            set row [concat [dict get $xs $side,$net] $x]
            set length [expr {$length + [tcl::mathfunc::max {*}$row] - [tcl::mathfunc::min {*}$row]}]
        }
        if {$best eq {} || $length < [lindex $best 0] - 1e-6} {
            set best [list $length $x]
        }
    }
    lindex $best 1
}

# One metal3 riser for each net of both rows.  Those of unpaired nets sit
# nearest the centre, where they cross both nets of each pair alike.
proc place_risers {xs nets} {
    global mirrored
    set risers [dict create]
    set placed {}
    foreach net $nets {
        if {[lsearch -exact $mirrored $net] >= 0} continue
        set x [riser_place $placed 0 0]
        dict set risers $net $x
        lappend placed $x
    }
    foreach {a b} $mirrored {
        if {[lsearch -exact $nets $a] < 0} continue
        set xa [riser_want $xs $a]
        set xb [riser_want $xs $b]
        set x [riser_place $placed [expr {abs($xb - $xa) / 2}] 1]
        set sign [expr {$xb >= $xa ? 1 : -1}]
        dict set risers $a [expr {-$sign * $x}]
        dict set risers $b [expr {$sign * $x}]
        lappend placed $x [expr {-$x}]
    }
    return $risers
}

proc fits {track span} {
    lassign $span a b
    foreach other $track {
        lassign $other c d
        if {$a < $d + 0.2 && $c < $b + 0.2} {
            return 0
        }
    }
    return 1
}

# Mirrored nets whose spans overlap stack as a palindrome, the first pair of
# the order innermost, so that both nets of a pair see mirrored neighbours.
proc pack_tracks {spans floors order} {
    set stack {}
    set groups {}
    foreach names $order {
        set group {}
        foreach net $names {
            if {[dict exists $spans $net]} {
                lappend group $net
            }
        }
        if {[llength $group] == 2 && ![fits [list [dict get $spans [lindex $group 0]]] \
                [dict get $spans [lindex $group 1]]]} {
            lappend stack $group
        } elseif {[llength $group] > 0} {
            lappend groups $group
        }
    }

    # stack
    set result [dict create]
    set size [llength $stack]
    set start 0
    set i 1
    foreach pair $stack {
        lassign $pair a b
        set start [expr {max($start, [dict get $floors $a] - ($size - $i),
                              [dict get $floors $b] - ($size - 1 + $i))}]
        incr i
    }
    set i 1
    foreach pair $stack {
        lassign $pair a b
        dict set result $a [expr {$start + $size - $i}]
        dict set result $b [expr {$start + $size - 1 + $i}]
        incr i
    }

    # the rest
    set tracks [dict create]
    foreach group $groups {
        set floor [tcl::mathfunc::max {*}[lmap net $group {dict get $floors $net}]]
        for {set t $floor} {1} {incr t} {
            if {$t >= $start && $t < $start + 2 * $size} continue
            set taken [expr {[dict exists $tracks $t] ? [dict get $tracks $t] : {}}]
            set fits 1
            foreach net $group {
                if {![fits $taken [dict get $spans $net]]} {
                    set fits 0
                    break
                }
                lappend taken [dict get $spans $net]
            }
            if {$fits} {
                dict set tracks $t $taken
                foreach net $group {
                    dict set result $net $t
                }
                break
            }
        }
    }
    return $result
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

# MAIN

proc build {} {
    global env ports gap band well_gap widest track_pitch track_start mirrored track_order
    global nmos_left nmos_right pmos_left pmos_right

    foreach name {SIZES GDS} {
        if {![info exists env($name)]} {
            error "environment variable $name is not set"
        }
    }
    set sizes [read_sizes $env(SIZES)]

    drc off
    snap internal
    cellname create comparator
    load comparator

    # ROWS
    # The n strips' diffusion bottoms and the p strips' diffusion tops start
    # at y = 0; the p row moves up once the track counts are known.
    set placed [dict create]
    set reach [dict create]
    foreach side {nmos pmos} sense {1 -1} {
        set strips {}
        set near 0
        set far 0
        foreach item [place_row $sizes [set ${side}_left] [set ${side}_right] [expr {$side eq "nmos"}]] {
            lassign $item strip x0 flip
            set half [dict get $strip half]
            lappend strips [place_strip $strip $x0 $flip [expr {$sense * $half}] $sense]
            set near [expr {max($near, $half + [strip_near $strip])}]
            set far [expr {min($far, $half + [strip_far $strip])}]
        }
        dict set placed $side $strips
        dict set reach $side [list $far $near]
    }

    # NETS
    set nets [dict create nmos {} pmos {}]
    set xs [dict create]
    foreach side {nmos pmos} sense {1 -1} {
        set floors [dict create]
        foreach strip [dict get $placed $side] {
            foreach pin [strip_pins $strip] {
                lassign $pin net x y1 y2 kind limit
                if {$kind eq "rail"} continue
                dict lappend xs $side,$net $x
                dict lappend xs $net $x
                if {![dict exists $floors $net]} {
                    dict lappend nets $side $net
                    dict set floors $net 0
                }
                if {$limit ne {}} {
                    set rise [expr {$sense * ($limit - $sense * $track_start)}]
                    set floor [expr {int(ceil($rise / $track_pitch - 1e-6))}]
                    dict set floors $net [expr {max([dict get $floors $net], $floor)}]
                }
            }
        }
        dict set floors_of $side $floors
    }

    # RISERS
    set both {}
    foreach net [dict get $nets nmos] {
        if {[lsearch -exact [dict get $nets pmos] $net] >= 0} {
            lappend both $net
        }
    }
    set risers [place_risers $xs $both]

    # TRACKS
    set tracks [dict create]
    set spans [dict create]
    set counts [dict create]
    foreach side {nmos pmos} {
        set side_spans [dict create]
        foreach net [dict get $nets $side] {
            set net_xs [dict get $xs $side,$net]
            if {[dict exists $risers $net]} {
                lappend net_xs [dict get $risers $net]
            } elseif {[llength $net_xs] < 2} {
                continue
            }
            if {[lsearch -exact $mirrored $net] < 0} {
                # a net of both halves reaches equally far into each
                set extent [tcl::mathfunc::max {*}[lmap x $net_xs {expr {abs($x)}}]]
                lappend net_xs [expr {-$extent}] $extent
            }
            dict set side_spans $net [list [expr {[tcl::mathfunc::min {*}$net_xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$net_xs] + 0.2}]]
        }
        set order $track_order
        foreach net [dict keys $side_spans] {
            if {[lsearch -exact [join $order] $net] < 0} {
                lappend order $net
            }
        }
        set side_tracks [pack_tracks $side_spans [dict get $floors_of $side] $order]
        dict set tracks $side $side_tracks
        dict set spans $side $side_spans
        dict set counts $side [expr {[tcl::mathfunc::max -1 {*}[dict values $side_tracks]] + 1}]
    }

    # VERTICAL PLAN
    # ring edges
    foreach side {nmos pmos} {
        lassign [dict get $reach $side] far near
        set last_track [expr {$track_start + ([dict get $counts $side] - 1) * $track_pitch}]
        dict set inner $side [list [expr {min(-$gap, $far - 0.2)}] \
            [expr {max($near + 0.2, $last_track + 0.16 + 0.14)}]]
    }
    lassign [dict get $inner nmos] n_ring_bottom n_ring_top
    set well_bottom [expr {$n_ring_top + $band + $well_gap}]
    set p_ring_bottom [expr {$well_bottom + 0.18 + $band}]
    lassign [dict get $inner pmos] p_far p_near
    set lift [snapped [expr {$p_ring_bottom + $p_near}]]
    set p_ring_top [expr {$lift - $p_far}]

    # p row moved up
    set strips {}
    foreach strip [dict get $placed pmos] {
        lassign [dict get $strip place] x0 flip centre sense
        lappend strips [place_strip $strip $x0 $flip [expr {$centre + $lift}] $sense]
    }
    dict set placed pmos $strips

    # DEVICES
    set left 0
    set right 0
    set ring_side {diff 0 m1 0 li 0 poly 0}
    set pins [dict create]
    foreach side {nmos pmos} {
        foreach strip [dict get $placed $side] {
            dict lappend pins $side {*}[draw_strip $strip]
            lassign [dict get $strip place] x0 flip
            set margins [dict get $strip margins L]
            set clear [expr {max($gap - [dict get $margins diff], [spacing $margins $ring_side])}]
            if {$flip} {
                set right [expr {max($right, $x0 + [dict get $strip width] + $clear)}]
            } else {
                set left [expr {min($left, $x0 - $clear)}]
            }
        }
    }
    dict for {net x} $risers {
        set left [expr {min($left, $x - 0.2)}]
        set right [expr {max($right, $x + 0.2)}]
    }

    # GUARD RINGS
    ring psd psc $left $n_ring_bottom $right $n_ring_top
    ring nsd nsc $left $p_ring_bottom $right $p_ring_top
    shape nwell [expr {$left - $band - 0.18}] $well_bottom \
        [expr {$right + $band + 0.18}] [expr {$p_ring_top + $band + 0.18}]

    # ROUTES
    set labels [dict create]
    set riser_ends [dict create]
    foreach side {nmos pmos} {
        # track base and rail side
        if {$side eq "nmos"} {
            set base $track_start
            set sense 1
            set ring_middle [expr {$n_ring_bottom - $band / 2}]
        } else {
            set base [expr {$lift - $track_start}]
            set sense -1
            set ring_middle [expr {$p_ring_top + $band / 2}]
        }

        # tracks
        set track_y [dict create]
        dict for {net t} [dict get $tracks $side] {
            set y [expr {$base + $sense * $t * $track_pitch}]
            dict set track_y $net $y
            lassign [dict get $spans $side $net] from to
            shape m2 $from [expr {$y - 0.14}] $to [expr {$y + 0.14}]
            dict set labels $net [list m2 [expr {$from + 0.2}] $y]
            if {[dict exists $risers $net]} {
                via2 [dict get $risers $net] $y
                dict set riser_ends $net $side $y
            }
        }

        # stubs
        foreach pin [dict get $pins $side] {
            lassign $pin net x y1 y2 kind
            if {$kind eq "rail"} {
                shape m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $ring_middle
            } elseif {[dict exists $track_y $net]} {
                set y [dict get $track_y $net]
                shape m1 [expr {$x - 0.115}] [expr {min($y1, $y - 0.16)}] \
                    [expr {$x + 0.115}] [expr {max($y2, $y + 0.16)}]
                via1 $x $y
            } else {
                if {$kind eq "exit"} {
                    # a gate pad alone is under the metal1 minimum area
                    shape m1 [expr {$x - 0.115}] [expr {$y1 - 0.2}] [expr {$x + 0.115}] [expr {$y2 + 0.2}]
                }
                dict set labels $net [list m1 $x $y1]
            }
        }
    }

    # Both risers of a mirrored pair run between the same heights, so that
    # they cross the same tracks.
    dict for {net ends} $riser_ends {
        set x [dict get $risers $net]
        set low [dict get $ends nmos]
        set high [dict get $ends pmos]
        set index [lsearch -exact $mirrored $net]
        if {$index >= 0} {
            set other [dict get $riser_ends [lindex $mirrored [expr {$index ^ 1}]]]
            set low [expr {min($low, [dict get $other nmos])}]
            set high [expr {max($high, [dict get $other pmos])}]
        }
        shape m3 [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
        dict set labels $net [list m3 $x [expr {($low + $high) / 2}]]
    }
    # supplies on the rings
    dict set labels VSS [list m1 [expr {$left + 0.6}] [expr {$n_ring_bottom - $band / 2}]]
    dict set labels VDD [list m1 [expr {$left + 0.6}] [expr {$p_ring_top + $band / 2}]]

    paint_all

    # PORTS
    set index 1
    foreach port $ports {
        if {![dict exists $labels $port]} {
            error "port $port has no metal to carry its label"
        }
        lassign [dict get $labels $port] layer x y
        set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
        label $port c [dict get {m1 metal1 m2 metal2 m3 metal3} $layer]
        port make $index
        incr index
    }

    # probed nets
    # The benches reach these nets by name, which needs a label in the top cell.
    foreach net {dip din outp outn} {
        lassign [dict get $labels $net] layer x y
        set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
        label $net c [dict get {m1 metal1 m2 metal2 m3 metal3} $layer]
    }

    # size and output
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    puts [format "comparator: %.3f x %.3f um, %.2f um2" $width $height [expr {$width * $height}]]
    gds write $env(GDS)
}

if {[catch build message]} {
    puts stderr "comparator: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
