# -----------------------------------------------------------------------------
# column_slice.tcl  Column slice layout, drawn in Magic batch mode
# -----------------------------------------------------------------------------
# Coordinates are in um. Every device comes from the kit's generator with its
# guard ring off and only the li pads on its gates. Wires are painted here.

# =============================================================================
# Painting helpers
# =============================================================================

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc patch {layer x y width {height ""}} {
    if {$height eq ""} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# li to metal 1
proc mcon {x y} {
    patch li   $x $y 0.17
    patch m1   $x $y 0.29 0.23
    patch mcon $x $y 0.17
}

# metal 1 to metal 2, each landing long along its own wire (h or v)
proc via1 {x y {m1 h} {m2 v}} {
    foreach layer {m1 m2} along [list $m1 $m2] {
        if {$along eq "h"} {patch $layer $x $y 0.32 0.26} else {patch $layer $x $y 0.26 0.32}
    }
    patch via1 $x $y 0.26
}

# metal 2 to metal 3
proc via2 {x y} {
    patch m2   $x $y 0.28 0.37
    patch m3   $x $y 0.33
    patch via2 $x $y 0.28
}

# metal 3 to metal 4
proc via3 {x y} {
    patch m3   $x $y 0.38 0.34
    patch m4   $x $y 0.34
    patch via3 $x $y 0.32
}

proc polycon {x y} {
    patch poly $x $y 0.33 0.27
    patch li   $x $y 0.33 0.17
    patch pc   $x $y 0.17
}

# substrate (psd) or well (nsd) tap, carried up to metal 2
proc tap {kind x y} {
    patch $kind $x $y 0.41
    patch li    $x $y 0.33
    patch m1    $x $y 0.32
    patch [expr {$kind eq "psd" ? "psc" : "nsc"}] $x $y 0.17
    patch mcon  $x $y 0.17
    via1 $x $y
}

# Generated devices, one definition for each size
proc mosfet {kind w l x y {orient 0}} {
    global generated
    set key $kind/$w/$l
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 scratch \
            w $w l $l nf 1 guard 0 viagate 0
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    getcell $generated($key) $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    select clear
}

# =============================================================================
# Bitcell
# =============================================================================
# Pull-downs and pull-ups sit in one row with the cross-coupling wires above
# (q) and below (qb) it. The access devices are turned so that the wordline
# poly runs straight through both gates. Odd rows are mirrored, so the cell
# edge at y = 0 meets gate pads and the edge at the top meets bitline contacts.

set cell_width  5.1
set cell_height 2.92
set rails       {vss 0.34 bl 0.8 vdd 2.55 blb 4.3 vss 4.76}

proc bitcell {} {
    global cell_width cell_height rails
    load bitcell

    # well and metal 2 rails
    rect nwell 1.405 0 3.695 $cell_height
    foreach {net x} $rails {
        rect m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $cell_height
    }

    # inverters
    mosfet nfet 0.84 0.15 0.6 0.97
    mosfet pfet 0.42 0.25 2.0 0.97
    mosfet pfet 0.42 0.25 3.1 0.97
    mosfet nfet 0.84 0.15 4.5 0.97

    # access devices, turned
    mosfet nfet 0.42 0.25 0.8 2.37 90
    mosfet nfet 0.42 0.25 4.3 2.37 90

    # gate strips, qb below the row and q above it
    rect poly 0.6 0.275 2.0 0.44
    rect poly 3.1 1.5 4.5 1.665
    mcon 2.0 0.44
    mcon 3.1 1.5

    # node q
    rect m1 0.705 0.76 1.845 1.18
    rect m1 0.705 0.97 0.935 2.1
    rect m1 0.705 1.385 3.245 1.615

    # node qb
    rect m1 3.255 0.76 4.395 1.18
    rect m1 4.165 0.325 4.395 2.1
    rect m1 1.855 0.325 4.395 0.555

    # supplies
    rect m1 2.155 0.76 2.945 1.18
    via1 2.55 0.97
    via1 0.34 0.97
    via1 4.76 0.97

    # bitlines
    via1 0.8 2.64
    via1 4.3 2.64

    # wordline poly and its metal 3 strap
    rect poly 1.3 2.205 3.8 2.535
    polycon 1.72 2.37
    mcon 1.72 2.37
    via1 1.72 2.37 h v
    via2 1.72 2.37
    rect m3 0 2.205 $cell_width 2.535
}

# =============================================================================
# Array tap row
# =============================================================================

set tap_height 0.9

proc taprow {} {
    global tap_height rails
    load taprow
    rect nwell 1.405 0 3.695 $tap_height
    foreach {net x} $rails {
        rect m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $tap_height
    }
    tap psd 0.34 0.45
    tap nsd 2.55 0.45
    tap psd 4.76 0.45
}

# =============================================================================
# Periphery
# =============================================================================
# Rows of devices under the array, from the top: bitline and data-line
# precharge, mux, write driver, the sense amplifier's output latch, then the
# sense amplifier itself. Each row element is a tap, a dummy, a gap
# {space width} or a device {w l left gate right ?down?}. Every device takes its drain and source
# up and its gate down, on metal 2 stubs, to metal 3 tracks in the channels
# between the rows. A channel holds the gate tracks of the row above it over
# the drain and source tracks of the row below, so no two stubs meet. Nets with
# more than one track are joined by metal 4 risers that run over the rows. A
# row named block is drawn by its own procedure, which lists the nets it takes
# from the channel above it, the gate nets it takes from the channel below it
# and its extent about its centre line.
#
# A device marked down takes its drain and source down to the tracks of the
# row below, which must have them, and its gate along li from the device on
# its left. The data-line precharge is drawn this way beside the bitline
# precharge, so it shares the one short pre_n track and pre_n needs no riser.
# The write driver row is shifted right to centre its dl and dlb ends on the
# data-line risers.

set rows {
    pfet {
        tap
        {0.42 0.15 vdd     pre_n   bl}
        {0.42 0.15 bl      pre_n   blb}
        {0.42 0.15 blb     pre_n   vdd}
        {0.42 0.15 vdd     pre_n   dl      down}
        {0.42 0.15 dl      pre_n   dlb     down}
        {0.42 0.15 dlb     pre_n   vdd     down}
    }
    pfet {
        tap
        {0.84 0.15 din_b   din     vdd}
        {1.68 0.15 bl      sel_n   dl}
        {1.68 0.15 dlb     sel_n   blb}
    }
    nfet {
        tap
        {0.42 0.15 din_b   din     vss}
        {0.84 0.15 bl      sel     dl}
        {0.84 0.15 dlb     sel     blb}
        tap
    }
    nfet {
        {space 0.765}
        tap
        {2    0.15 dl      wd_en   mid}
        {2    0.15 mid     din_b   vss}
        {2    0.15 vss     din     midb}
        {2    0.15 midb    wd_en   dlb}
        tap
    }
    block output_latch
    block sense_amp
}

set track_pitch 0.64
set row_start   0.5

# Riser columns
# dl and dlb take the two columns about the sense amplifier axis, between
# the vss and vdd risers, so each sees one supply and the other data line
# and the switching risers reach neither.
set riser_columns {
    din     0
    din_b   1
    vss     3
    dl      4
    dlb     5
    vdd     6
    blb     7
    bl      8
}

# Track order
# Drain and source tracks of these channels are stacked in the order given
# rather than in the order of the row. A supply track then sits between
# din_b and bl. In the mux channels bl faces dlb and blb faces dl, because
# the bl track runs out to its riser past the dl track and would otherwise
# load dl about 0.4 fF more than dlb.
set track_order {
    1 {din_b vdd bl dlb dl blb}
    2 {din_b vss bl dlb dl blb}
    3 {mid dl vss dlb midb}
}

# element x positions, diffusions 0.3 apart
proc place_row {kind elements} {
    global row_start
    set rail [expr {$kind eq "pfet" ? "vdd" : "vss"}]
    set placed {}
    set x $row_start
    set previous 0
    foreach element $elements {
        if {[lindex $element 0] eq "space"} {
            set x [expr {$x + [lindex $element 1]}]
            continue
        } elseif {$element eq "tap"} {
            set half 0.205
            set entry [list tap $rail]
        } elseif {[lindex $element 0] eq "dummy"} {
            lassign $element - w l
            set half [expr {$l / 2.0 + 0.29}]
            set entry [list dummy $w $l $rail]
        } else {
            lassign $element w l left gate right route
            set half [expr {$l / 2.0 + 0.29}]
            set entry [list device $w $l $left $gate $right $route]
        }
        if {$previous > 0} {set x [expr {$x + $previous + $half + 0.3}]}
        lappend placed [concat [list $x] $entry]
        set previous $half
    }
    return $placed
}

proc add_unique {listname items} {
    upvar $listname names
    foreach item $items {
        if {[lsearch -exact $names $item] < 0} {lappend names $item}
    }
}

proc gate_nets {placed} {
    set nets {}
    foreach entry $placed {
        if {[lindex $entry 1] eq "device"} {add_unique nets [list [lindex $entry 5]]}
    }
    return $nets
}

proc end_nets {placed} {
    set nets {}
    foreach entry $placed {
        switch [lindex $entry 1] {
            device  {
                if {[lindex $entry 7] ne "down"} {
                    add_unique nets [list [lindex $entry 4] [lindex $entry 6]]
                }
            }
            default {add_unique nets [list [lindex $entry end]]}
        }
    }
    return $nets
}

# gate pad centre below the device centre
proc gate_drop {kind w} {
    expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}
}

# track bookkeeping, keyed by channel, group and net
proc new_track {key net y} {
    global track_y track_x track_net
    set track_y($key) $y
    set track_x($key) {}
    set track_net($key) $net
}

# metal 2 stub from y1 to a track, with the via at the track
proc stub {x y1 key} {
    global track_y track_x track_alias
    if {[info exists track_alias($key)]} {set key $track_alias($key)}
    set y2 $track_y($key)
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] \
            [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
    via2 $x $y2
    lappend track_x($key) $x
}

proc periphery {top} {
    global rows rails row_start track_pitch track_y track_x track_net track_alias track_order
    set kinds {}
    set placements {}
    foreach {kind elements} $rows {
        lappend kinds $kind
        if {$kind eq "block"} {
            lappend placements $elements
        } else {
            lappend placements [place_row $kind $elements]
        }
    }
    set count [llength $kinds]

    # tracks and row centre lines, from the top down
    set upper {vss bl vdd blb}
    set y [expr {$top - 0.6}]
    set centres {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        set lower {}
        if {$channel < $count} {
            set kind [lindex $kinds $channel]
            set placed [lindex $placements $channel]
            if {$kind eq "block"} {
                set lower [set ::${placed}_nets]
            } else {
                set lower [end_nets $placed]
            }
            if {[dict exists $track_order $channel]} {
                set order [dict get $track_order $channel]
                if {[lsort $order] ne [lsort $lower]} {
                    error "track order of channel $channel is not {$lower}"
                }
                set lower $order
            }
        }

        # one net of both groups may share the track between them
        set shared {}
        foreach net $upper {
            if {[lsearch -exact $lower $net] >= 0} {set shared $net; break}
        }
        if {$shared ne ""} {
            set upper [concat [lsearch -all -inline -exact -not $upper $shared] $shared]
            set lower [concat $shared [lsearch -all -inline -exact -not $lower $shared]]
            set track_alias($channel/end/$shared) $channel/gate/$shared
        }
        foreach net $upper {
            new_track $channel/gate/$net $net $y
            set y [expr {$y - $track_pitch}]
        }
        foreach net $lower {
            if {$net eq $shared} continue
            new_track $channel/end/$net $net $y
            set y [expr {$y - $track_pitch}]
        }
        if {$channel == $count} break

        # a drawn block takes its own extent and its own gate nets
        if {$kind eq "block"} {
            set centre [expr {$y + $track_pitch - [set ::${placed}_high] - 0.25}]
            lappend centres $centre
            set y [expr {$centre - [set ::${placed}_low] - 0.25}]
            set upper {}
            if {[info exists ::${placed}_gates]} {set upper [set ::${placed}_gates]}
            continue
        }

        # row below, its drain and source vias under the lowest track
        set high 0.16
        set low 0.16
        foreach entry $placed {
            if {[lindex $entry 1] ne "tap"} {
                set w [lindex $entry 2]
                set high [expr {max($high, $w / 2.0)}]
                set low  [expr {max($low, [gate_drop $kind $w] + 0.16)}]
            }
        }
        set centre [expr {$y + $track_pitch - $high - 0.25}]
        lappend centres $centre
        set y [expr {$centre - $low - 0.25}]
        set upper [gate_nets $placed]
    }

    # array rails down to their tracks
    foreach {net x} $rails {
        stub $x $top 0/gate/$net
    }

    # devices, dummies and taps
    set row_end 0
    set channel 0
    foreach kind $kinds placed $placements centre $centres {
        set below [expr {$channel + 1}]
        if {$kind eq "block"} {
            $placed $centre $channel
            incr channel
            continue
        }
        foreach entry $placed {
            set x [lindex $entry 0]
            switch [lindex $entry 1] {
                tap {
                    tap [expr {$kind eq "pfet" ? "nsd" : "psd"}] $x $centre
                    stub $x $centre $channel/end/[lindex $entry 2]
                    set half 0.205
                }
                dummy {
                    lassign $entry - - w l rail
                    mosfet $kind $w $l $x $centre
                    set pad [expr {$l / 2.0 + 0.145}]
                    set top_y [expr {$centre + $w / 2.0}]
                    set gate_y [expr {$centre - [gate_drop $kind $w]}]

                    # drain, source and gate tied to the rail
                    foreach side {-1 1} {
                        set px [expr {$x + $side * $pad}]
                        rect m1 [expr {$px - 0.115}] [expr {$gate_y - 0.115}] [expr {$px + 0.115}] $top_y
                    }
                    rect m1 [expr {$x - $pad - 0.115}] [expr {$gate_y - 0.115}] \
                            [expr {$x + $pad + 0.115}] [expr {$gate_y + 0.115}]
                    mcon $x $gate_y
                    via1 [expr {$x - $pad}] [expr {$top_y - 0.16}] v v
                    stub [expr {$x - $pad}] [expr {$top_y - 0.16}] $channel/end/$rail
                    set half [expr {$l / 2.0 + 0.29}]
                }
                device {
                    lassign $entry - - w l left gate right route
                    mosfet $kind $w $l $x $centre
                    set pad [expr {$l / 2.0 + 0.145}]
                    set gate_y [expr {$centre - [gate_drop $kind $w]}]
                    if {$route eq "down"} {
                        set via_y [expr {$centre - $w / 2.0 + 0.16}]
                        set ends $below/end
                        rect li $gate_x [expr {$gate_y - 0.085}] $x [expr {$gate_y + 0.085}]
                    } else {
                        set via_y [expr {$centre + $w / 2.0 - 0.16}]
                        set ends $channel/end
                        mcon $x $gate_y
                        via1 $x $gate_y h v
                        stub $x $gate_y $below/gate/$gate
                    }
                    foreach side {-1 1} net [list $left $right] {
                        set px [expr {$x + $side * $pad}]
                        via1 $px $via_y v v
                        stub $px $via_y $ends/$net
                    }
                    set gate_x $x
                    set half [expr {$l / 2.0 + 0.29}]
                }
            }
            set row_end [expr {max($row_end, $x + $half)}]
        }

        # well under the pfet rows
        if {$kind eq "pfet"} {
            set reach 0
            foreach entry $placed {
                if {[lindex $entry 1] ne "tap"} {set reach [expr {max($reach, [lindex $entry 2] / 2.0 + 0.5)}]}
            }
            rect nwell [expr {[lindex $placed 0 0] - 0.45}] [expr {$centre - $reach}] \
                       [expr {[lindex $placed end 0] + 0.45}] [expr {$centre + $reach}]
        }
        incr channel
    }

    # metal 4 risers for nets with more than one track, in the columns of
    # riser_columns or else in the first column free for their span
    set spans {}
    foreach net [lsort -unique [lmap key [array names track_net] {set track_net($key)}]] {
        set keys [lsearch -all -inline -glob [array names track_net] */$net]
        if {[llength $keys] < 2} continue
        set ys [lmap key $keys {set track_y($key)}]
        lappend spans [list [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys] $keys]
    }
    global riser_columns
    set column_floor {}
    foreach span [lsort -real -decreasing -index 0 $spans] {
        lassign $span high low keys
        set net $track_net([lindex $keys 0])
        if {[dict exists $riser_columns $net]} {
            set column [dict get $riser_columns $net]
        } else {
            set column 0
            while {$column < [llength $column_floor] && [lindex $column_floor $column] < $high + 0.64 - 1e-6} {
                incr column
            }
        }
        while {$column >= [llength $column_floor]} {lappend column_floor 1e9}
        if {[lindex $column_floor $column] < $high + 0.64 - 1e-6} {
            error "riser of $net meets another in column $column"
        }
        lset column_floor $column $low
        set x [expr {$row_start + 0.3 + $column * $track_pitch}]
        rect m4 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
        foreach key $keys {
            via3 $x $track_y($key)
            lappend track_x($key) $x
        }
    }

    # tracks, at least 0.72 um long for the metal 3 area rule
    foreach key [array names track_net] {
        set xs $track_x($key)
        set y $track_y($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.72)}]
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }
}

# =============================================================================
# Output latch
# =============================================================================
# The storage pair, the output inverter and the set and reset stacks form one
# group of three tiers: the PFETs, the NFETs right under them, and the stacks.
# Each inverter is a PFET over an NFET with the gates joined on poly and li
# and the drains on metal 1. hold and hold_b cross over on li in the gap
# between the first two tiers and drop straight onto the stack drains on
# metal 1, so neither takes a channel track or a riser. Only dout and vdd
# take tracks above the group, and the stack gates and vss take tracks below.
#
# The NFET sources come down to a vss bar under the stacks, and the stack
# gates pass under it on li before they turn to their tracks. The tap sits on
# the column of the sense amplifier's own vss stub, so the vias of the two
# stubs coincide on the track.

set output_latch_nets  {dout vdd}
set output_latch_gates {fall_b iso fall}
set output_latch_high  3.35
set output_latch_low   4.25

# inverters: centre x, PFET and NFET widths, drain side, output
set latch_inverters {
    1.33  1.68  0.84  -1  dout
    2.43  0.42  0.42   1  hold
    5.37  0.84  0.42  -1  hold_b
}

# stacks: centre x, gate, left and right ends, gate stub x
# The iso stub lands under the dl riser, as far from the data-line midline as
# the sense amplifier's own iso stub under the dlb riser, so that iso kicks
# both data lines alike.
set latch_stacks {
    2.87  fall    hold   stack   2.87
    3.9   iso     stack  vss     3.42
    4.93  fall_b  stack  hold_b  4.93
}
set latch_tap_x 6.35

proc output_latch {centre channel} {
    global latch_inverters latch_stacks latch_tap_x
    set below    [expr {$channel + 1}]
    set n_top    $centre
    set p_bot    [expr {$centre + 1.15}]
    set s_y      [expr {$centre - 2.3}]
    set vss_y    [expr {$s_y - 1.335}]
    set gate_y   [expr {$s_y - 1.75}]
    set hold_y   [expr {$n_top + 0.42}]
    set hold_b_y [expr {$n_top + 0.85}]

    # inverter columns
    foreach {x wp wn side out} $latch_inverters {
        set column($out) $x
        set drain  [expr {$x + $side * 0.22}]
        set source [expr {$x - $side * 0.22}]
        mosfet pfet $wp 0.15 $x [expr {$p_bot + $wp / 2.0}]
        mosfet nfet $wn 0.15 $x [expr {$n_top - $wn / 2.0}]

        # gate, pad to pad
        rect poly [expr {$x - 0.165}] [expr {$n_top + 0.11}] [expr {$x + 0.165}] [expr {$p_bot - 0.155}]
        rect li   [expr {$x - 0.085}] [expr {$n_top + 0.19}] [expr {$x + 0.085}] [expr {$p_bot - 0.235}]

        # drains, down to the stack drain below where there is one
        set foot [expr {$out eq "dout" ? $n_top - $wn / 2.0 : $s_y + 0.5}]
        rect m1 [expr {$drain - 0.115}] $foot [expr {$drain + 0.115}] [expr {$p_bot + 0.1}]

        # sources
        set via_y [expr {$p_bot + $wp - 0.16}]
        via1 $source $via_y v v
        stub $source $via_y $channel/end/vdd
        rect m1 [expr {$source - 0.115}] [expr {$vss_y - 0.115}] [expr {$source + 0.115}] [expr {$n_top - $wn / 2.0}]

        if {$out eq "dout"} {
            via1 $drain $via_y v v
            stub $drain $via_y $channel/end/dout
        }
    }

    # cross-coupling
    # Each drain turns onto li 0.28 um outside its own strip, so that the li
    # clears the gate pads.
    set hold_turn   [expr {$column(hold) + 0.5}]
    set hold_b_turn [expr {$column(hold_b) - 0.5}]
    rect m1 [expr {$column(hold) + 0.105}] [expr {$hold_y - 0.115}] [expr {$hold_turn + 0.145}] [expr {$hold_y + 0.115}]
    mcon $hold_turn $hold_y
    rect li $hold_turn [expr {$hold_y - 0.085}] [expr {$column(hold_b) + 0.085}] [expr {$hold_y + 0.085}]
    rect m1 [expr {$hold_b_turn - 0.145}] [expr {$hold_b_y - 0.115}] [expr {$column(hold_b) - 0.105}] [expr {$hold_b_y + 0.115}]
    mcon $hold_b_turn $hold_b_y
    rect li [expr {$column(dout) - 0.085}] [expr {$hold_b_y - 0.085}] $hold_b_turn [expr {$hold_b_y + 0.085}]

    # stacks, gates down under the vss bar to their tracks
    set stack_ends {}
    foreach {x gate left right stub_x} $latch_stacks {
        mosfet nfet 1.5 0.15 $x $s_y
        rect li [expr {min($x, $stub_x) - 0.085}] [expr {$s_y - 1.11}] [expr {max($x, $stub_x) + 0.085}] [expr {$s_y - 0.94}]
        rect li [expr {$stub_x - 0.085}] $gate_y [expr {$stub_x + 0.085}] [expr {$s_y - 0.94}]
        mcon $stub_x $gate_y
        via1 $stub_x $gate_y h v
        stub $stub_x $gate_y $below/gate/$gate
        foreach end [list $left $right] u {-0.22 0.22} {
            set end_x [expr {$x + $u}]
            switch $end {
                stack {
                    rect m1 [expr {$end_x - 0.115}] [expr {$s_y + 0.7}] [expr {$end_x + 0.115}] [expr {$s_y + 1.13}]
                    lappend stack_ends $end_x
                }
                vss {
                    rect m1 [expr {$end_x - 0.115}] [expr {$vss_y - 0.115}] [expr {$end_x + 0.115}] [expr {$s_y - 0.7}]
                }
            }
        }
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$stack_ends] - 0.115}] [expr {$s_y + 0.9}] \
            [expr {[tcl::mathfunc::max {*}$stack_ends] + 0.115}] [expr {$s_y + 1.13}]

    # vss bar and substrate tap
    rect m1 [expr {$column(dout) + 0.105}] [expr {$vss_y - 0.115}] $latch_tap_x [expr {$vss_y + 0.115}]
    tap psd $latch_tap_x $vss_y
    stub $latch_tap_x $vss_y $below/end/vss

    # well and its tap
    set well_tap_y [expr {$p_bot + 0.4}]
    tap nsd $latch_tap_x $well_tap_y
    stub $latch_tap_x $well_tap_y $channel/end/vdd
    rect nwell [expr {$column(dout) - 0.545}] [expr {$p_bot - 0.5}] [expr {$latch_tap_x + 0.4}] [expr {$p_bot + 2.18}]
}

# =============================================================================
# Sense amplifier
# =============================================================================
# The latch is drawn as a mirror image about the slice centre, so both sense
# nodes meet the same wiring. From the top: isolation, loads with the sense node inverters outside them, the input pair with the
# inverter NFETs, the tail turned across the axis, and the local enable
# buffer. The sense nodes stay on li, metal 1 and short metal 2 straps, and
# reach no channel track. The block is the lowest row, so no riser passes
# over it, and the output latch sits right above it, so iso, fall and fall_b
# go straight to that block's gate tracks.

set sense_axis 3.7
set pair_width 4.0
set sense_amp_nets {vss dl dlb vdd}
set sense_amp_high 1.85

# x at a distance from the axis, side -1 left and 1 right
proc at {side u} {
    global sense_axis
    expr {$sense_axis + $side * $u}
}

proc side_rect {layer side u1 y1 u2 y2} {
    set x1 [at $side $u1]
    set x2 [at $side $u2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc sense_amp {centre channel} {
    global sense_axis pair_width
    set axis  $sense_axis
    set iso_y $centre
    set load_y [expr {$iso_y - 2.2}]
    set pair_top    [expr {$load_y - 1.65}]
    set pair_y      [expr {$pair_top - $pair_width / 2.0}]
    set pair_bottom [expr {$pair_top - $pair_width}]
    set tail_y      [expr {$pair_bottom - 0.95}]
    set upper  [expr {$load_y - 0.82}]
    set lower  [expr {$upper - 0.45}]

    # well, supply bars and isolation gate
    rect nwell [expr {$axis - 3.45}] [expr {$load_y - 1.0}] [expr {$axis + 3.45}] [expr {$iso_y + 1.0}]
    rect m1 [expr {$axis - 2.77}] [expr {$load_y + 0.705}] [expr {$axis + 2.77}] [expr {$load_y + 0.935}]
    rect m1 [expr {$axis - 1.905}] [expr {$iso_y + 0.705}] [expr {$axis + 1.905}] [expr {$iso_y + 0.935}]

    # iso, on to the stack gate
    via1 [expr {$axis + 0.2}] [expr {$iso_y + 0.82}] h v
    stub [expr {$axis + 0.2}] [expr {$iso_y + 0.82}] $channel/gate/iso

    # iso strap, up the axis from the buffer and forked across the pair
    # One strap on the axis all the way up passed over the sense_b bridge of
    # the cross-coupling and gave 6 mV of offset, so it forks below the loads.
    via2 $axis [expr {$tail_y - 1.3}]
    rect m3 [expr {$axis - 0.15}] [expr {$tail_y - 1.3}] [expr {$axis + 0.15}] $pair_y
    rect m3 [expr {$axis - 1.925}] [expr {$pair_y - 0.15}] [expr {$axis + 1.925}] [expr {$pair_y + 0.15}]

    foreach side {-1 1} data {dl dlb} out {fall fall_b} {

        # isolation
        mosfet pfet 1.0 0.15 [at $side 1.03] $iso_y
        mcon [at $side 1.03] [expr {$iso_y + 0.82}]
        via1 [at $side 1.25] [expr {$iso_y + 0.3}] v v
        stub [at $side 1.25] [expr {$iso_y + 0.3}] $channel/end/$data

        # well tap
        tap nsd [at $side 2.2] $iso_y
        side_rect m1 $side 2.04 [expr {$load_y + 0.82}] 2.36 $iso_y
        stub [at $side 2.2] $iso_y $channel/end/vdd

        # load, dummy and inverter PFET
        mosfet pfet 1.0  0.15 [at $side 0.59]  $load_y
        mosfet pfet 1.0  0.15 [at $side 1.77]  $load_y
        mosfet pfet 0.84 0.15 [at $side 2.875] $load_y
        foreach u {0.37 1.55 1.99 2.655} {
            side_rect m1 $side [expr {$u - 0.115}] [expr {$load_y + 0.35}] [expr {$u + 0.115}] [expr {$load_y + 0.82}]
        }
        mcon [at $side 1.77] [expr {$load_y + 0.82}]

        # input device, dummy and inverter NFET
        set inverter_y [expr {$pair_top - 0.25}]
        mosfet nfet $pair_width 0.3 [at $side 0.59] $pair_y
        mosfet nfet $pair_width 0.3 [at $side 1.77] $pair_y
        mosfet nfet 0.42 0.15 [at $side 2.875] $inverter_y
        foreach u {1.475 2.065} {
            side_rect m1 $side [expr {$u - 0.115}] [expr {$pair_bottom - 0.275}] [expr {$u + 0.115}] [expr {$pair_bottom + 0.1}]
        }
        side_rect m1 $side 1.36 [expr {$pair_bottom - 0.39}] 2.77 [expr {$pair_bottom - 0.16}]
        side_rect m1 $side 2.54 [expr {$pair_bottom - 0.275}] 2.77 $inverter_y
        mcon [at $side 1.77] [expr {$pair_bottom - 0.275}]

        # gate columns
        side_rect li $side 0.505 [expr {$pair_top + 0.275}] 0.675 [expr {$load_y - 0.82}]
        side_rect li $side 2.79  [expr {$inverter_y + 0.485}] 2.96  [expr {$load_y - 0.74}]

        # sense node strap
        via1 [at $side 0.81]  [expr {$iso_y - 0.25}] v v
        via1 [at $side 0.81]  $load_y v v
        via1 [at $side 0.81]  $upper h v
        via1 [at $side 0.885] [expr {$pair_top - 1.0}] v v
        side_rect m2 $side 0.68 [expr {$pair_top - 1.16}] 1.015 [expr {$iso_y - 0.09}]

        # node to its own inverter
        side_rect m1 $side 0.4 [expr {$upper - 0.13}] 3.02 [expr {$upper + 0.13}]
        mcon [at $side 2.875] $upper

        # inverter output, up to the stack gate
        via1 [at $side 3.095] $inverter_y v v
        via1 [at $side 3.095] $load_y v v
        stub [at $side 3.095] $inverter_y $channel/gate/$out

        # iso, on metal 3 from the fork up to the isolation gate
        via1 [at $side 1.775] [expr {$iso_y + 0.82}] h v
        via2 [at $side 1.775] [expr {$iso_y + 0.82}]
        side_rect m3 $side 1.625 [expr {$pair_y - 0.15}] 1.925 [expr {$iso_y + 0.82}]

        # tail enable, down on li from both ends of the turned gate
        side_rect li $side 1.69 [expr {$tail_y - 1.085}] 1.86 $tail_y

        # substrate tap
        set tap_y [expr {$tail_y - 0.6}]
        tap psd [at $side 2.65] $tap_y
        via1 [at $side 2.65] [expr {$pair_bottom - 0.275}] h v
        stub [at $side 2.65] $tap_y $channel/end/vss
    }

    # cross-coupling
    # Each node runs on the upper wire on its own side and on the lower wire on
    # the far side, so both see the rows above and below alike. sense turns down
    # on metal 1 at the axis and sense_b bridges it on metal 2.
    rect m1 [expr {$axis - 0.4}] [expr {$upper - 0.13}] [expr {$axis + 0.08}] [expr {$upper + 0.13}]
    rect m1 [expr {$axis - 0.08}] [expr {$lower - 0.115}] [expr {$axis + 0.08}] [expr {$upper + 0.13}]
    rect m1 [expr {$axis - 0.08}] [expr {$lower - 0.115}] [expr {$axis + 0.735}] [expr {$lower + 0.115}]
    mcon [expr {$axis + 0.59}] $lower
    via1 [expr {$axis + 0.4}] $upper h v
    via1 [expr {$axis - 0.4}] $lower v v
    rect m2 [expr {$axis - 0.53}] [expr {$lower - 0.16}] [expr {$axis + 0.53}] [expr {$lower + 0.13}]
    rect m2 [expr {$axis + 0.27}] [expr {$lower - 0.16}] [expr {$axis + 0.53}] [expr {$upper + 0.16}]
    rect m1 [expr {$axis - 0.735}] [expr {$lower - 0.115}] [expr {$axis - 0.27}] [expr {$lower + 0.115}]
    mcon [expr {$axis - 0.59}] $lower

    # tail
    mosfet nfet 3.0 0.15 $axis $tail_y 90
    rect m1 [expr {$axis - 0.41}] [expr {$tail_y + 0.105}] [expr {$axis + 0.41}] [expr {$pair_bottom + 0.1}]
    rect m1 [expr {$axis - 1.4}] [expr {$tail_y - 0.6}] [expr {$axis + 1.4}] [expr {$tail_y - 0.3}]
    rect m1 [expr {$axis - 2.65}] [expr {$tail_y - 0.715}] [expr {$axis + 2.65}] [expr {$tail_y - 0.485}]

    enable_buffer $tail_y $iso_y
}

# =============================================================================
# Local enable buffer
# =============================================================================
# Four inverters stand in columns under the tail, each an NFET over a PFET
# with their gates joined on li and their drains on metal 1. A stage output
# turns right in the gap between the rows onto the next gate. The NFETs hang
# from the tail's vss bar. The iso stage's 5 um pull-up would make its column
# 2 um taller, so it is turned across the foot of the block instead, and its
# upper strip is the vdd bar of the other PFETs, fed from the isolation row's
# well taps by metal 3 straps over the vss stubs. sae_b reaches the pull-up's
# left gate pad on li, and its drain strip comes up to the iso column on a
# metal 2 jumper. iso leaves on metal 2 to the metal 3 strap on the axis, and
# tail_en rises on li to both ends of the tail gate.

set buffer_stages {
    {1.26 0.84 sae_b}
    {0.84 {}   iso}
    {0.42 0.84 iso_b}
    {0.42 1.5  tail_en}
}
set iso_pullup 5.0

# offsets below the tail centre line, the PFET row under the widest NFET
set buffer_n_top  1.65
set buffer_p_top  [expr {$buffer_n_top + 1.26 + 0.96}]
set buffer_pullup [expr {$buffer_p_top + 2.65}]

# block extent below its centre line, down to the buffer well
set sense_amp_low [expr {2.2 + 1.65 + $pair_width + 0.95 + $buffer_pullup + 0.6}]

proc enable_buffer {tail_y top_y} {
    global sense_axis buffer_stages buffer_n_top buffer_p_top buffer_pullup iso_pullup
    set axis     $sense_axis
    set enable_y [expr {$tail_y - 1.0}]
    set iso_y    [expr {$tail_y - 1.3}]
    set n_top    [expr {$tail_y - $buffer_n_top}]
    set p_top    [expr {$tail_y - $buffer_p_top}]
    set turn_y   [expr {$p_top + 0.32}]
    set pullup_y [expr {$tail_y - $buffer_pullup}]
    set vdd_y    [expr {$pullup_y + 0.22}]
    set drain_y  [expr {$pullup_y - 0.22}]
    set sae_b_y  [expr {$pullup_y + 0.7}]
    set jumper_y [expr {$pullup_y + 0.75}]
    set tap_y    [expr {$p_top - 0.6}]

    # tail enable bar
    rect li [expr {$axis - 1.86}] [expr {$enable_y - 0.085}] [expr {$axis + 1.86}] [expr {$enable_y + 0.085}]

    # inverter columns
    set stages [llength $buffer_stages]
    set x [expr {$axis - 1.03 * ($stages - 1) / 2.0}]
    foreach stage $buffer_stages {
        lassign $stage wn wp out
        set source [expr {$x - 0.22}]
        set drain  [expr {$x + 0.22}]
        set n_y [expr {$n_top - $wn / 2.0}]
        mosfet nfet $wn 0.15 $x $n_y

        # gate, pad to pad
        rect poly [expr {$x - 0.165}] [expr {$p_top + 0.32}] [expr {$x + 0.165}] [expr {$n_top - $wn - 0.275}]
        rect li   [expr {$x - 0.085}] [expr {$p_top + 0.32}] [expr {$x + 0.085}] [expr {$n_top - $wn - 0.275}]

        # supplies and output
        rect m1 [expr {$source - 0.115}] $n_y [expr {$source + 0.115}] [expr {$tail_y - 0.6}]
        if {$wp ne ""} {
            set p_y [expr {$p_top - $wp / 2.0}]
            mosfet pfet $wp 0.15 $x $p_y
            rect m1 [expr {$source - 0.115}] $vdd_y [expr {$source + 0.115}] $p_y
            rect m1 [expr {$drain - 0.115}] $p_y [expr {$drain + 0.115}] $n_y
        } else {
            rect m1 [expr {$drain - 0.115}] $jumper_y [expr {$drain + 0.115}] $n_y
        }
        switch $out {
            sae_b {
                rect m1 [expr {$drain - 0.115}] $sae_b_y [expr {$drain + 0.115}] $p_y
                mcon $drain $sae_b_y
            }
            iso {
                rect m1 [expr {$drain - 0.115}] $n_y [expr {$drain + 0.115}] $iso_y
                via1 $drain $iso_y v v
                rect m2 [expr {$drain - 0.13}] [expr {$iso_y - 0.185}] [expr {$axis + 0.14}] [expr {$iso_y + 0.185}]
                via1 $drain $jumper_y v v
                via1 $drain $drain_y h v
                rect m2 [expr {$drain - 0.13}] $drain_y [expr {$drain + 0.13}] $jumper_y
            }
            tail_en {
                rect m1 [expr {$drain - 0.115}] $n_y [expr {$drain + 0.115}] $enable_y
                mcon [expr {$axis + 1.775}] $enable_y
            }
        }
        if {$out ne "tail_en"} {
            rect m1 [expr {$drain - 0.115}] [expr {$turn_y - 0.115}] [expr {$x + 0.695}] [expr {$turn_y + 0.115}]
            mcon [expr {$x + 0.55}] $turn_y
            rect li [expr {$x + 0.465}] [expr {$turn_y - 0.085}] [expr {$x + 1.115}] [expr {$turn_y + 0.085}]
        }
        set x [expr {$x + 1.03}]
    }

    # iso pull-up, turned, with sae_b on li to its left gate pad
    mosfet pfet $iso_pullup 0.15 $axis $pullup_y 90
    set first  [expr {$axis - 1.03 * ($stages - 1) / 2.0}]
    set pad_x  [expr {$axis - $iso_pullup / 2.0 - 0.32}]
    rect li $pad_x [expr {$sae_b_y - 0.085}] [expr {$first + 0.305}] [expr {$sae_b_y + 0.085}]
    rect li [expr {$pad_x - 0.085}] $pullup_y [expr {$pad_x + 0.085}] [expr {$sae_b_y + 0.085}]

    # sae port, on the first gate
    # sae enters at the foot of the slice rather than on a channel track, so
    # it crosses no other wiring on its way to the buffer.
    set port_x [expr {$axis - 2.0}]
    rect li [expr {$port_x - 0.085}] [expr {$turn_y - 0.085}] $first [expr {$turn_y + 0.085}]
    mcon $port_x $turn_y
    via1 $port_x $turn_y h v
    via2 $port_x $turn_y
    patch m3 $port_x $turn_y 0.36 0.7
    box [format %.3fum $port_x] [format %.3fum $turn_y] [format %.3fum $port_x] [format %.3fum $turn_y]
    label sae c m3
    port make

    # well, vdd bar and its straps up to the isolation row
    rect nwell [expr {$axis - 3.1}] [expr {$pullup_y - 0.6}] [expr {$axis + 3.1}] [expr {$p_top + 0.5}]
    rect m1 [expr {$axis - 2.765}] [expr {$vdd_y - 0.115}] [expr {$axis + 2.765}] [expr {$vdd_y + 0.115}]
    set strap_y [expr {$top_y + 1.45}]
    foreach side {-1 1} {
        tap nsd [at $side 2.65] $tap_y
        via2 [at $side 2.65] $tap_y
        side_rect m1 $side 2.535 $vdd_y 2.765 $tap_y
        side_rect m3 $side 2.5 $tap_y 2.8 [expr {$strap_y + 0.165}]
        side_rect m3 $side 2.035 [expr {$strap_y - 0.165}] 2.8 [expr {$strap_y + 0.165}]
        via2 [at $side 2.2] $strap_y
    }
}

# =============================================================================
# Slice
# =============================================================================

bitcell
taprow
load column_slice

# array of 16 cells, tap rows every four cells
set array_base 0.0
set y $array_base
for {set row 0} {$row < 16} {incr row} {
    if {$row % 4 == 0} {
        getcell taprow child 0 0 parent 0um [format %.3fum $y]
        set y [expr {$y + $tap_height}]
    }
    if {$row % 2 == 0} {
        getcell bitcell child 0 0 parent 0um [format %.3fum $y]
        set strap [expr {$y + 2.37}]
    } else {
        getcell bitcell v child 0 0 parent 0um [format %.3fum [expr {$y + $cell_height}]]
        set strap [expr {$y + $cell_height - 2.37}]
    }
    patch m3 0.3 $strap 0.4 0.33
    label wl$row c m3
    port make
    set y [expr {$y + $cell_height}]
}
getcell taprow child 0 0 parent 0um [format %.3fum $y]

# periphery and its ports
periphery $array_base
foreach net {pre_n sel sel_n dl dlb din wd_en dout vdd vss} {
    set key [lindex [lsort [array names track_net -regexp "/$net\$"]] 0]
    set x [expr {[tcl::mathfunc::min {*}$track_x($key)] + 0.05}]
    box [format %.3fum $x] [format %.3fum $track_y($key)] [format %.3fum $x] [format %.3fum $track_y($key)]
    label $net c m3
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/column_slice.gds
quit -noprompt
