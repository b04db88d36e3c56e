# ------------------------------------------------------------------------------
# lo24_buffer.tcl  Layout of the emitter-follower buffer
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lo24_latch.tcl]

# ==============================================================================
# Floorplan
# ==============================================================================
# The p half lies right of the axis x = 0 and the n half is its mirror image.
# Each half is one column, from the vcc band at the top down to the ground
# rail at y = 0: follower QF, RC, sink QS, RE, then MS in two rows. MZ sits
# beside QS, between its emitter and the vbn line.

namespace eval buffer {
    variable column  15.0
    variable y_row_b 4.2
    variable y_row_a 11.2
    variable y_re    15.8
    variable y_enb   17.8
    variable y_vbn   18.6
    variable y_qs    20.75
    variable y_rc    25.9
    variable y_qf    30.6
    variable y_vcc   34.3
    variable y_top   36.0
    variable x_edge  30.5
    variable x_exit  25.3
    variable x_tie   28.8
    variable x_in    18.5
}

# ==============================================================================
# Multi-emitter HBTs
# ==============================================================================
# sg13g2_pr.gds holds npn13G2 with one emitter only, and Magic's own npn
# generator gives GDS that the KLayout deck refuses. The Nx = 2 and Nx = 10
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
# Like lo24::switch, but the 5 mA sink current needs more than one cut per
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
# Half of the buffer
# ==============================================================================
# side is 1 for the p half and -1 for the n half. Every x below is given for
# the p half and mirrored by side.

proc buffer::half {side} {
    variable column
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
    variable x_edge
    variable x_exit
    variable x_tie
    variable x_in
    set xc [expr {$side * $column}]

    # ----- devices
    # QF has two emitters for the 6 mA peak. QS has ten, one per vbn unit of
    # the bias mirror. MS is the schematic's 66 fingers of 5 um in two rows
    # of 33, which LVS merges.
    npn 2 $xc $y_qf
    npn 10 $xc $y_qs
    lo24::rppd $xc $y_rc 6 0.7
    lo24::rppd $xc $y_re 6 1.21
    switch_row $side $xc $y_row_a 33 5
    switch_row $side $xc $y_row_b 33 5
    lo24::hvnmos [expr {$side * $x_tie}] [expr {$y_qs - 0.15}] 1 1

    # ----- collector of QF to the vcc band
    lo24::rect m1 [expr {$xc - 1.8}] [expr {$y_qf + 1.1}] [expr {$xc + 1.8}] [expr {$y_vcc + 0.9}]
    foreach dy {-0.5 0 0.5} {
        lo24::cuts via1 [expr {$xc - 1.6}] [expr {$y_vcc + $dy}] [expr {$xc + 1.6}]
    }

    # ----- out: emitter of QF to the top pad of RC
    lo24::rect m2 [expr {$xc - 1.7}] [expr {$y_rc + 0.5}] [expr {$xc + 1.7}] [expr {$y_qf - 0.6}]
    set name [expr {$side > 0 ? "out_p" : "out_n"}]
    lo24::label_net $name m2 [expr {$xc - 0.5}] [expr {$y_rc + 1.6}] [expr {$xc + 0.5}] [expr {$y_rc + 2.4}] 1

    # ----- in: base of QF out past its ring side, up to the top edge
    set x_base [expr {$side * $x_in}]
    lo24::hwire m1 [expr {$xc + $side * 1.6}] $x_base [expr {$y_qf - 1.14}] 0.24
    lo24::via $x_base [expr {$y_qf - 1.14}] 1 3
    lo24::vwire m3 $x_base [expr {$y_qf - 1.14}] [expr {$y_top - 0.15}]
    set name [expr {$side > 0 ? "in_p" : "in_n"}]
    lo24::label_net $name m3 [expr {$x_base - 0.15}] [expr {$y_top - 1.0}] [expr {$x_base + 0.15}] [expr {$y_top - 0.3}] 1

    # ----- sink_p: bottom pad of RC to the collector bar of QS
    set y_cbar [expr {$y_qs + 1.24}]
    lo24::rect m2 [expr {$xc - 2.8}] [expr {$y_cbar - 0.2}] [expr {$xc + 2.8}] [expr {$y_rc - 0.5}]
    lo24::rect m2 [expr {$xc - 9.0}] [expr {$y_cbar - 0.2}] [expr {$xc + 9.0}] [expr {$y_cbar + 0.2}]
    lo24::cuts via1 [expr {$xc - 8.9}] $y_cbar [expr {$xc + 8.9}]

    # ----- sink_e: emitter bar of QS to the top pad of RE and to MZ
    lo24::rect m2 [expr {$xc - 2.8}] [expr {$y_re + 0.8}] [expr {$xc + 2.8}] [expr {$y_qs - 0.55}]
    lo24::hwire m2 [expr {$xc + $side * 9.0}] [expr {$side * ($x_tie - 0.415)}] [expr {$y_qs + 0.1}] 0.4

    # ----- vbn: base bar of QS out at its outer end, to MZ and the vbn line
    set x_via [expr {$side * $x_exit}]
    set x_vbn_strip [expr {$side * ($x_tie + 0.415)}]
    lo24::hwire m1 [expr {$xc + $side * 9.0}] $x_via [expr {$y_qs - 1.14}] 0.24
    lo24::via $x_via [expr {$y_qs - 1.14}] 1 4
    lo24::hwire m3 $x_via $x_vbn_strip [expr {$y_qs - 1.14}]
    lo24::vwire m3 $x_vbn_strip [expr {$y_qs - 1.14}] [expr {$y_qs + 0.1}]
    lo24::cut via2 $x_vbn_strip [expr {$y_qs + 0.1}]
    lo24::vwire m4 $x_via [expr {$y_qs - 1.14}] $y_vbn

    # ----- enb: gate pad of MZ down to the enb line
    set x_gate [expr {$side * $x_tie}]
    lo24::rect m2 [expr {$x_gate - 0.115}] [expr {$y_enb + 0.8}] [expr {$x_gate + 0.115}] [expr {$y_qs - 0.7}]
    lo24::via $x_gate [expr {$y_enb + 0.9}] 2 4
    lo24::vwire m4 $x_gate [expr {$y_enb + 0.9}] $y_enb

    # ----- sink_sw: upper switch row to the bottom pad of RE
    lo24::rect m3 [expr {$xc - 2.5}] [expr {$y_row_a + 1.8}] [expr {$xc + 2.5}] [expr {$y_re - 0.65}]
    lo24::cuts via2 [expr {$xc - 2.7}] [expr {$y_re - 0.845}] [expr {$xc + 2.7}]

    # ----- switch straps on Metal4
    # Drain straps join the two drain bars, ground straps the two source bars
    # and the ground rail, four of each across the row.
    for {set j 0} {$j < 8} {incr j} {
        set xs [expr {$xc + $side * (-12.0 + $j * 3.43)}]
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

    # ----- en: gate bars of both rows, joined at the outer end
    foreach y [list $y_row_b $y_row_a] {
        lo24::rect m2 0 [expr {$y - 3.0}] [expr {$xc + $side * 14.5}] [expr {$y - 2.585}]
    }
    lo24::rect m2 [expr {$xc + $side * 14.1}] [expr {$y_row_b - 3.0}] \
        [expr {$xc + $side * 14.5}] [expr {$y_row_a - 2.585}]
}

# ==============================================================================
# Buffer
# ==============================================================================

proc buffer::draw {} {
    variable y_enb
    variable y_vbn
    variable y_vcc
    variable x_edge
    variable x_exit
    variable x_tie

    foreach side {1 -1} {
        half $side
    }

    # ----- supply band, ground rail and shared control lines
    lo24::rect m2 [expr {-$x_edge}] [expr {$y_vcc - 1.0}] $x_edge [expr {$y_vcc + 1.0}]
    lo24::label_net vcc m2 -0.5 [expr {$y_vcc - 0.5}] 0.5 [expr {$y_vcc + 0.5}] 1
    lo24::ground_rail [expr {-$x_edge}] $x_edge 0
    lo24::rect m3 [expr {-$x_edge}] -0.45 $x_edge 1.0
    lo24::label_net gnd m3 -0.5 -0.3 0.5 0.3 1
    lo24::hwire m4 [expr {-$x_exit}] $x_exit $y_vbn
    lo24::label_net vbn m4 -0.5 [expr {$y_vbn - 0.15}] 0.5 [expr {$y_vbn + 0.15}] 1
    lo24::hwire m4 [expr {-$x_tie}] $x_tie $y_enb
    lo24::label_net enb m4 -0.5 [expr {$y_enb - 0.15}] 0.5 [expr {$y_enb + 0.15}] 1
    lo24::label_net en m2 -0.5 1.2 0.5 1.615 1

    # ----- inner nets of the p half, for probing
    lo24::label_net sink_p m2 14.5 [expr {$y_vcc - 11.0}] 15.5 [expr {$y_vcc - 10.4}]
    lo24::label_net sink_e_p m2 14.5 17.2 15.5 17.8
    lo24::label_net sink_n m2 -15.5 [expr {$y_vcc - 11.0}] -14.5 [expr {$y_vcc - 10.4}]
    lo24::label_net sink_e_n m2 -15.5 17.2 -14.5 17.8

    lo24::flush_vias
}

# Magic ends with status 0 after a Tcl error in batch mode, so any error is
# turned into exit status 1 here
proc buffer::build {name} {
    if {[catch {
        drc off
        gds readonly true
        make_npn_cells {2 10}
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
