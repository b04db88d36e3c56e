# ------------------------------------------------------------------------------
# lo24_buffer.tcl  Layout of the emitter-follower buffer
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lo24_latch.tcl]

# ==============================================================================
# Floorplan
# ==============================================================================
# The p half lies right of the axis x = 0 and the n half is its mirror image.
# Each half holds two stacks, the pin pair in the inner column and the div1
# pair in the outer one.

namespace eval buffer {
    variable column      15.0
    variable column_div1 35.0
    variable y_row_b     4.2
    variable y_row_a     11.2
    variable y_re        15.8
    variable y_enb       17.8
    variable y_vbn       18.6
    variable y_qs        20.75
    variable y_rc        25.9
    variable y_qf        30.6
    variable y_vcc       34.3
    variable y_top       36.0
    variable x_edge      43.1
    variable x_exit      18.85
    variable x_tie       22.35
    variable x_in        18.5
    variable x_exit_div1 37.9
    variable x_tie_div1  41.4
    variable x_in_div1   31.0
}

# ==============================================================================
# Multi-emitter HBTs
# ==============================================================================
# sg13g2_pr.gds holds npn13G2 with one emitter only, and Magic's own npn
# generator gives GDS that the KLayout deck refuses. The multi-emitter
# devices are therefore made by the kit's KLayout PCell and read as they are.
# Each cell has its first emitter at the origin and the next ones 1.85 um
# apart in x. C is the Metal1 bar above the emitters, B the one below, and E
# the Metal2 bar over them.

namespace eval buffer {
    variable pcell_script {
import pya

emitters = [int(value) for value in emitter_counts.split(",")]
layout = pya.Layout()
for count in emitters:
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if variant is None:
        raise RuntimeError("the SG13_dev library has no npn13G2 PCell")
    cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    cell.name = f"npn13G2_nx{count}"
    options = pya.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(f"{cell.name}.gds", options)
}
    variable pitch 1.85
}

proc buffer::make_npn_cells {counts} {
    variable pcell_script
    set handle [open npn_cells.py w]
    puts $handle $pcell_script
    close $handle
    set ::env(KLAYOUT_PATH) $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
    exec klayout -zz -r npn_cells.py -rd emitter_counts=[join $counts ,] 2>@1
    foreach count $counts {
        if {![file exists npn13G2_nx$count.gds]} {
            error "KLayout wrote no npn13G2_nx$count.gds"
        }
        gds read npn13G2_nx$count.gds
    }
}

# npn with its emitters centred on x
proc buffer::npn {count x y} {
    variable pitch
    lo24::place npn13G2_nx$count [expr {$x - ($count - 1) * $pitch / 2.0}] $y
}

# ==============================================================================
# Sink switch row
# ==============================================================================
# Like lo24::switch, but the 4.8 mA pin sink needs more than one cut per
# strip. Drains are the even strips counted from the inner end (side 1 counts
# from the left) and have a column of Via2 cuts under a wide Metal3 bar in the
# upper half. Sources have the same in the lower half. The gate pads are
# joined by a Metal2 bar 0.21 um below the strip ends.

namespace eval buffer {
    variable strip_pitch 0.83
}

# Cut area of any size, queued like the cuts of lo24::via
proc buffer::cutbox {type x1 y1 x2 y2} {
    lo24::gbox $x1 $y1 $x2 $y2
    lappend lo24::vias [list [box values] $type]
}

proc buffer::switch_row {side x y fingers width} {
    variable strip_pitch
    lo24::hvnmos $x $y $fingers $width
    set first [expr {$x - $fingers * $strip_pitch / 2.0}]
    set half  [expr {$width / 2.0}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$first + $i * $strip_pitch}]
        set inner [expr {$side > 0 ? $i : $fingers - $i}]
        if {$inner % 2 == 0} {
            cutbox via2 [expr {$xs - 0.1}] [expr {$y + 0.8}] [expr {$xs + 0.1}] [expr {$y + $half - 0.3}]
        } else {
            cutbox via2 [expr {$xs - 0.1}] [expr {$y - $half + 0.25}] [expr {$xs + 0.1}] [expr {$y - 0.8}]
        }
    }
    set left  [expr {$first - 0.2}]
    set right [expr {$first + $fingers * $strip_pitch + 0.2}]
    lo24::rect m3 $left [expr {$y + 0.65}] $right [expr {$y + $half - 0.1}]
    lo24::rect m3 $left [expr {$y - $half + 0.1}] $right [expr {$y - 0.65}]
}

# ==============================================================================
# Stack of one follower and its sink
# ==============================================================================
# side is 1 for the p half and -1 for the n half. Every x below is given for
# the p half and mirrored by side. A stack is one column centred on xc, from
# the vcc band down to the ground rail: follower QF, RC (and RS beside it),
# sink QS, RE, then MS in two rows. MZ stands at x_tie beside the outer end
# of QS, and the base of QS leaves for the vbn line at x_exit.

proc buffer::stack {side xc x_exit x_tie x_in follower sink rc re fingers out emitter {rs {}}} {
    variable y_row_b
    variable y_row_a
    variable y_re
    variable y_enb
    variable y_vbn
    variable y_qs
    variable y_rc
    variable y_qf
    variable y_vcc
    variable y_top
    variable pitch
    set xc [expr {$side * $xc}]
    set reach_f [expr {($follower - 1) * $pitch / 2.0 + 0.675}]
    set reach_s [expr {($sink - 1) * $pitch / 2.0 + 0.7}]
    lassign $rc rc_w rc_l
    lassign $re re_w re_l
    set re_pad [expr {$re_l / 2.0 + 0.24}]

    # ----- devices
    npn $follower $xc $y_qf
    npn $sink $xc $y_qs
    lo24::rppd $xc $y_rc $rc_w $rc_l
    lo24::rppd $xc $y_re $re_w $re_l
    switch_row $side $xc $y_row_a $fingers 5
    switch_row $side $xc $y_row_b $fingers 5
    lo24::hvnmos [expr {$side * $x_tie}] [expr {$y_qs - 0.15}] 1 1

    # ----- collector of QF to the vcc band
    lo24::rect m1 [expr {$xc - 1.8}] [expr {$y_qf + 1.1}] [expr {$xc + 1.8}] [expr {$y_vcc + 0.9}]
    foreach dy {-0.5 0 0.5} {
        lo24::cuts via1 [expr {$xc - 1.6}] [expr {$y_vcc + $dy}] [expr {$xc + 1.6}]
    }

    # ----- emitter of QF to the top pad of RC
    lo24::rect m2 [expr {$xc - 1.7}] [expr {$y_rc + 0.5}] [expr {$xc + 1.7}] [expr {$y_qf - 0.6}]
    if {$rs eq {}} {
        lo24::label_net $out m2 [expr {$xc - 0.5}] [expr {$y_rc + 1.6}] [expr {$xc + 0.5}] [expr {$y_rc + 2.4}] 1
    } else {
        # RS stands on the inner side of RC, its top pad joined to the
        # emitter strap and its bottom pad the output
        lassign $rs rs_w rs_l
        set x_rs [expr {$xc - $side * 5.2}]
        set rs_pad [expr {$rs_l / 2.0 + 0.24}]
        lo24::rppd $x_rs $y_rc $rs_w $rs_l
        lo24::rect m2 [expr {min($x_rs, $xc)}] [expr {$y_rc + $rs_pad - 0.2}] \
            [expr {max($x_rs, $xc)}] [expr {$y_rc + $rs_pad + 0.2}]
        lo24::label_net $out m2 [expr {$x_rs - 0.4}] [expr {$y_rc - $rs_pad - 0.15}] \
            [expr {$x_rs + 0.4}] [expr {$y_rc - $rs_pad + 0.15}] 1
    }

    # ----- base of QF out past its ring side, up to the top edge
    set x_base [expr {$side * $x_in}]
    set dir [expr {$x_in > abs($xc) ? 1 : -1}]
    lo24::hwire m1 [expr {$xc + $side * $dir * $reach_f}] $x_base [expr {$y_qf - 1.14}] 0.24
    lo24::via $x_base [expr {$y_qf - 1.14}] 1 3
    lo24::vwire m3 $x_base [expr {$y_qf - 1.14}] [expr {$y_top - 0.15}]

    # ----- bottom pad of RC to the collector bar of QS
    set y_cbar [expr {$y_qs + 1.24}]
    set strap [expr {max(1.0, $rc_w / 2.0 - 0.2)}]
    lo24::rect m2 [expr {$xc - $strap}] [expr {$y_cbar - 0.2}] [expr {$xc + $strap}] [expr {$y_rc - 0.5}]
    lo24::rect m2 [expr {$xc - $reach_s}] [expr {$y_cbar - 0.2}] [expr {$xc + $reach_s}] [expr {$y_cbar + 0.2}]
    lo24::cuts via1 [expr {$xc - $reach_s + 0.1}] $y_cbar [expr {$xc + $reach_s - 0.1}]

    # ----- emitter bar of QS to the top pad of RE and to MZ
    set strap [expr {max(1.0, $re_w / 2.0 - 0.2)}]
    lo24::rect m2 [expr {$xc - $strap}] [expr {$y_re + $re_pad - 0.045}] [expr {$xc + $strap}] [expr {$y_qs - 0.55}]
    lo24::hwire m2 [expr {$xc + $side * $reach_s}] [expr {$side * ($x_tie - 0.415)}] [expr {$y_qs + 0.1}] 0.4

    # ----- base bar of QS out at its outer end, to MZ and the vbn line
    set x_via [expr {$side * $x_exit}]
    set x_vbn_strip [expr {$side * ($x_tie + 0.415)}]
    lo24::hwire m1 [expr {$xc + $side * $reach_s}] $x_via [expr {$y_qs - 1.14}] 0.24
    lo24::via $x_via [expr {$y_qs - 1.14}] 1 4
    lo24::hwire m3 $x_via $x_vbn_strip [expr {$y_qs - 1.14}]
    lo24::vwire m3 $x_vbn_strip [expr {$y_qs - 1.14}] [expr {$y_qs + 0.1}]
    lo24::cut via2 $x_vbn_strip [expr {$y_qs + 0.1}]
    lo24::vwire m4 $x_via [expr {$y_qs - 1.14}] $y_vbn

    # ----- gate pad of MZ down to the enb line
    # The via sits on the enb line itself, so that the vbn line can pass
    # above it to the next stack.
    set x_gate [expr {$side * $x_tie}]
    lo24::rect m2 [expr {$x_gate - 0.115}] [expr {$y_enb - 0.2}] [expr {$x_gate + 0.115}] [expr {$y_qs - 0.7}]
    lo24::via $x_gate $y_enb 2 4

    # ----- upper switch row to the bottom pad of RE
    set half_re [expr {$re_w / 2.0}]
    lo24::rect m3 [expr {$xc - $half_re + 0.5}] [expr {$y_row_a + 1.8}] [expr {$xc + $half_re - 0.5}] [expr {$y_re - 0.65}]
    lo24::cuts via2 [expr {$xc - $half_re + 0.3}] [expr {$y_re - $re_pad}] [expr {$xc + $half_re - 0.3}]

    # ----- switch straps on Metal4
    # Drain straps join the two drain bars, ground straps the two source bars
    # and the ground rail, alternating across the row.
    set row [expr {$fingers * 0.83}]
    set straps [expr {$fingers > 20 ? 8 : 4}]
    set step [expr {($row - 3.4) / ($straps - 1)}]
    for {set j 0} {$j < $straps} {incr j} {
        set xs [expr {$xc + $side * (-$row / 2.0 + 1.7 + $j * $step)}]
        set x1 [expr {$xs - 0.8}]
        set x2 [expr {$xs + 0.8}]
        if {$j % 2 == 0} {
            lo24::rect m4 $x1 [expr {$y_row_b + 0.75}] $x2 [expr {$y_row_a + 2.35}]
            foreach y [list $y_row_b $y_row_a] {
                cutbox via3 [expr {$x1 + 0.15}] [expr {$y + 0.9}] [expr {$x2 - 0.15}] [expr {$y + 2.2}]
            }
        } else {
            lo24::rect m4 $x1 -0.4 $x2 [expr {$y_row_a - 0.75}]
            cutbox via3 [expr {$x1 + 0.15}] -0.25 [expr {$x2 - 0.15}] 0.25
            foreach y [list $y_row_b $y_row_a] {
                cutbox via3 [expr {$x1 + 0.15}] [expr {$y - 2.2}] [expr {$x2 - 0.15}] [expr {$y - 0.9}]
            }
        }
    }

    # ----- gate bars of both rows, joined at the outer end and run to the axis
    set outer [expr {$xc + $side * ($row / 2.0 + 0.8)}]
    foreach y [list $y_row_b $y_row_a] {
        lo24::rect m2 0 [expr {$y - 3.0}] $outer [expr {$y - 2.585}]
    }
    lo24::rect m2 [expr {$outer - $side * 0.4}] [expr {$y_row_b - 3.0}] $outer [expr {$y_row_a - 2.585}]
}

# ==============================================================================
# Half of the buffer
# ==============================================================================
# The pin stack is the inner column and the div1 stack the outer one. The
# vbn and enb lines run across both.

proc buffer::half {side} {
    variable column
    variable column_div1
    variable x_exit
    variable x_tie
    variable x_in
    variable x_exit_div1
    variable x_tie_div1
    variable x_in_div1
    variable y_top
    set s [expr {$side > 0 ? "p" : "n"}]

    # pin pair: QF 2 emitters, QS 3, RC 47 Ohm, RE 52 Ohm, MS 60 fingers
    stack $side $column $x_exit $x_tie $x_in 2 3 {5.4 0.7} {5.4 0.82} 30 out_$s out_$s
    # div1 pair: QF 2 emitters, QS 2, RC 121 Ohm, RE 150 Ohm, MS 26 fingers, RS 256 Ohm
    stack $side $column_div1 $x_exit_div1 $x_tie_div1 $x_in_div1 2 2 {2.4 0.85} {2.4 1.12} 13 clk_$s dout_$s {2.4 2.1}

    # ----- in: both bases joined at the top edge
    lo24::hwire m3 [expr {$side * $x_in}] [expr {$side * $x_in_div1}] [expr {$y_top - 0.5}]
    lo24::label_net in_$s m3 [expr {$side * $x_in - 0.15}] [expr {$y_top - 1.0}] \
        [expr {$side * $x_in + 0.15}] [expr {$y_top - 0.3}] 1
}

# ==============================================================================
# Buffer
# ==============================================================================

proc buffer::draw {} {
    variable y_enb
    variable y_vbn
    variable y_vcc
    variable x_edge
    variable x_exit_div1
    variable x_tie_div1

    foreach side {1 -1} {
        half $side
    }

    # ----- supply band, ground rail and shared control lines
    lo24::rect m2 [expr {-$x_edge}] [expr {$y_vcc - 1.0}] $x_edge [expr {$y_vcc + 1.0}]
    lo24::label_net vcc m2 -0.5 [expr {$y_vcc - 0.5}] 0.5 [expr {$y_vcc + 0.5}] 1
    lo24::ground_rail [expr {-$x_edge}] $x_edge 0
    lo24::rect m3 [expr {-$x_edge}] -0.45 $x_edge 1.0
    lo24::label_net gnd m3 -0.5 -0.3 0.5 0.3 1
    lo24::hwire m4 [expr {-$x_exit_div1}] $x_exit_div1 $y_vbn
    lo24::label_net vbn m4 -0.5 [expr {$y_vbn - 0.15}] 0.5 [expr {$y_vbn + 0.15}] 1
    lo24::hwire m4 [expr {-$x_tie_div1}] $x_tie_div1 $y_enb
    lo24::label_net enb m4 -0.5 [expr {$y_enb - 0.15}] 0.5 [expr {$y_enb + 0.15}] 1
    lo24::label_net en m2 -0.5 1.2 0.5 1.615 1

    lo24::flush_vias
}

# Magic ends with status 0 after a Tcl error in batch mode, so any error is
# turned into exit status 1 here
proc buffer::build {name} {
    if {[catch {
        drc off
        gds readonly true
        make_npn_cells {2 3}
        load $name
        draw
        select top cell
        gds write $name.gds
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

buffer::build lo24_buffer
quit -noprompt
