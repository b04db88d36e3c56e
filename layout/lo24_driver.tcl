# ------------------------------------------------------------------------------
# lo24_driver.tcl  Layout of the CML output driver
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lo24_latch.tcl]

# ==============================================================================
# Floorplan
# ==============================================================================
# The driver axis is x = 0 and the vcc band lies at y = 0. The pair and the
# tail grow downward from the band, the base divider and its capacitor sit
# above it. Q_N, RL_P, RB_N and CC_N are on the left, their p or n partners
# mirrored on the right, so out_p leaves on the left and out_n on the right.

namespace eval driver {
    variable x_pair  {3.3 9.9}
    variable x_tail  {-9.9 -3.3 3.3 9.9}
    variable x_load  6.6
    variable x_rb    15.2
    variable x_cap   25.0
    variable y_load  -2.5
    variable y_pair  -7.8
    variable y_tail  -14.8
    variable y_rt    -21.55
    variable y_sw    -28.6
    variable y_gnd   -32.6
    variable y_top   17.5
    variable y_vb    2.0
    variable y_rb    -5.0
    variable y_rbot  5.0
    variable y_rtop  8.0
    variable x_en    -31.5
    variable x_join  30.8
    variable edge    31.0
}

# ==============================================================================
# Single-finger switch
# ==============================================================================
# On a 1 um finger the switch procedure of the latches draws its drain and
# source bars closer than the Metal3 space, so the single-finger switches get
# their own taps. Drain is the left strip (-1), source the right one (1), and
# strips lists the ones that get a Via2 cut. Returns the cut height and the
# bottom of the extended gate pad.

proc driver::small_switch {x y width strips} {
    lo24::hvnmos $x $y 1 $width
    set ycut [expr {$y - $width / 2.0 + 0.7}]
    foreach strip $strips {
        lo24::cut via2 [expr {$x + $strip * 0.415}] $ycut
    }

    # gate pad extended down to a via of its own
    set pad [expr {$y - $width / 2.0 + 0.02}]
    lo24::rect m2 [expr {$x - 0.115}] [expr {$pad - 0.75}] [expr {$x + 0.115}] $pad
    return [list $ycut [expr {$pad - 0.75}]]
}

# ==============================================================================
# Pair, loads and outputs
# ==============================================================================

proc driver::pair {} {
    variable x_pair
    variable x_load
    variable y_load
    variable y_pair

    # Q_N (x < 0) and Q_P (x > 0), two kit cells of one emitter each, since
    # the schematic's Nx=2 is two emitters at 1.5 mA
    foreach side {-1 1} {
        foreach x $x_pair {
            lo24::npn [expr {$side * $x}] $y_pair
        }
    }

    # collector taps on the bar above each emitter, joined on Metal3
    foreach side {-1 1} {
        foreach x $x_pair {
            set xc [expr {$side * $x}]
            lo24::rect m2 [expr {$xc - 0.45}] [expr {$y_pair + 1.0}] [expr {$xc + 0.45}] [expr {$y_pair + 1.3}]
            lo24::rect m3 [expr {$xc - 0.45}] [expr {$y_pair + 1.0}] [expr {$xc + 0.45}] [expr {$y_pair + 1.3}]
            lo24::cuts via1 [expr {$xc - 0.4}] [expr {$y_pair + 1.14}] [expr {$xc + 0.4}]
            lo24::cuts via2 [expr {$xc - 0.4}] [expr {$y_pair + 1.14}] [expr {$xc + 0.4}]
        }
        lo24::hwire m3 [expr {$side * [lindex $x_pair 0]}] [expr {$side * [lindex $x_pair 1]}] \
            [expr {$y_pair + 1.15}] 0.6
    }

    # RL_P and RL_N (146 Ohm), top pad to the vcc band, bottom pad to the
    # collector line
    foreach side {-1 1} {
        set x [expr {$side * $x_load}]
        set reach [lo24::rppd $x $y_load 2 0.86]
        set pad 0.93
        lo24::rect m2 [expr {$x - $pad}] [expr {$y_load + $reach}] [expr {$x + $pad}] -0.8
        lo24::cuts via2 [expr {$x - $pad + 0.1}] [expr {$y_load - $reach}] [expr {$x + $pad - 0.1}]
        lo24::hwire m3 [expr {$x - $pad + 0.2}] [expr {$x + $pad - 0.2}] [expr {$y_load - $reach}] 0.4
        lo24::rect m3 [expr {$x - 0.5}] [expr {$y_load - $reach}] [expr {$x + 0.5}] [expr {$y_pair + 1.15}]
    }

    # emitters on one Metal2 line, bases on Metal1 along the base bars
    lo24::hwire m2 [expr {-[lindex $x_pair 1]}] [lindex $x_pair 1] $y_pair 0.8
    foreach side {-1 1} {
        lo24::hwire m1 [expr {$side * [lindex $x_pair 0]}] [expr {$side * 17.4}] [expr {$y_pair - 1.14}] 0.24
    }
}

# ==============================================================================
# Tail mirror, degeneration and switches
# ==============================================================================

proc driver::tail {} {
    variable x_tail
    variable y_pair
    variable y_tail
    variable y_rt
    variable y_sw
    variable y_gnd
    variable x_en

    # QT, four kit cells of one emitter at 0.5 mA each
    foreach x $x_tail {
        lo24::npn $x $y_tail
        lo24::rect m2 [expr {$x - 0.45}] [expr {$y_tail + 1.0}] [expr {$x + 0.45}] [expr {$y_tail + 1.3}]
        lo24::rect m3 [expr {$x - 0.45}] [expr {$y_tail + 1.0}] [expr {$x + 0.45}] [expr {$y_tail + 1.3}]
        lo24::cuts via1 [expr {$x - 0.4}] [expr {$y_tail + 1.14}] [expr {$x + 0.4}]
        lo24::cuts via2 [expr {$x - 0.4}] [expr {$y_tail + 1.14}] [expr {$x + 0.4}]
    }
    set left  [lindex $x_tail 0]
    set right [lindex $x_tail end]
    lo24::hwire m3 $left $right [expr {$y_tail + 1.15}] 0.6
    lo24::hwire m2 $left $right $y_tail 0.8
    lo24::hwire m1 $left $right [expr {$y_tail - 1.14}] 0.24

    # tail: QT collectors up to the pair emitters, two cuts on each line
    foreach x {-6.6 0 6.6} {
        lo24::vwire m3 $x [expr {$y_tail + 1.15}] $y_pair 1.0
        lo24::cuts via2 [expr {$x - 0.4}] $y_pair [expr {$x + 0.4}]
    }

    # RT (655 Ohm / 4), fed from the QT emitter line
    set reach [lo24::rppd 0 $y_rt 8 4.8]
    set pad 3.93
    lo24::rect m2 -2.8 [expr {$y_rt + $reach}] 2.8 $y_tail
    lo24::cuts via2 [expr {0.1 - $pad}] [expr {$y_rt - $reach}] [expr {$pad - 0.1}]
    lo24::hwire m3 [expr {0.2 - $pad}] [expr {$pad - 0.2}] [expr {$y_rt - $reach}] 0.4

    # MT, one 8-finger switch of 40 um per QT emitter
    set pitch 7.4
    set count 4
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
        set bars [lo24::switch $x $y_sw 8 5]
    }
    lassign $bars ydrain ysrc
    set outer [expr {($count - 1) / 2.0 * $pitch + 3.32 + 0.15}]

    # drain bar up to RT, source plate down to the ground rail. The tail
    # current of 2 mA spreads over the full width of both.
    lo24::rect m3 [expr {-$outer}] [expr {$ydrain - 0.2}] $outer [expr {$ydrain + 0.4}]
    lo24::rect m3 [expr {0.2 - $pad}] [expr {$ydrain - 0.2}] [expr {$pad - 0.2}] [expr {$y_rt - $reach}]
    lo24::rect m3 [expr {-$outer}] $y_gnd $outer [expr {$ysrc + 0.2}]

    # gate bar across all six, to en at the left
    lo24::rect m2 [expr {-$outer - 2.0}] [expr {$y_sw - 3.0}] [expr {$outer - 0.1}] [expr {$y_sw - 2.585}]
    set x_gate [expr {-$outer - 1.8}]
    lo24::via $x_gate [expr {$y_sw - 2.79}] 2 4
    lo24::hwire m4 $x_gate $x_en [expr {$y_sw - 2.79}]

    # MTIE ties the tail emitter to vbn in power-down
    set x_tie -12.785
    set y_tie -21.5
    lassign [small_switch $x_tie $y_tie 1 {-1 1}] ycut ygate
    set x_vbn [expr {$x_tie - 0.415}]
    lo24::hwire m1 $x_vbn [lindex $x_tail 0] [expr {$y_tail - 1.14}] 0.24
    lo24::via $x_vbn [expr {$y_tail - 1.14}] 1 3
    lo24::vwire m3 $x_vbn [expr {$y_tail - 1.14}] $ycut
    lo24::vwire m3 [expr {$x_tie + 0.415}] $ycut $ydrain
    lo24::hwire m2 $x_tie [expr {$x_tie - 1.4}] [expr {$ygate + 0.15}]
    lo24::via [expr {$x_tie - 1.4}] [expr {$ygate + 0.15}] 2 4
    lo24::hwire m4 [expr {$x_tie - 1.4}] -28.0 [expr {$ygate + 0.15}]
    lo24::label_net enb m4 -28.5 [expr {$ygate}] -27.5 [expr {$ygate + 0.3}] 1
    lo24::label_net vbn m3 [expr {$x_vbn - 0.15}] -18.5 [expr {$x_vbn + 0.15}] -17.5 1
}

# ==============================================================================
# Input coupling and base bias
# ==============================================================================

proc driver::inputs {} {
    variable x_rb
    variable x_cap
    variable y_pair
    variable y_rb
    variable y_vb

    set y_base [expr {$y_pair - 1.14}]
    foreach {side net} {1 in_p -1 in_n} {
        # CC_P and CC_N (96 fF), top plate on the base line
        set xc [expr {$side * $x_cap}]
        set x_via [expr {$xc - $side * 7.6}]
        lo24::cmim $xc $y_base 8
        lo24::top_plate $xc $y_base 8 $x_via $side 1
        set xo [expr {$xc + $side * 3.6}]
        lo24::label_net $net m5 [expr {$xo - 0.5}] [expr {$y_base - 0.5}] [expr {$xo + 0.5}] [expr {$y_base + 0.5}] 1

        # RB_P and RB_N (2 kOhm), the Metal1 of the lower end on the base line
        set x [expr {$side * $x_rb}]
        set reach [lo24::rppd $x $y_rb 1 7.5]
        lo24::via $x [expr {$y_rb + $reach}] 2 3
        lo24::vwire m3 $x [expr {$y_rb + $reach}] $y_vb
    }
    lo24::hwire m3 [expr {-$x_rb}] $x_rb $y_vb 0.4
}

# ==============================================================================
# Base divider, its capacitor and switch
# ==============================================================================
# RBOT and RTOP are one rppd body each, turned to run along x on the driver
# axis, RBOT from sb at its left end to vb and RTOP from vcc at its left end
# to vb. A body split into pieces simulates as one model instance and one
# floating poly node per piece.

proc driver::turned_rppd {x y width length} {
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0]
    lo24::gbox $x $y $x $y
    getcell $cell 90 child 0 0
    return [expr {$length / 2.0 + 0.24}]
}

proc driver::divider {} {
    variable y_vb
    variable y_top
    variable y_rbot
    variable y_rtop
    variable x_rb

    # RBOT, its vb end down to the vb line
    set reach [turned_rppd 0 $y_rbot 0.5 40.1]
    set x_sb [expr {-$reach}]
    lo24::via $reach $y_rbot 2 3
    lo24::vwire m3 $reach $y_rbot $y_vb
    lo24::hwire m3 $x_rb $reach $y_vb 0.4

    # RTOP, vcc end down to the band on Metal2, vb end on Metal3
    set reach [turned_rppd 0 $y_rtop 0.5 7.4]
    lo24::vwire m2 [expr {-$reach}] $y_rtop 0.8 0.5
    lo24::via $reach $y_rtop 2 3
    lo24::vwire m3 $reach $y_rtop $y_vb

    # CB (150 fF) on vb, bottom plate to the top ground rail
    set xc 18.7
    set yc 11.5
    lo24::cmim $xc $yc 10
    lo24::top_plate $xc $yc 10 11.5 1 3
    lo24::vwire m3 11.5 $yc $y_vb
    lo24::vwire m5 $xc $yc $y_top 0.8
    lo24::via $xc $y_top 3 5

    # MB opens the divider in power-down, left of the sb end of RBOT. Its
    # source rises on Metal2 to the top ground rail, its drain crosses over on
    # Metal3 to the sb end.
    set x_mb -23.5
    lassign [small_switch $x_mb $y_rbot 2 {-1}] ycut ygate
    set x_drain [expr {$x_mb - 0.415}]
    lo24::vwire m2 [expr {$x_mb + 0.415}] [expr {$y_rbot + 0.5}] $y_top 0.3
    lo24::vwire m3 $x_drain $ycut 7.2
    lo24::hwire m3 $x_drain $x_sb 7.2
    lo24::vwire m3 $x_sb 7.2 $y_rbot
    lo24::via $x_sb $y_rbot 2 3
    lo24::via $x_mb [expr {$ygate - 0.1}] 2 4
    return [list $x_mb [expr {$ygate - 0.1}]]
}

# ==============================================================================
# Driver
# ==============================================================================

proc driver::draw {} {
    variable y_gnd
    variable y_top
    variable y_sw
    variable x_en
    variable x_join
    variable edge
    variable y_vb

    pair
    tail
    inputs
    lassign [divider] x_mb y_mb_gate

    # ----- supply band, ground rails, enable
    lo24::rect m2 -14.0 -0.8 14.0 0.8
    lo24::label_net vcc m2 -2.0 -0.6 -1.0 0.6 1
    lo24::ground_rail [expr {-$edge}] $edge $y_gnd
    lo24::ground_rail [expr {-$edge}] $edge $y_top
    lo24::vwire m3 $x_join $y_gnd $y_top 0.6
    lo24::label_net gnd m3 [expr {$x_join - 0.3}] -20.0 [expr {$x_join + 0.3}] -19.0 1
    lo24::vwire m4 $x_en [expr {$y_sw - 2.79}] $y_mb_gate
    lo24::hwire m4 $x_en $x_mb $y_mb_gate
    lo24::label_net en m4 [expr {$x_en - 0.15}] -10.0 [expr {$x_en + 0.15}] -9.0 1

    # ----- outputs and inner nets
    lo24::label_net out_p m3 -7.0 -5.0 -6.2 -4.6 1
    lo24::label_net out_n m3 6.2 -5.0 7.0 -4.6 1
    lo24::label_net tail m3 -0.15 -11.0 0.15 -10.0
    lo24::label_net et m2 -1.0 -17.5 1.0 -17.0
    lo24::label_net st m3 -1.0 -25.5 1.0 -25.0
    lo24::label_net vb m3 -1.0 [expr {$y_vb - 0.15}] 0.0 [expr {$y_vb + 0.15}]
    lo24::label_net b_p m1 12.0 -9.06 13.0 -8.82
    lo24::label_net b_n m1 -13.0 -9.06 -12.0 -8.82
    lo24::label_net sb m3 -22.0 7.05 -21.0 7.35

    lo24::flush_vias
}

# ==============================================================================
# Cell set-up and output
# ==============================================================================
# Magic ends with status 0 after a Tcl error in batch mode, so any error is
# turned into exit status 1 here.

if {[catch {
    drc off
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    load lo24_driver
    driver::draw
    select top cell
    gds write lo24_driver.gds
} message]} {
    puts stderr "lo24_driver: $message"
    exit 1
}
quit -noprompt
