source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# place and fields of every row of a table
proc read_limits {path} {
    global kit_width kit_length
    set limits [dict create]
    foreach {where fields} [table_rows $path "limits table" {group "w min" "w max" "l min" "l max" fingers}] {
        lassign $fields group w_min w_max l_min l_max nf_max
        if {[dict exists $limits $group]} {
            error "$where: group '$group' is given twice"
        }
        foreach value [list $w_min $w_max $l_min $l_max] {
            number $value $where
        }
        set nf_max [fingers $nf_max $where]
        foreach name {w l} low [list $w_min $l_min] high [list $w_max $l_max] kit [list $kit_width $kit_length] {
            lassign $kit kit_low kit_high
            if {!($kit_low <= $low && $low <= $high && $high <= $kit_high)} {
                error "$where: $name from [format %g $low] to [format %g $high] um is not a range within\
                    the kit's [format %g $kit_low] to [format %g $kit_high] um"
            }
        }
        foreach value [list $w_min $w_max $l_min $l_max] {
            if {![on_grid $value]} {
                error "$where: limits must lie on the 0.005 um grid"
            }
        }
        dict set limits $group [dict create w_min $w_min w_max $w_max l_min $l_min l_max $l_max nf_max $nf_max]
    }
    all_groups $limits $path
    return $limits
}

proc read_sizes {path limits} {
    global kinds
    set sizes [dict create]
    foreach {where fields} [table_rows $path "size table" {group device w l nf}] {
        lassign $fields group device w l nf
        size_row $sizes $where $group $device $w $l
        set nf [fingers $nf $where]
        dict with limits $group {}
        if {$nf > $nf_max} {
            error "$where: group '$group' has $nf fingers; the layout draws at most $nf_max"
        }
        if {$w < $w_min || $w > $w_max} {
            error "$where: w = [format %g $w] um of group '$group' is outside [format %g $w_min] to [format %g $w_max] um"
        }
        if {$l < $l_min || $l > $l_max} {
            error "$where: l = [format %g $l] um of group '$group' is outside [format %g $l_min] to [format %g $l_max] um"
        }
        if {![on_grid $w] || ![on_grid $l]} {
            error "$where: w and l must lie on the 0.005 um grid"
        }
        dict set sizes $group [dict create kind $device w $w l $l nf $nf]
    }
    all_groups $sizes $path
    return $sizes
}

# CIRCUIT

set ports {CLK INP INN Q QB VDD VSS}

# RULES

set channel 0.55        ;# between the two columns of the input pair
set wire 0.33           ;# crossing wires, as wide as a metal3 via landing
set thin 0.20           ;# metal2 of the critical nets
set balance 1.15        ;# dead end on dip, against the hop of din

# FLOORPLAN
# Bottom to top: the input crossing, the tail device, the input pair, the
# pulldowns with the precharge devices in small wells beside them, the latch
# n pair and the output inverters' n devices; in the p well the latch p
# pair, the inverters' p devices, the latch tail and the set-reset latch's p
# devices; above it that latch's n devices and the clock inverter.  With nf
# a multiple of 4 the input pair is turned, fingers across the cell, in two
# columns in common centroid about a channel on the middle line where the
# drain wires cross; otherwise it is one upright row.  The right half
# mirrors the left, net for net.

proc pair_columns {n drain} {
    set columns {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend columns [expr {$k % 2 ? $drain : "tail"}]
    }
    lappend columns [lindex $columns end]
}

proc pair_gates {n gate} {
    concat [lrepeat $n $gate] dummy
}

proc columns_on {strip test} {
    set result {}
    set k 0
    foreach net [dict get $strip columns] {
        if {($net eq "tail") == ($test eq "tail")} {
            lappend result $k
        }
        incr k
    }
    return $result
}

# A device on the middle line with nf fingers: drain columns on even
# offsets from the middle, rail columns between, one gate contact.
proc axis_strip {sizes group drain rail gate} {
    set nf [dict get $sizes $group nf]
    set start [expr {$nf % 2 ? 0 : $nf / 2}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {($k - $start) % 2 ? $rail : $drain}]
    }
    set strip [strip $sizes $group $columns [lrepeat $nf $gate]]
    set p [dict get $strip pitch]
    dict set strip s0 [expr {-$start * $p}]
    if {$nf % 2} {
        # near the middle line, clear of the wires that pass beside the axis
        return [add_pad $strip $gate 0.02]
    }
    add_pad $strip $gate 0
}

# outermost drain column and outermost column of an axis strip, from the
# middle line
proc reach {strip drain} {
    set drains 0
    set out 0
    set k 0
    foreach net [dict get $strip columns] {
        set s [expr {abs([column_s $strip $k])}]
        set out [expr {max($out, $s)}]
        if {$net eq $drain} {
            set drains [expr {max($drains, $s)}]
        }
        incr k
    }
    list $drains $out
}

# Drain columns of an axis strip join on the back side at height v; rail
# columns run out across the gate side to height w.
proc axis_wiring {strip drain v w} {
    set k 0
    set drains {}
    foreach net [dict get $strip columns] {
        if {$net eq $drain} {
            column_li $strip $k $v
            lappend drains [column_s $strip $k]
        } else {
            column_li $strip $k $w
        }
        incr k
    }
    local $strip li [expr {[tcl::mathfunc::min {*}$drains] - 0.085}] [expr {$v - 0.17}] \
        [expr {[tcl::mathfunc::max {*}$drains] + 0.085}] $v
}

# HALF

proc half {plan} {
    global side channel wire band well_over thin balance
    dict with plan {}

    # INPUT PAIR
    draw_strip $upper
    set u_drain [across $upper [expr {-([dict get $upper half] - 0.21)}]]
    set ys {}
    foreach k [columns_on $upper drain] {
        lappend ys [column_s $upper $k]
    }
    set far [tcl::mathfunc::max {*}$ys]
    if {$quad} {
        draw_strip $lower

        # tail columns to the middle line
        foreach strip [list $upper $lower] {
            foreach k [columns_on $strip tail] {
                set y [column_s $strip $k]
                put li 0 [expr {$y - 0.085}] [back_edge $strip] [expr {$y + 0.085}]
            }
        }
        put li 0 $tail_top 0.085 [expr {$y_pair_top + 0.085}]

        # Drains: dip runs from the upper left to the lower right in metal2,
        # din is its mirror image and hops over dip's crossing in metal3.
        foreach y $ys {
            stack $u_drain $y m2 1
            stack $u_drain [expr {2 * $y_middle - $y}] m2 1
        }
        set hop 0.38
        if {$side < 0} {
            # dip's wire runs on past its last drain contact, a dead end that
            # matches the metal of din's hop
            vwire m2 $u_drain $y_middle $y_exit $thin
            hwire m2 $u_drain [expr {-$u_drain}] $y_middle $thin
            vwire m2 [expr {-$u_drain}] $y_middle [expr {2 * $y_middle - $far - $balance}] $thin
        } else {
            vwire m2 $u_drain [expr {$y_middle + $hop}] $y_exit $thin
            hwire m2 $u_drain 0 [expr {$y_middle + $hop}] $thin
            via 0 [expr {$y_middle + $hop}] m2 m3 1
            vwire m3 0 [expr {$y_middle - $hop}] [expr {$y_middle + $hop}] 0.30
            via 0 [expr {$y_middle - $hop}] m2 m3 1
            hwire m2 0 [expr {-$u_drain}] [expr {$y_middle - $hop}] $thin
            vwire m2 [expr {-$u_drain}] [expr {$y_middle - $hop}] [expr {2 * $y_middle - $far}] $thin

            # A first drain contact just beyond the hop leaves a notch in
            # metal2, which is filled.
            set pitch [dict get $upper pitch]
            set gap [expr {$pitch - 0.13 - $hop - $thin / 2}]
            if {$gap > 0 && $gap < 0.14} {
                put m2 [expr {$u_drain - 0.16}] [expr {$y_middle + $hop}] [expr {$u_drain + 0.16}] [expr {$y_middle + $pitch}]
                put m2 [expr {-$u_drain - 0.16}] [expr {$y_middle - $pitch}] [expr {-$u_drain + 0.16}] [expr {$y_middle - $hop}]
            }
        }

        # Inputs: INP from the upper left contact down the left side and
        # across to the lower right one; INN the mirror image, crossing in
        # the other metal.
        lassign [pad_spot $upper] u_pad y_pad_upper
        lassign [pad_spot $lower] - y_pad_lower
        hwire m1 $u_pad $u_side $y_pad_upper 0.23
        vwire m1 $u_side $y_inputs $y_pad_upper 0.23
        via $u_side $y_inputs m1 xm
        hwire xm [expr {-$u_pad}] $u_side $y_inputs $wire
        vwire xm [expr {-$u_pad}] $y_inputs $y_inputs_up $wire
        via [expr {-$u_pad}] $y_inputs_up m1 xm
        vwire m1 [expr {-$u_pad}] $y_inputs_up $y_pad_lower 0.23
    } else {
        foreach k [columns_on $upper tail] {
            column_li $upper $k [expr {-([dict get $upper half] + 0.275 + [dict get $upper drop])}]
        }
        set y_tail [expr {[back_edge $upper] - 0.275 - [dict get $upper drop]}]

        # A raised row's last tail column passes its outer dummy's contact,
        # which it joins.
        set k [expr {[llength [dict get $upper gates]] - 1}]
        if {[dict get $upper drop] > 0 && [lindex [dict get $upper columns] $k] eq "tail"} {
            set y [expr {[back_edge $upper] - 0.275}]
            put li [expr {[column_s $upper $k] - 0.085}] [expr {$y - 0.085}] [finger_s $upper $k] [expr {$y + 0.085}]
        }
        put li 0 [expr {$y_tail - 0.085}] [expr {[column_s $upper [lindex [columns_on $upper tail] end]] + 0.085}] \
            [expr {$y_tail + 0.085}]
        set y_drain [column_v $upper -1]
        foreach k [columns_on $upper drain] {
            stack [column_s $upper $k] $y_drain m2
        }
        hwire m2 [column_s $upper [lindex [columns_on $upper drain] 0]] \
            [column_s $upper [lindex [columns_on $upper drain] end]] $y_drain 0.26
        vwire m2 [column_s $upper 1] $y_drain $y_exit 0.26
        set u_drain [column_s $upper 1]
    }

    # PULLDOWN, LATCH N, OUTPUT INVERTER N
    draw_strip $pull
    draw_strip $latch_n
    draw_strip $buffer_n
    lassign [pad_spot $pull] u_pull y_pull
    set a [column_s $pull 0]
    hwire m2 [expr {min($u_drain, $u_pull)}] $u_precharge $y_pull $thin
    # the drain wire's end and the pad's landing, merged to avoid a notch
    set gap [expr {abs($u_pull - $u_drain) - 0.13 - ($quad ? $thin / 2 : 0.13)}]
    if {$gap > 0 && $gap < 0.14} {
        put m2 [expr {min($u_drain, $u_pull)}] [expr {$y_pull - 0.16}] [expr {max($u_drain, $u_pull)}] [expr {$y_pull + 0.16}]
    }
    via $u_pull $y_pull m1 m2
    put li [expr {$a - 0.085}] [dict get $pull v0] [expr {$a + 0.085}] [dict get $latch_n v0]
    foreach strip [list $pull $latch_n] {
        set u [column_s $strip 1]
        put li [expr {$u - 0.085}] [dict get $strip v0] [expr {$u + 0.085}] $y_vss
    }
    set u [expr {min([column_s $pull 1], [column_s $latch_n 1])}]
    put li [expr {$u - 0.085}] [expr {$y_vss - 0.085}] $u_ring [expr {$y_vss + 0.085}]
    set u [column_s $buffer_n 0]
    put li [expr {$u - 0.085}] $y_vss [expr {$u + 0.085}] [dict get $buffer_n v0]

    # precharge device in its own well
    draw_strip $precharge
    set y_precharge [column_v $precharge -1]
    vwire m2 $u_precharge $y_pull $y_precharge $thin
    stack $u_precharge $y_precharge m2
    column_li $precharge 1 [expr {-[dict get $precharge half] - 0.5}]
    lassign [pocket_box $precharge] x1 y1 x2 y2
    ring nsd nsc [expr {min($side * $x1, $side * $x2)}] $y1 [expr {max($side * $x1, $side * $x2)}] $y2
    put nwell [expr {$x1 - $band - $well_over}] [expr {$y1 - $band - $well_over}] \
        [expr {$x2 + $band + $well_over}] [expr {$y2 + $band + $well_over}]
    via $u_strap [expr {$y2 + $band / 2}] m1 m2
    via $u_strap [expr {$y_pring - $band / 2}] m1 m2
    vwire m2 $u_strap [expr {$y2 + $band / 2}] [expr {$y_pring - $band / 2}] 0.26

    # LATCH P, OUTPUT INVERTER P
    draw_strip $latch_p
    draw_strip $buffer_p
    column_to $latch_p 1 [expr {$y_lt + 0.085}]
    put li 0 [expr {$y_lt - 0.085}] [expr {[column_s $latch_p 1] + 0.085}] [expr {$y_lt + 0.085}]
    set u [column_s $buffer_p 0]
    column_to $buffer_p 0 [expr {$y_lt + 0.085}]
    put li [expr {$u - 0.085}] [expr {$y_lt - 0.085}] $u_ring [expr {$y_lt + 0.085}]

    # output inverter gates, each from the latch device beside it
    foreach latch [list $latch_n $latch_p] buffer [list $buffer_n $buffer_p] {
        lassign [pad_spot $buffer] u_gate y_gate
        set y [column_v $latch 1]
        hwire m1 $a $u_gate $y 0.23
        vwire m1 $u_gate $y $y_gate 0.23
    }
    set u [column_s $buffer_n 1]
    stack $u [column_v $buffer_n 1] m2
    stack $u [column_v $buffer_p 1] m2
    vwire m2 $u [column_v $buffer_n 1] [column_v $buffer_p 1] 0.26

    # LATCH CROSSING
    set y_drain_n [column_v $latch_n 1]
    set y_drain_p [column_v $latch_p 1]
    cross $a $y_drain_n $y_drain_p [pad_spot $latch_n] [lindex [pad_spot $latch_p] 1]

    # SET-RESET LATCH
    draw_strip $sr_p
    draw_strip $sr_n
    set y_low [column_v $sr_p 1]
    cross $a $y_low [column_v $sr_n 1] [pad_spot $sr_p] [lindex [pad_spot $sr_n] 1]
    set u [column_s $sr_p 2]
    stack $u $y_low m1
    hwire m1 $a $u $y_low 0.23
    column_li $sr_p 1 [expr {-[dict get $sr_p half] - 0.3}]
    column_to $sr_n 2 [expr {$n2_top + 0.1}]

    # set input from the output inverter
    set u [column_s $buffer_n 1]
    lassign [pad_spot $sr_p 1] u_set_p y_set_p
    lassign [pad_spot $sr_n 1] u_set_n y_set_n
    vwire m2 $u [column_v $buffer_p 1] $y_set_n 0.26
    via $u_set_p $y_set_p m1 m2
    hwire m2 $u_set_p $u $y_set_p 0.26
    via $u_set_n $y_set_n m1 m2
    hwire m2 $u_set_n $u $y_set_n 0.26

    # substrate rings joined
    set u [expr {$u_ring + $band / 2}]
    via $u [expr {$n_top + $band / 2}] m1 m2
    via $u [expr {$n2_bottom - $band / 2}] m1 m2
    vwire m2 $u [expr {$n_top + $band / 2}] [expr {$n2_bottom - $band / 2}] 0.26

    # CLOCK
    lassign [pad_spot $precharge] u y
    via $u $y m1 m3
    hwire m3 $u $u_clk $y 0.30
    via $u_clk $y m2 m3
    vwire m2 $u_clk $y_clk $y 0.26
}

# Each net of a cross-coupled pair runs in metal2 from its drains, at u
# between y_low and y_high, to the far gates at -b, each cross wire at its
# own height, and bridges the other net's cross wire in metal3, so that the
# two halves carry the same metal.  The outer bridge contacts land on the
# drain contacts.
proc cross {a y_low y_high pad_low y_pad_high} {
    global side thin
    lassign $pad_low b y_pad_low
    set hop [expr {$thin / 2 + 0.325}]
    set y_low_cross [expr {$y_low + 0.73}]
    set y_high_cross [expr {$y_high - 0.73}]
    set y_own [expr {$side < 0 ? $y_low_cross : $y_high_cross}]
    set y_other [expr {$side < 0 ? $y_high_cross : $y_low_cross}]
    stack $a $y_low m2
    stack $a $y_high m2
    vwire m2 $a $y_low [expr {$y_other - $hop}] $thin
    vwire m2 $a [expr {$y_other + $hop}] $y_high $thin
    via $a [expr {$y_other - $hop}] m2 m3
    via $a [expr {$y_other + $hop}] m2 m3
    vwire m3 $a [expr {$y_other - $hop}] [expr {$y_other + $hop}] 0.30
    via [expr {-$b}] $y_pad_low m1 m2
    via [expr {-$b}] $y_pad_high m1 m2
    vwire m2 [expr {-$b}] $y_pad_low $y_pad_high $thin
    hwire m2 $a [expr {-$b}] $y_own $thin

    # A gate contact moved out to its row's contact line can leave the cross
    # wire beyond it; the wire reaches it as wide as its landing.
    if {$y_own < $y_pad_low || $y_own > $y_pad_high} {
        set y_pad [expr {$y_own < $y_pad_low ? $y_pad_low : $y_pad_high}]
        vwire m2 [expr {-$b}] $y_own $y_pad 0.26
    }
}

# inner edges of the ring of the precharge device's well, in u and y
proc pocket_box {strip} {
    set a [column_s $strip 0]
    set b [column_s $strip [llength [dict get $strip gates]]]
    set y [lindex [pad_spot $strip] 1]
    list [expr {min($a, $b) - 0.445}] [expr {[back_edge $strip] - 0.30}] \
        [expr {max($a, $b) + 0.445}] [expr {$y + 0.35}]
}

# STEPS
# Each step runs in the frame of build, so that the floorplan's figures stay
# plain variables from one step to the next.

proc place_tail {} {
    uplevel 1 {
        # TAIL
        # With the pair in two columns its inputs cross below the tail device,
        # unless a finger that tall would leave its middle beyond the latch-up
        # reach of the ring below; then they cross above it.
        set nf [dict get $sizes input nf]
        set quad [expr {$nf % 4 == 0}]
        set below [expr {$quad && 1.635 + [dict get $sizes tail w] / 2 < 14.5}]
        set y_inputs 0.35
        set y_inputs_up [expr {$y_inputs + 0.55}]
        set y_clk [expr {$below ? $y_inputs_up + 0.46 : 0.35}]
        set tail [axis_strip $sizes tail tail VSS CLK]
        set tail [place $tail [dict get $tail s0] 1 [expr {$y_clk + [pad_v $tail]}] -1]
        set tail_top [back_edge $tail]
        lassign [reach $tail tail] tail_drains tail_reach

        # Drains off the middle line widen the tail's drain bar, which then
        # needs li spacing from the pair's outer columns.
        set base [expr {$tail_top + ($tail_drains > 0 ? 0.17 : 0)}]
        if {$quad && !$below} {
            set y_inputs [expr {$tail_top + 0.35}]
            set y_inputs_up [expr {$y_inputs + 0.55}]
            set base [expr {$y_inputs_up + 0.3}]
        }
    }
}

proc place_pair {} {
    uplevel 1 {
        # INPUT PAIR
        set n [expr {$quad ? $nf / 2 : $nf}]
        set upper [strip $sizes input [pair_columns $n dip] [pair_gates $n INP]]
        set lower [strip $sizes input [pair_columns $n din] [pair_gates $n INN]]
        if {[dict get $sizes input w] >= 1.0} {
            dict set upper reach {dip 0.5 tail 0.75}
            dict set lower reach {din 0.5 tail 0.75}
        }
        set pitch [dict get $upper pitch]
        set half_pair [dict get $upper half]
        if {$quad} {
            set y_middle [expr {$base + 0.445 + ($n + 1) * $pitch}]
            set u_column [expr {$channel / 2 + $half_pair}]
            set upper [place $upper $y_middle 1 $u_column 1 1]
            set lower [place $lower $y_middle -1 $u_column 1 1]
            set upper [add_pad $upper INP [expr {$y_middle + $n * $pitch / 2}]]
            set lower [add_pad $lower INN [expr {$y_middle - $n * $pitch / 2}]]
            set y_pair_top [column_s $upper [expr {$n + 1}]]
            set pair_top [expr {$y_pair_top + 0.145}]
            set u_side [expr {[lindex [pad_spot $upper] 0] + 0.45}]
            set pair_reach [expr {$u_side + 0.115}]
        } else {
            # one upright row, contacts on top, drains and tail joined below
            set y_middle 0
            # Odd rows, and rows whose outer dummy contact lies over the tail's
            # poly, stand higher.
            set l [dict get $upper l]
            set drop [expr {$n % 2 || $tail_reach + 0.065 > ($n + 0.5) * $pitch - max(0.135, $l / 2) ? 0.34 : 0}]
            set u_c [expr {$n * $pitch / 2}]
            set v_pad {}
            if {$n == 1} {
                # Lone fingers on the two nets meet at the middle: their contacts
                # move out, and up clear of the dummies' poly ends.
                set u_c [expr {$pitch / 2 + 0.06}]
                set v_pad [expr {[dict get $upper edge] + 0.505}]
            }
            set upper [add_pad $upper INP $u_c $v_pad]
            dict set upper drop $drop
            set back [expr {$tail_top + 0.30 + 0.275 + $drop}]
            set upper [place $upper 0 1 [expr {$back + $half_pair}] 1]
            set y_pair_top 0
            set pair_top [lindex [pad_spot $upper] 1]
            set u_side 0
            set pair_reach [expr {[column_s $upper [expr {$n + 1}]] + 0.145}]
        }
    }
}

proc place_pulldown {} {
    uplevel 1 {
        # PULLDOWN AND PRECHARGE
        set a 0.34
        set b [expr {$a + 0.46}]
        set pull [strip $sizes pulldown {outp VSS} {dip}]
        set pitch_pull [dict get $pull pitch]
        set pull [add_pad $pull dip [expr {$a + $pitch_pull / 2}]]
        set y_pull [expr {$pair_top + ($quad ? 0.45 : 0.55)}]
        set pull [place $pull $a 1 [expr {$y_pull + [pad_v $pull]}] -1]
        set precharge [strip $sizes precharge {dip VDD} {CLK}]
        set well_left [expr {$a + $pitch_pull + 0.145 + 0.34}]
        set u_precharge [expr {$well_left + $well_over + $band + 0.445}]
        set p4 [dict get $precharge pitch]
        set precharge [add_pad $precharge CLK [expr {$u_precharge + $p4 / 2}]]
        set bottom [expr {max($pair_top + 0.34, $y_pull - 0.5) + $well_over + $band + 0.30}]
        set precharge [place $precharge $u_precharge 1 [expr {$bottom + [dict get $precharge half]}] 1]
        lassign [pocket_box $precharge] - - - pocket_top
        set y_vss [expr {max($pocket_top + $band + $well_over + 0.2, [back_edge $pull] + 0.275)}]
    }
}

proc place_latch_n {} {
    uplevel 1 {
        # LATCH N, OUTPUT INVERTER N
        # Both stand on one line facing the pulldowns, so that Magic's n implant
        # between the rows stays whole, and take their gate contacts on one line
        # above the wider of them, clear of the other's diffusion contacts.
        set latch_n [strip $sizes latch_n {outp VSS} {outn}]
        set buffer_n [strip $sizes buffer_n {VSS sn} {outp}]
        set y_back [expr {$y_vss + 0.275}]
        set v_pad [expr {max([dict get $latch_n w], [dict get $buffer_n w]) + [gate_to_contact nfet]}]
        set latch_n [add_pad $latch_n outn $b [expr {$v_pad - [dict get $latch_n half]}]]
        set latch_n [place $latch_n $a 1 [expr {$y_back + [dict get $latch_n half]}] 1]
        set latch_p [strip $sizes latch_p {outp lt} {outn}]
        set lt_tail [axis_strip $sizes latch_tail lt VDD clkb]
        lassign [reach $lt_tail lt] tail_drains tail_out
        # The latch tail's drains join the lt bar on its back side, level with
        # the VDD bar of the inverter p devices, and the sr_p set contact may
        # have to sit on the set wire beside the inverter n device.
        set u_buffer [expr {max($a + max([dict get $latch_n pitch], [dict get $latch_p pitch]) + 0.56,
            $tail_drains + 0.34, $tail_out + 0.42 - [dict get $buffer_n pitch])}]
        set u_gate [expr {$u_buffer - 0.03}]
        set buffer_n [add_pad $buffer_n outp $u_gate [expr {$v_pad - [dict get $buffer_n half]}]]
        set buffer_n [place $buffer_n $u_buffer 1 [expr {$y_back + [dict get $buffer_n half]}] 1]
        set y_latch_gate [lindex [pad_spot $latch_n] 1]
        set n_top [expr {max($y_latch_gate, [lindex [pad_spot $buffer_n] 1]) + 0.35}]
    }
}

proc place_p_well {} {
    uplevel 1 {
        # P WELL
        set well_bottom [expr {$n_top + $band + $well_gap}]
        set y_pring [expr {$well_bottom + $well_over + $band}]
        set buffer_p [strip $sizes buffer_p {VDD sn} {outp}]
        set v_pad [expr {max([dict get $latch_p w], [dict get $buffer_p w]) + [gate_to_contact pfet]}]
        set y_back [expr {$y_pring + 0.35 + $v_pad}]
        set latch_p [add_pad $latch_p outn $b [expr {$v_pad - [dict get $latch_p half]}]]
        set latch_p [place $latch_p $a 1 [expr {$y_back - [dict get $latch_p half]}] -1]
        set buffer_p [add_pad $buffer_p outp $u_gate [expr {$v_pad - [dict get $buffer_p half]}]]
        set buffer_p [place $buffer_p $u_buffer 1 [expr {$y_back - [dict get $buffer_p half]}] -1]
        # A latch tail wider than the latch p pair below it would let Magic
        # bridge the p implant between the two rows in pieces, which can leave
        # gaps under the 0.38 um implant spacing; the rows then keep that
        # spacing instead.
        set lt_gap [expr {[dict get $sizes latch_tail nf] > 2 ? 0.32 : 0.275}]
        set y_lt [expr {$y_back + $lt_gap}]
    }
}

proc place_latch_tail {} {
    uplevel 1 {
        # LATCH TAIL, CLOCK INVERTER P
        set lt_tail [place $lt_tail [dict get $lt_tail s0] 1 [expr {$y_lt + $lt_gap + [dict get $lt_tail half]}] 1]
        set y_tail_gate [lindex [pad_spot $lt_tail] 1]
        set u_set [column_s $buffer_n 1]
        set u_clock [expr {$u_set + 0.45}]
        set clock_p [strip $sizes clock_p {VDD clkb} {CLK}]
        set clock_p [add_pad $clock_p CLK [expr {$u_clock - 0.02}]]
        set clock_p [place $clock_p $u_clock 1 [expr {$y_lt + $lt_gap + [dict get $clock_p half]}] 1]
        set y_clock [lindex [pad_spot $clock_p] 1]
        set y_vdd [expr {max($y_tail_gate, $y_clock) + 0.34}]
    }
}

proc place_sr_p {} {
    uplevel 1 {
        # SET-RESET LATCH P
        # The set contact sits under the second finger, in the row of the latch
        # tail's gate contact.  A latch tail that reaches it moves it out onto
        # the set wire, and a row higher, clear of the tail's gate.
        set sr_p [strip $sizes sr_p {Q VDD Q} {QB sn}]
        set pitch_sr [dict get $sr_p pitch]
        set sr_p [add_pad $sr_p QB $b [expr {[dict get $sr_p edge] + 0.505}]]
        set u_sn [expr {$a + 1.5 * $pitch_sr}]
        if {$tail_out + 0.42 > $u_sn} {
            set u_sn $u_set
            set y_vdd [expr {$y_vdd + 0.54}]
        }
        set sr_p [add_pad $sr_p sn $u_sn [expr {-[dict get $sr_p half] - 0.615}]]
        set sr_p [place $sr_p $a 1 [expr {$y_vdd + 0.275 + [dict get $sr_p half]}] 1]
        set p_top [expr {[lindex [pad_spot $sr_p] 1] + 0.35}]
    }
}

proc place_second_n {} {
    uplevel 1 {
        # SECOND N REGION: set-reset latch n, clock inverter n
        set well_top [expr {$p_top + $band + $well_over}]
        set n2_bottom [expr {$well_top + $well_gap + $band}]
        set sr_n [strip $sizes sr_n {Q qs VSS} {sn QB}]
        set pitch_sr [dict get $sr_n pitch]
        set sr_n [add_pad $sr_n QB $b [expr {[dict get $sr_n edge] + 0.505}]]
        set sr_n [add_pad $sr_n sn [expr {$a + 0.5 * $pitch_sr}] [expr {-[dict get $sr_n half] - 0.275}]]
        set sr_n [place $sr_n $a 1 [expr {$n2_bottom + 0.35 + [dict get $sr_n edge] + 0.505}] -1]
        set clock_n [strip $sizes clock_n {VSS clkb} {CLK}]
        set clock_n [add_pad $clock_n CLK [expr {$u_clock - 0.02}]]
        set clock_n [place $clock_n $u_clock 1 [expr {$n2_bottom + 0.35 + [pad_v $clock_n]}] -1]
        set n2_top [expr {max([lindex [pad_spot $sr_n 1] 1], [back_edge $clock_n]) + 0.35}]
    }
}

proc measure_width {} {
    uplevel 1 {
        # WIDTH
        lassign [pocket_box $precharge] - - x2
        set u_strap [expr {max($x2 + $band / 2, $u_set + 0.40)}]
        set u_clk [expr {max($pair_reach + 0.45, $u_strap + 0.40, [column_s $clock_p 1] + 0.85)}]
        set u_ring [expr {max($u_clk + 0.30, $x2 + $band + $well_over + $well_gap)}]
        foreach strip [list $tail $lt_tail $clock_p $clock_n] {
            foreach k [list 0 [llength [dict get $strip gates]]] {
                set u_ring [expr {max($u_ring, abs([column_s $strip $k]) + 0.445)}]
            }
        }
    }
}

proc draw_halves {} {
    uplevel 1 {
        # HALVES
        set y_exit $y_pull
        set plan [dict create quad $quad upper $upper lower $lower y_middle $y_middle y_inputs $y_inputs y_inputs_up $y_inputs_up \
            y_pair_top $y_pair_top tail_top $tail_top y_exit $y_exit u_side $u_side \
            pull $pull latch_n $latch_n buffer_n $buffer_n latch_p $latch_p precharge $precharge \
            buffer_p $buffer_p y_vss $y_vss y_lt $y_lt y_pring $y_pring u_precharge $u_precharge u_strap $u_strap u_clk $u_clk u_ring $u_ring \
            y_clk $y_clk sr_p $sr_p sr_n $sr_n n_top $n_top n2_bottom $n2_bottom n2_top $n2_top]
        foreach side {-1 1} {
            half $plan
        }
        set side 1
    }
}

proc draw_middle {} {
    uplevel 1 {
        # MIDDLE
        draw_strip $tail
        axis_wiring $tail tail [expr {-[dict get $tail half] - 0.19}] [expr {[dict get $tail v0] + 0.1}]

        # A tail finger reaching past the latch-up reach of the ring below gets
        # a substrate tap column at each end.
        if {$tail_top > 14.5} {
            set y1 [expr {[gate_edge $tail] + 0.3}]
            foreach k [list 0 [llength [dict get $tail gates]]] sign {-1 1} {
                set u [expr {[column_s $tail $k] + $sign * 0.56}]
                put psd [expr {$u - 0.115}] $y1 [expr {$u + 0.115}] $tail_top
                put psc [expr {$u - 0.085}] [expr {$y1 + 0.2}] [expr {$u + 0.085}] [expr {$tail_top - 0.2}]
                put li [expr {$u - 0.085}] -0.1 [expr {$u + 0.085}] $tail_top
            }
        }
        lassign [pad_spot $tail] u
        via $u $y_clk m1 m2
        hwire m2 [expr {-$u_clk}] [expr {max($u_clk, $u)}] $y_clk 0.26
        if {!$quad} {
            put li -0.085 $tail_top 0.085 [expr {[back_edge $upper] - 0.275 - [dict get $upper drop]}]
        }
        draw_strip $lt_tail
        axis_wiring $lt_tail lt [expr {-[dict get $lt_tail half] - $lt_gap + 0.085}] [expr {$y_vdd - [dict get $lt_tail v0] + 0.085}]
        put li [expr {-$u_ring}] [expr {$y_vdd - 0.085}] $u_ring [expr {$y_vdd + 0.085}]

        # clock inverter, on the right
        draw_strip $clock_p
        draw_strip $clock_n
        column_li $clock_p 0 [expr {-[dict get $clock_p half] - $lt_gap + 0.075}]
        column_li $clock_n 0 [expr {[dict get $clock_n v0] - $n2_top - 0.1}]
        lassign [pad_spot $clock_p] u y_clock_p
        lassign [pad_spot $clock_n] - y_clock_n
        via $u $y_clock_p m1 m3
        via $u $y_clock_n m1 m3
        vwire m3 $u $y_clock_p $y_clock_n 0.30
        hwire m3 $u $u_clk $y_clock_p 0.30
        via $u_clk $y_clock_p m2 m3
        lassign [pad_spot $precharge] - y_precharge
        vwire m2 $u_clk $y_precharge $y_clock_p 0.26
        set u [column_s $clock_p 1]
        set y_clkb [column_v $clock_p -1]
        stack $u $y_clkb m3
        stack $u [column_v $clock_n 1] m2
        vwire m2 $u $y_clkb [column_v $clock_n 1] 0.26
        lassign [pad_spot $lt_tail] u_tail_gate y_tail_pad
        hwire m3 $u_tail_gate $u $y_clkb 0.30
        # as wide as the via landing when that comes near the wire, to avoid a notch
        vwire m3 $u_tail_gate $y_clkb $y_tail_pad [expr {$y_tail_pad - $y_clkb < 0.615 ? 0.33 : 0.30}]
        via $u_tail_gate $y_tail_pad m1 m3
    }
}

proc draw_rings {} {
    uplevel 1 {
        # GUARD RINGS
        ring psd psc [expr {-$u_ring}] 0 $u_ring $n_top
        ring nsd nsc [expr {-$u_ring}] $y_pring $u_ring $p_top
        ring psd psc [expr {-$u_ring}] $n2_bottom $u_ring $n2_top
        shape nwell [expr {-$u_ring - $band - $well_over}] $well_bottom \
            [expr {$u_ring + $band + $well_over}] [expr {$p_top + $band + $well_over}]

        paint_all
    }
}

proc label_ports {} {
    uplevel 1 {
        # PORTS
        set y_out [column_v $sr_p 1]
        lassign [pad_spot $pull] u_pull y_pull
        set labels [dict create \
            CLK [list m2 [expr {-$u_clk}] $y_clk] \
            Q [list m2 [expr {-$a}] $y_out] \
            QB [list m2 $a $y_out] \
            VDD [list m1 [expr {-$u_ring - $band / 2}] [expr {$p_top - 0.3}]] \
            VSS [list m1 [expr {-$u_ring - $band / 2}] 0.3] \
            dip [list m1 [expr {-$u_pull}] $y_pull] \
            din [list m1 $u_pull $y_pull] \
            outp [list m2 [expr {-$a}] [expr {$n_top - 0.3}]] \
            outn [list m2 $a [expr {$n_top - 0.3}]]]
        if {$quad} {
            dict set labels INP [list m2 [expr {-$u_side}] $y_inputs]
            dict set labels INN [list m3 $u_side $y_inputs]
        } else {
            lassign [pad_spot $upper] u y
            dict set labels INP [list m1 [expr {-$u}] $y]
            dict set labels INN [list m1 $u $y]
        }
        set index 1
        foreach port $ports {
            label_port $port {*}[dict get $labels $port] $index
            incr index
        }

        # probed nets
        # The benches reach these nets by name, which needs a label in the top cell.
        foreach net {dip din outp outn} {
            label_net $net {*}[dict get $labels $net]
        }
    }
}

# MAIN

proc build {} {
    global env ports side band well_gap well_over channel wire

    require_env {SIZES LIMITS GDS}
    set top [cell_name comparator]
    set sizes [read_sizes $env(SIZES) [read_limits $env(LIMITS)]]
    start_cell $top

    place_tail
    place_pair
    place_pulldown
    place_latch_n
    place_p_well
    place_latch_tail
    place_sr_p
    place_second_n
    measure_width
    draw_halves
    draw_middle
    draw_rings
    label_ports
    write_cell $top $env(GDS)
}

if {[catch build message]} {
    puts stderr "comparator: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
