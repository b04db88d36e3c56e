# ------------------------------------------------------------------------------
# lo24_latch.tcl  Drawing procedures for the lo24 divider stages
# ------------------------------------------------------------------------------

namespace eval lo24 {
    variable fy 1
    variable vias {}
}

# ==============================================================================
# Drawing primitives
# ==============================================================================
# Coordinates are in um, with the stage axis at x = 0 and the vcc band at
# y = 0. While fy is -1 every y is mirrored, which draws the master as the
# mirror image of the slave.

proc lo24::um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc lo24::mirror {flip} {
    variable fy
    set fy $flip
}

proc lo24::gbox {x1 y1 x2 y2} {
    variable fy
    set ya [expr {$fy * $y1}]
    set yb [expr {$fy * $y2}]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($ya, $yb)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($ya, $yb)}]]
}

proc lo24::rect {layer x1 y1 x2 y2} {
    gbox $x1 $y1 $x2 $y2
    paint $layer
}

# Wires run half their width past both end points, so a cut at an end keeps
# the endcap enclosure
proc lo24::hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    set left [expr {min($x1, $x2) - $half}]
    set right [expr {max($x1, $x2) + $half}]
    rect $layer $left [expr {$y - $half}] $right [expr {$y + $half}]
}

proc lo24::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    set low [expr {min($y1, $y2) - $half}]
    set high [expr {max($y1, $y2) + $half}]
    rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
}

proc lo24::label_net {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    gbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# Via stack between metal levels low and high, centred on (x, y). Cuts are
# queued and painted last, because paint laid over a contact later would
# replace it. Every landing pad is 0.4 um square (Mn.d area).
proc lo24::via {x y low high} {
    variable vias
    set metals {m1 m2 m3 m4 m5}
    set cuts   {via1 via2 via3 via4}
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] \
            [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $low} {$level < $high} {incr level} {
        gbox [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        lappend vias [list [box values] [lindex $cuts [expr {$level - 1}]]]
    }
}

# Single cut without landing pads, for places where the pads would not fit
proc lo24::cut {type x y} {
    variable vias
    gbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend vias [list [box values] $type]
}

# Row of cuts along x from x1 to x2 at y, without landing pads
proc lo24::cuts {type x1 y x2} {
    variable vias
    gbox $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    lappend vias [list [box values] $type]
}

proc lo24::flush_vias {} {
    variable vias
    foreach item $vias {
        box {*}[lindex $item 0]
        paint [lindex $item 1]
    }
    set vias {}
}

# ==============================================================================
# Devices
# ==============================================================================

proc lo24::place {cell x y} {
    variable fy
    gbox $x $y $x $y
    if {$fy < 0} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

proc lo24::npn {x y} {
    place npn13G2 $x $y
}

# rppd body runs in y; returns the distance from the centre to either end pad
proc lo24::rppd {x y width length} {
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0]
    place $cell $x $y
    return [expr {$length / 2.0 + 0.24}]
}

proc lo24::cmim {x y size} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    place $cell $x $y
}

proc lo24::hvnmos {x y fingers width} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos \
        w $width l 0.45 nf $fingers topc 0]
    place $cell $x $y
}

proc lo24::hvpmos {x y fingers width} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos \
        w $width l 0.45 nf $fingers topc 1 guard 1]
    place $cell $x $y
}

# ==============================================================================
# Switch with drain, source and gate bars
# ==============================================================================
# The kit's hv nmos has a Metal2 strip on every diffusion (drains at even
# positions from the left), from w/2 - 0.125 below to w/2 + 0.065 above the
# centre, and a Metal2 pad under every gate. Drains are joined on Metal3 near
# the top, sources on Metal3 near the bottom, and the gate pads by a Metal2
# bar that keeps 0.21 um from the strip ends. Returns the bar positions that
# sink_ends needs.

proc lo24::switch {x y fingers width} {
    hvnmos $x $y $fingers $width
    set pitch 0.83
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2 == 0} {
            lappend drains [expr {$first + $i * $pitch}]
        } else {
            lappend sources [expr {$first + $i * $pitch}]
        }
    }
    set top    [expr {$width / 2.0}]
    set ydrain [expr {$y + $top - 0.25}]
    set ysrc   [expr {$y - $top + 0.5}]

    # drain and source bars
    foreach xd $drains {
        cut via2 $xd $ydrain
    }
    foreach xs $sources {
        cut via2 $xs $ysrc
    }
    set left  [expr {min([lindex $drains 0], $x) - 0.15}]
    set right [expr {max([lindex $drains end], $x) + 0.15}]
    hwire m3 $left $right $ydrain 0.4
    hwire m3 [expr {[lindex $sources 0] - 0.15}] [expr {[lindex $sources end] + 0.15}] $ysrc 0.4

    # gate bar under the gate pads
    set gfirst [expr {$first + $pitch / 2.0 - 0.115}]
    set glast  [expr {$first + ($fingers - 0.5) * $pitch + 0.115}]
    rect m2 $gfirst [expr {$y - $top - 0.5}] [expr {$glast + 1.0}] [expr {$y - $top - 0.085}]
    return [list $ydrain $ysrc [expr {$y - $top - 0.2925}] $left $right \
        [lindex $sources 0] [lindex $sources end] [expr {$glast + 0.8}]]
}

# ==============================================================================
# Latch
# ==============================================================================
# One ECL latch as the slave is drawn: the vcc band lies above at y = 0 and
# the latch grows downward. Each pair sits at x = -3.3 and +3.3 with q_n on the
# left, so Q3, Q5 and Q1 share the left column and Q4, Q6 and Q2 the right.
# The followers sit at x = -10.4 (Q8) and +10.4 (Q7) with their sinks below.
#
# size keys: rc_w rc_l rt_w rt_l sink_w sink_l tail_nf tail_w sinksw_nf sinksw_w

namespace eval lo24 {
    variable pair   3.3
    variable follow 10.4
    variable y_rc   -2.3
    variable y_1    -7.3
    variable y_2    -14.3
    variable y_3    -21.3
    variable y_rt   -26.2
    variable y_sw   -33.6
    variable y_gnd  -41.3
    variable y_en   -39.4
    variable y_sink -11.4
}

proc lo24::latch {size} {
    variable pair
    variable follow
    variable y_rc
    variable y_1
    variable y_2
    variable y_3
    variable y_rt
    variable y_sw
    variable y_gnd
    variable y_sink
    set xl [expr {-$pair}]
    set xr $pair

    # ----- transistors
    npn $xl $y_1
    npn $xr $y_1
    npn $xl $y_2
    npn $xr $y_2
    npn $xl $y_3
    npn $xr $y_3
    npn [expr {-$follow}] $y_1
    npn $follow $y_1

    # ----- collector loads and q columns
    set reach [rppd $xl $y_rc [dict get $size rc_w] [dict get $size rc_l]]
    rppd $xr $y_rc [dict get $size rc_w] [dict get $size rc_l]
    set pad [expr {[dict get $size rc_w] / 2.0 - 0.07}]
    foreach x [list $xl $xr] {
        rect m2 [expr {$x - $pad}] [expr {$y_rc + $reach}] [expr {$x + $pad}] -1.0
        cuts via2 [expr {$x - $pad + 0.1}] [expr {$y_rc - $reach}] [expr {$x + $pad - 0.1}]
        hwire m3 [expr {$x - $pad + 0.2}] [expr {$x + $pad - 0.2}] [expr {$y_rc - $reach}] 0.4
    }
    set col_bottom_n [expr {$y_2 - 2.8}]
    set col_bottom_p [expr {$y_2 - 2.0}]
    vwire m3 $xl [expr {$y_rc - $reach}] $col_bottom_n 0.4
    vwire m3 $xr [expr {$y_rc - $reach}] $col_bottom_p 0.4

    # collector taps of Q3 to Q6, on the bar above each emitter. The landing
    # stays under 1 um wide, since a longer run beside the emitter pad would
    # need 0.24 um (M2.e) and only 0.215 um is left.
    foreach x [list $xl $xr] {
        foreach y [list $y_1 $y_2] {
            rect m2 [expr {$x - 0.45}] [expr {$y + 1.0}] [expr {$x + 0.45}] [expr {$y + 1.3}]
            rect m3 [expr {$x - 0.45}] [expr {$y + 1.0}] [expr {$x + 0.45}] [expr {$y + 1.3}]
            cuts via1 [expr {$x - 0.4}] [expr {$y + 1.14}] [expr {$x + 0.4}]
            cuts via2 [expr {$x - 0.4}] [expr {$y + 1.14}] [expr {$x + 0.4}]
        }
    }

    # ----- emitter lines: data, hold, tail
    foreach y [list $y_1 $y_2 $y_3] {
        hwire m2 $xl $xr $y 0.8
    }

    # data to Q1 and hold to Q2, on Metal3 past the hold line
    vwire m3 -1.6 $y_1 [expr {$y_3 + 1.14}]
    vwire m3 1.6 $y_2 [expr {$y_3 + 1.14}]
    cut via2 -1.6 $y_1
    cut via2 1.6 $y_2
    foreach {x bar} [list -1.6 [expr {$xl + 0.9}] 1.6 [expr {$xr - 0.9}]] {
        rect m1 $bar [expr {$y_3 + 1.02}] [expr {$x + 0.25 * ($x < 0 ? 1 : -1)}] [expr {$y_3 + 1.26}]
        rect m2 [expr {$x - 0.25}] [expr {$y_3 + 0.99}] [expr {$x + 0.25}] [expr {$y_3 + 1.29}]
        cut via1 $x [expr {$y_3 + 1.14}]
        cut via2 $x [expr {$y_3 + 1.14}]
    }

    # ----- base stubs, taken down from the inner end of each base bar
    # Q3 and Q4 (data inputs) and Q1, Q2 (clock) end on Metal4 for the stage
    # to route. Q5 and Q6 close the cross-coupling here on two Metal4 tracks.
    set stubs [list \
        $xl $y_1 2.0  $xr $y_1 2.8 \
        $xl $y_2 2.0  $xr $y_2 2.8 \
        $xl $y_3 2.8  $xr $y_3 2.0]
    foreach {x y drop} $stubs {
        set xs [expr {$x < 0 ? -2.6 : 2.6}]
        vwire m1 $xs [expr {$y - 1.25}] [expr {$y - $drop}]
        via $xs [expr {$y - $drop}] 1 4
    }
    hwire m4 -2.6 $xr [expr {$y_2 - 2.0}]
    via $xr [expr {$y_2 - 2.0}] 3 4
    hwire m4 $xl 2.6 [expr {$y_2 - 2.8}]
    via $xl [expr {$y_2 - 2.8}] 3 4

    # ----- followers
    foreach side {-1 1} {
        set x [expr {$side * $follow}]
        set xc [expr {$side * $pair}]

        # collector to the vcc band
        vwire m1 $x [expr {$y_1 + 1.3}] -1.45 0.6
        via $x -1.45 1 2

        # base from the q column, jogged clear of the emitter pad
        set xj [expr {$side * 7.3}]
        rect m1 [expr {$x - $side * 0.5}] [expr {$y_1 - 1.25}] $xj [expr {$y_1 - 1.01}]
        via $xj [expr {$y_1 - 1.13}] 1 4
        hwire m4 $xj $xc [expr {$y_1 - 1.13}]
        via $xc [expr {$y_1 - 1.13}] 3 4

        # emitter to the sink resistor
        set reach [rppd $x [expr {$y_sink - [dict get $size sink_l] / 2.0 - 0.24}] \
            [dict get $size sink_w] [dict get $size sink_l]]
        set y_bottom [expr {$y_sink - 2.0 * $reach}]
        vwire m2 $x $y_1 $y_sink 0.4

        # sink switch
        set bars [switch $x $y_sw [dict get $size sinksw_nf] [dict get $size sinksw_w]]
        set y_turn [expr {$y_sw + [dict get $size sinksw_w] / 2.0 + 1.2}]
        vwire m2 $x $y_bottom $y_turn 0.4
        via $x $y_turn 2 3
        vwire m3 $x $y_turn [lindex $bars 0]
        sink_ends $bars
    }

    # ----- tail resistor and switch
    # The tail path is 1 um wide with a row of cuts at each level, since it
    # carries the whole tail current (3 mA in div1).
    set reach [rppd 0 $y_rt [dict get $size rt_w] [dict get $size rt_l]]
    set pad [expr {[dict get $size rt_w] / 2.0 - 0.07}]
    vwire m2 0 $y_3 [expr {$y_rt + $reach}] 1.0
    cuts via2 [expr {0.1 - $pad}] [expr {$y_rt - $reach}] [expr {$pad - 0.1}]
    hwire m3 [expr {0.2 - $pad}] [expr {$pad - 0.2}] [expr {$y_rt - $reach}] 0.4
    set bars [switch 0 $y_sw [dict get $size tail_nf] [dict get $size tail_w]]
    vwire m3 0 [expr {$y_rt - $reach}] [lindex $bars 0] 0.8
    sink_ends $bars
}

# Source bar to the gnd rail and gate bar to the en line of one switch
proc lo24::sink_ends {bars} {
    variable y_gnd
    variable y_en
    lassign $bars ydrain ysrc ygate left right sfirst slast xen
    set xg [expr {$sfirst - 0.6}]
    hwire m3 $xg $slast $ysrc 0.4
    vwire m3 $xg $ysrc $y_gnd 0.6
    via $xen $ygate 2 4
    vwire m4 $xen $ygate $y_en 0.4
}

# ==============================================================================
# Substrate tap and ground rail
# ==============================================================================

proc lo24::ground_rail {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.45}] $x2 [expr {$y + 0.45}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    foreach layer {m1 m2 m3} {
        hwire $layer $x1 $x2 $y 0.9
    }
    variable vias
    gbox [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    lappend vias [list [box values] via1]
    lappend vias [list [box values] via2]
}

# ==============================================================================
# Stage
# ==============================================================================
# Master above the vcc band, mirrored, and slave below it. The pairs straddle
# the stage axis x = 0, and each p net mirrors its n net wherever the circuit
# has no crossing. The clock inputs and bias switches sit at the sides, and so
# do the master's dummy loads or, in a quadrature stage, its output ports.
#
# clock keys: cc and cd, the sides in um of the coupling and dummy MIM caps
# (cd only without quadrature)

namespace eval lo24 {
    variable x_clk  14.5
    variable x_rb   15.8
    variable x_cap  17.5
    variable y_cap  -15.0
    variable y_dum  10.0
    variable x_on   -23.25
    variable x_off  -29.8
    variable x_edge 33.5
}

proc lo24::stage {master slave clock quadrature} {
    variable pair
    variable follow
    variable y_1
    variable y_3
    variable y_gnd
    variable y_en
    variable x_clk
    variable x_rb
    variable x_cap
    variable y_cap
    variable y_dum
    variable x_on
    variable x_off
    variable x_edge

    # ----- latches
    mirror -1
    latch $master
    mirror 1
    latch $slave

    # ----- supply band, ground rails and enable
    rect m2 -13.4 -1.7 13.4 1.7
    label_net vcc m2 -12.0 -1.0 -11.0 1.0 1
    foreach side {-1 1} {
        ground_rail -31.0 [expr {$x_edge + 0.4}] [expr {$side * $y_gnd}]
    }
    vwire m3 $x_edge [expr {$y_gnd - 0.45}] [expr {0.45 - $y_gnd}] 0.6
    vwire m4 [expr {-$x_edge}] [expr {$y_en - 0.15}] [expr {0.15 - $y_en}]
    hwire m4 [expr {-$x_edge}] 12.4 $y_en
    hwire m4 [expr {-$x_edge}] 12.4 [expr {-$y_en}]
    label_net gnd m3 [expr {$x_edge - 0.3}] -1.0 [expr {$x_edge + 0.3}] 1.0 1
    label_net en m4 [expr {-$x_edge - 0.15}] -20.0 [expr {-$x_edge + 0.15}] -19.0 1

    # ----- master collectors to slave data bases
    set y_in_p [expr {$y_1 - 2.0}]
    set y_in_n [expr {$y_1 - 2.8}]
    foreach {side y_base} [list 1 $y_in_p -1 $y_in_n] {
        set xc [expr {$side * $pair}]
        set xm [expr {$side * 1.1}]
        via $xc 3.5 3 4
        hwire m4 $xc $xm 3.5
        via $xm 3.5 4 5
        vwire m5 $xm 3.5 $y_base 0.4
        via $xm $y_base 4 5
        hwire m4 $xm [expr {-$side * 2.6}] $y_base
    }

    # ----- slave collectors to master data bases
    foreach {side y_base} [list -1 $y_in_p 1 $y_in_n] {
        set xc [expr {$side * $pair}]
        set xm [expr {$side * 5.6}]
        via $xc -3.5 3 4
        hwire m4 $xc $xm -3.5
        via $xm -3.5 4 5
        vwire m5 $xm -3.5 [expr {-$y_base}] 0.4
        via $xm [expr {-$y_base}] 4 5
        hwire m4 $xm [expr {$side * 2.6}] [expr {-$y_base}]
    }

    # ----- clock lines
    # clk_p runs down the left side to master Q1 and slave Q2, clk_n down the
    # right side to master Q2 and slave Q1. They swap tracks at the clock
    # pairs, so both have the same length.
    set near [expr {$y_3 - 2.0}]
    set far  [expr {$y_3 - 2.8}]
    vwire m4 [expr {-$x_clk}] [expr {$near - 0.15}] [expr {0.15 - $far}]
    vwire m4 $x_clk [expr {$far - 0.15}] [expr {0.15 - $near}]
    hwire m4 [expr {-$x_clk}] 2.6 $near
    hwire m4 [expr {-$x_clk}] -2.6 [expr {-$far}]
    hwire m4 $x_clk -2.6 $far
    hwire m4 $x_clk 2.6 [expr {-$near}]
    label_net clk_p m4 [expr {-$x_clk - 0.15}] 4.0 [expr {-$x_clk + 0.15}] 5.0
    label_net clk_n m4 [expr {$x_clk - 0.15}] 4.0 [expr {$x_clk + 0.15}] 5.0

    # coupling capacitors, top plate on the clock line
    set size [dict get $clock cc]
    foreach {side net} {-1 in_p 1 in_n} {
        set xc [expr {$side * ($x_cap + $size / 2.0 + 0.6)}]
        cmim $xc $y_cap $size
        top_plate $xc $y_cap $size [expr {$side * $x_clk}] $side 4
        set xo [expr {$xc + $side * ($size / 2.0 - 0.4)}]
        label_net $net m5 [expr {$xo - 0.5}] [expr {$y_cap - 0.5}] [expr {$xo + 0.5}] [expr {$y_cap + 0.5}] 1
    }

    # base bias resistors, clock end at the bottom
    foreach side {-1 1} {
        set x [expr {$side * $x_rb}]
        set reach [rppd $x -8.0 1 7.5]
        via $x [expr {-8.0 - $reach}] 2 4
        hwire m4 $x [expr {$side * $x_clk}] [expr {-8.0 - $reach}]
        via $x [expr {-8.0 + $reach}] 2 3
        vwire m3 $x [expr {-8.0 + $reach}] 0
    }
    hwire m3 [expr {$x_off - 0.415}] $x_rb 0
    label_net bias m3 8.0 -0.15 9.0 0.15

    # ----- bias switches
    # xmb_on passes vrep to the bias node, xmb_off pulls it to vcc when off.
    # The Metal2 strips of xmb_on are 0.83 um apart, with vrep on the outer
    # and middle ones and bias on the two between.
    hvpmos $x_on 0 4 10
    hvpmos $x_off 0 1 0.5
    foreach strip {-2 0 2} {
        cut via2 [expr {$x_on + $strip * 0.83}] 3.0
    }
    foreach strip {-1 1} {
        cut via2 [expr {$x_on + $strip * 0.83}] 0
    }
    hwire m3 [expr {$x_on + 1.66}] [expr {-$x_edge + 0.5}] 3.0
    label_net vrep m3 [expr {-$x_edge + 0.5}] 2.85 [expr {-$x_edge + 1.5}] 3.15 1

    # xmb_on gate pads joined at both ends, 0.21 um clear of the strips
    rect m2 [expr {$x_on - 1.36}] 5.18 [expr {$x_on + 1.36}] 5.5
    rect m2 [expr {$x_on - 1.36}] -5.5 [expr {$x_on + 1.36}] -5.18
    rect m2 [expr {$x_on - 0.3}] 5.18 [expr {$x_on + 0.3}] 6.5
    cut via2 $x_on 6.2
    hwire m3 $x_on [expr {-$x_edge + 0.5}] 6.2
    label_net enb m3 [expr {-$x_edge + 0.5}] 6.05 [expr {-$x_edge + 1.5}] 6.35 1

    # body rings and xmb_off source to the vcc band
    # The Metal1 ring of xmb_on starts 2.09 um either side of its centre.
    set ring 2.09
    rect m2 [expr {$x_on + 2.45}] -0.6 -13.4 0.6
    rect m1 [expr {$x_on + $ring}] -0.3 [expr {$x_on + 2.85}] 0.3
    via [expr {$x_on + 2.65}] 0 1 2
    rect m1 [expr {$x_off + 0.845}] -0.5 [expr {$x_on - $ring}] 0.1
    rect m2 [expr {$x_off + 0.315}] -0.22 [expr {$x_off + 1.35}] 0.22
    via [expr {$x_off + 1.15}] 0 1 2

    # xmb_off drain to bias, gate to en
    rect m2 [expr {$x_off - 1.3}] -0.22 [expr {$x_off - 0.315}] 0.22
    cut via2 [expr {$x_off - 0.415}] 0
    rect m2 [expr {$x_off - 0.115}] 0.325 [expr {$x_off + 0.115}] 1.5
    rect m2 [expr {$x_off - 0.115}] -1.215 [expr {$x_off + 0.115}] -0.325
    via $x_off 1.6 2 4
    hwire m4 $x_off [expr {-$x_edge}] 1.6

    # ----- master outputs
    # A quadrature stage takes its Q ports on the master followers' Metal2,
    # the mirror image of the slave's I ports. A Metal3 run out to the sides
    # put about 1.5 fF more on each Q net than on I, which delays Q by about
    # half a degree at the divided frequency.
    if {$quadrature} {
        label_net qout_p m2 [expr {$follow - 0.2}] 8.5 [expr {$follow + 0.2}] 9.0 1
        label_net qout_n m2 [expr {-$follow - 0.2}] 8.5 [expr {-$follow + 0.2}] 9.0 1
    } else {
        set size [dict get $clock cd]
        foreach side {-1 1} {
            set xc [expr {$side * 24.0}]
            cmim $xc $y_dum $size
            set xi [expr {$side * 20.0}]
            top_plate $xc $y_dum $size $xi $side 3
            hwire m3 $xi [expr {$side * $follow}] $y_dum
            via [expr {$side * $follow}] $y_dum 2 3
            vwire m5 $xc $y_dum [expr {-$y_gnd}] 0.8
            via $xc [expr {-$y_gnd}] 3 5
        }
    }

    # ----- inner net labels
    label_net mq_p m3 [expr {$pair - 0.15}] 5.0 [expr {$pair + 0.15}] 6.0
    label_net mq_n m3 [expr {-$pair - 0.15}] 5.0 [expr {-$pair + 0.15}] 6.0
    label_net sq_p m3 [expr {$pair - 0.15}] -6.0 [expr {$pair + 0.15}] -5.0
    label_net sq_n m3 [expr {-$pair - 0.15}] -6.0 [expr {-$pair + 0.15}] -5.0
    if {!$quadrature} {
        label_net mout_p m2 [expr {$follow - 0.2}] 8.5 [expr {$follow + 0.2}] 9.0
        label_net mout_n m2 [expr {-$follow - 0.2}] 8.5 [expr {-$follow + 0.2}] 9.0
    }
    label_net out_p m2 [expr {$follow - 0.2}] -9.0 [expr {$follow + 0.2}] -8.5 1
    label_net out_n m2 [expr {-$follow - 0.2}] -9.0 [expr {-$follow + 0.2}] -8.5 1
    label_net xmaster_tail m2 -0.2 22.5 0.2 23.0
    label_net xslave_tail m2 -0.2 -23.0 0.2 -22.5

    flush_vias
}

# Top plate of a MIM capacitor to a via stack at x_via: TopMetal1 strap,
# TopVia1 on a Metal5 island, then Metal4 and Metal3 below
proc lo24::top_plate {xc yc size x_via side low} {
    variable vias
    set inner [expr {$xc - $side * ($size / 2.0 - 0.7)}]
    set x_tv [expr {$x_via + $side * 0.65}]
    rect m6 $inner [expr {$yc - 0.82}] [expr {$x_tv - $side * 0.63}] [expr {$yc + 0.82}]
    rect m5 [expr {$x_via - $side * 0.3}] [expr {$yc - 0.31}] [expr {$x_tv + $side * 0.31}] [expr {$yc + 0.31}]
    gbox [expr {$x_tv - 0.31}] [expr {$yc - 0.31}] [expr {$x_tv + 0.31}] [expr {$yc + 0.31}]
    lappend vias [list [box values] via5]
    via $x_via $yc $low 5
}

# ==============================================================================
# Cell set-up and output
# ==============================================================================

# Draws the stage into a new cell and writes name.gds in the current folder.
# With quadrature set, the master followers leave the stage as qout_p and
# qout_n instead of driving dummy loads. Magic ends with status 0 after a Tcl
# error in batch mode, so any error is turned into exit status 1 here.
proc lo24::build {name master slave clock {quadrature 0}} {
    if {[catch {
        drc off
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
        load $name
        stage $master $slave $clock $quadrature
        select top cell
        gds write $name.gds
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
