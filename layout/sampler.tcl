# ------------------------------------------------------------------------------
# sampler.tcl    Magic layout of the stage-1 sampling network
# ------------------------------------------------------------------------------

# Coordinates are in um and belong to the N half (x > 0). The P half is the
# same drawing mirrored about x = 0, which matches the halves by construction.

box 0 0 0 0
load sampler -silent
units internal
drc off

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

set side 1
set suffix N

proc net {name} {return $name$::suffix}

proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::side*$x1}]
    set b [expr {$::side*$x2}]
    if {$a > $b} {lassign [list $a $b] b a}
    box values ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc place {cell x y} {
    set a [expr {$::side*$x}]
    box values ${a}um ${y}um ${a}um ${y}um
    if {$::side < 0} {getcell $cell h child 0 0} else {getcell $cell child 0 0}
}

# via stacks, each cut area with its own metal around it
proc via12 {x1 y1 x2 y2} {rect metal1 $x1 $y1 $x2 $y2; rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1+0.03}] [expr {$y1+0.03}] [expr {$x2-0.03}] [expr {$y2-0.03}]}
proc via23 {x1 y1 x2 y2} {rect metal2 $x1 $y1 $x2 $y2; rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1+0.05}] [expr {$y1+0.05}] [expr {$x2-0.05}] [expr {$y2-0.05}]}
proc via34 {x1 y1 x2 y2} {rect metal3 $x1 $y1 $x2 $y2; rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# A MOS from the kit generator with its guard ring tied on the left in metal1.
# The gate contacts alternate top and bottom, so both bars are drawn and joined
# by a metal1 riser on the right. Diffusion stripes are reached by metal2
# straps: A (even stripes) above B (odd stripes), or side by side for one finger.
proc mos {name type x y w l nf} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 1 viagl 100]
    place $cell $x $y
    set h [expr {$w/2.0}]
    if {$nf == 1} {
        set stripes [list [expr {$x - $l/2 - 0.145}] [expr {$x + $l/2 + 0.145}]]
    } else {
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [expr {$x + ($i - $nf/2.0)*($l + 0.33)}]
        }
    }
    set xs [expr {[lindex $stripes end] - $x}]
    set ::dev($name) [dict create x $x y $y h $h xs $xs nf $nf stripes $stripes]

    # gate bars and riser
    set left  [expr {$x - $xs - 0.3}]
    set riser [expr {$x + $xs + 0.9}]
    rect metal1 $left [expr {$y+$h+0.16}] [expr {$riser+0.3}] [expr {$y+$h+0.39}]
    rect metal1 $left [expr {$y-$h-0.39}] [expr {$riser+0.3}] [expr {$y-$h-0.16}]
    rect metal1 $riser [expr {$y-$h-0.39}] [expr {$riser+0.3}] [expr {$y+$h+0.39}]

    # source and drain straps
    set i 0
    foreach s $stripes {
        set even [expr {$i % 2 == 0}]
        if {$nf == 1} {
            set t [expr {max(min($h - 0.05, 0.45), 0.2)}]
            set y1 [expr {$y - $t}]
            set y2 [expr {$y + $t}]
        } elseif {$even} {
            set y1 [expr {$y + 0.15}]
            set y2 [expr {$y + $h - 0.15}]
        } else {
            set y1 [expr {$y - $h + 0.15}]
            set y2 [expr {$y - 0.15}]
        }
        rect metal1 [expr {$s-0.13}] $y1 [expr {$s+0.13}] $y2
        rect metal2 [expr {$s-0.13}] $y1 [expr {$s+0.13}] $y2
        rect via1   [expr {$s-0.13}] [expr {$y1+0.06}] [expr {$s+0.13}] [expr {$y2-0.06}]
        incr i
    }
    if {$nf > 1} {
        set last [expr {$nf % 2 == 0 ? $nf : $nf - 1}]
        rect metal2 [expr {[lindex $stripes 0]-0.13}] [expr {$y+0.15}] \
            [expr {[lindex $stripes $last]+0.13}] [expr {$y+$h-0.15}]
        set last [expr {$nf % 2 == 0 ? $nf - 1 : $nf}]
        rect metal2 [expr {[lindex $stripes 1]-0.13}] [expr {$y-$h+0.15}] \
            [expr {[lindex $stripes $last]+0.13}] [expr {$y-0.15}]
    }
}

# strap A or B of a device carried sideways to x, with its metal2 band
proc strap {name terminal x} {
    set d $::dev($name)
    set y [dict get $d y]
    set h [dict get $d h]
    set s [dict get $d stripes]
    if {[dict get $d nf] == 1} {
        set t [expr {max(min($h - 0.05, 0.45), 0.2)}]
        set band [list [expr {$y - $t}] [expr {$y + $t}]]
        set from [expr {$terminal eq "A" ? [lindex $s 0] : [lindex $s 1]}]
    } elseif {$terminal eq "A"} {
        set band [list [expr {$y + 0.15}] [expr {$y + $h - 0.15}]]
        set from [lindex $s 0]
    } else {
        set band [list [expr {$y - $h + 0.15}] [expr {$y - 0.15}]]
        set from [lindex $s 1]
    }
    rect metal2 $from [lindex $band 0] $x [lindex $band 1]
    return $band
}

# gate riser extended to metal2 at height yv
proc gate {name yv} {
    set d $::dev($name)
    set riser [expr {[dict get $d x] + [dict get $d xs] + 0.9}]
    set y [dict get $d y]
    rect metal1 $riser [expr {min($yv, $y) - 0.2}] [expr {$riser+0.3}] [expr {max($yv, $y) + 0.2}]
    via12 [expr {$riser-0.01}] [expr {$yv-0.16}] [expr {$riser+0.31}] [expr {$yv+0.16}]
}

proc mim {w x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    place $cell $x $y
}

# ------------------------------------------------------------------------------
# One half of the core
# ------------------------------------------------------------------------------

# Rows: input switches at y = -10, bottom-plate switches at y = 0, capacitor
# columns above. Column centres: C1H 5.5, C1L 14.5, Cs/Cf 27.
set c1pitch 5.1
set cspitch 9.4
proc c1y {i} {expr {9.0 + $i*$::c1pitch}}
proc csy {i} {expr {11.5 + $i*$::cspitch}}

proc core {} {

    # ---- bottom-plate switches ----------------------------------------------

    # X1 and Y1 have the same 6 um fingers, so every finger's gate delay is the
    # same. X1 is 24 fingers so that the Cs and Cf buses pass beside it, not
    # over its drain.
    mos Y1H nfet_01v8 5.5  0 6 0.15 4
    mos Y1L nfet_01v8 14.5 0 6 0.15 4
    mos X1  nfet_01v8 26.2 0 6 0.15 24

    # Q3P spine, metal1 under metal2 across both halves. Every bottom gate bar
    # sits on it over its whole length. A resistive extraction put 1186 to
    # 1190 ohm between the Q3P pin and a Y1 finger gate and 1187 to 1197 ohm
    # for X1, nearly all of it the finger's own poly, so X1 and Y1 open together.
    rect metal1 0 -5.3 32.5 -4.2
    rect metal2 0 -5.3 32.5 -4.2
    rect via1 0.1 -5.2 32.4 -4.3
    foreach name {Y1H Y1L X1} {
        set d $::dev($name)
        set x [dict get $d x]
        set xs [dict get $d xs]
        rect metal1 [expr {$x-$xs-0.3}] -4.2 [expr {$x+$xs+0.6}] -3.16
    }

    # VCMI trunk in metal4; each source band drops to it through metal3
    rect metal4 0 -7.0 32.1 -5.0
    foreach {name x1 x2 inset} {Y1H 4.41 6.59 0.58 Y1L 13.41 15.59 0.58 X1 20.36 31.61 0.58} {
        rect metal3 $x1 -6.0 $x2 -0.25
        rect via2 [expr {$x1+$inset}] -2.8 [expr {$x2-$inset}] -0.3
        rect via3 [expr {$x1+0.1}] -5.9 [expr {$x2-0.1}] -5.1
    }

    # drains up to metal4 at y 3.6 to 5.2
    foreach {name x1 x2} {Y1H 4.41 6.59 Y1L 13.41 15.59 X1 20.36 31.61} {
        rect metal3 $x1 0.25 $x2 5.2
        rect via2 [expr {$x1+0.1}] 0.3 [expr {$x2-0.1}] 2.8
        rect via3 [expr {$x1+0.1}] 3.7 [expr {$x2-0.1}] 5.1
    }

    # guard rings to the VSS rail above the row
    rect metal2 0 5.6 37.0 6.2
    foreach name {Y1H Y1L X1} {
        set d $::dev($name)
        set edge [expr {[dict get $d x] - [dict get $d xs] - 0.685}]
        rect metal1 $edge 3.7 [expr {$edge+0.23}] 6.2
        via12 [expr {$edge-0.05}] 5.6 [expr {$edge+0.28}] 6.2
    }

    # ---- sub-ADC1 capacitor columns -----------------------------------------

    # Each comparator column is D A A B A A D along y: C1b at the centre, the
    # four C1a units around it, a dummy at each end. Top plates (Y1) share one
    # metal4 strap; bottom plates leave by the generator's metal4 strip on the
    # right to a metal3 bus. Both columns are drawn alike, shifted by 9 um.
    foreach {col xc y1 a b} {H 5.5 Y1H AH BH L 14.5 Y1L AL BL} {
        set abus [list [expr {$xc+3.75}] [expr {$xc+4.15}]]
        set bbus [list [expr {$xc+4.45}] [expr {$xc+4.85}]]
        for {set i 0} {$i < 7} {incr i} {
            set y [c1y $i]
            mim 3.39 $xc $y
            switch $i {
                0 - 6 {
                    # dummy: both plates on VSS through the metal2 column line
                    rect metal4 [expr {$xc+0.5}] [expr {$y-0.6}] [expr {$xc+2.3}] [expr {$y+0.6}]
                    via23 [expr {$xc+1.15}] [expr {$y-0.3}] [expr {$xc+1.75}] [expr {$y+0.3}]
                }
                3 {
                    rect metal4 [expr {$xc+2.125}] [expr {$y-0.4}] [lindex $bbus 1] [expr {$y+0.4}]
                    via34 [lindex $bbus 0] [expr {$y-0.4}] [lindex $bbus 1] [expr {$y+0.4}]
                }
                default {
                    rect metal4 [expr {$xc+2.125}] [expr {$y-0.4}] [lindex $abus 1] [expr {$y+0.4}]
                    via34 [lindex $abus 0] [expr {$y-0.4}] [lindex $abus 1] [expr {$y+0.4}]
                }
            }
        }
        # VSS line under the right plate margins, from the rail to the top dummy
        rect metal2 [expr {$xc+1.15}] 5.6 [expr {$xc+1.75}] [expr {[c1y 6]+0.3}]

        # Y1 strap over the five top plates, and its path round the lower dummy
        rect metal4 [expr {$xc-2.0}] [expr {[c1y 1]-1.5}] [expr {$xc+0.5}] [expr {[c1y 5]+1.5}]
        rect metal4 [expr {$xc-3.8}] [expr {[c1y 1]-0.75}] [expr {$xc-2.0}] [expr {[c1y 1]+0.75}]
        rect metal4 [expr {$xc-3.8}] 3.6 [expr {$xc-3.2}] [expr {[c1y 1]+0.75}]
        rect metal4 [expr {$xc-3.8}] 3.6 [expr {$xc+1.09}] 5.2
        pin [net $y1] metal4 [expr {$xc-1.5}] [expr {[c1y 3]-0.5}] [expr {$xc}] [expr {[c1y 3]+0.5}]

        # Bottom-plate buses. The C1b bus stays beside the column: run down to
        # the switch row it passed the next column's Y1 path and put 0.85 fF
        # from one comparator's C1b plate on the other's island.
        rect metal3 [lindex $abus 0] -10.45 [lindex $abus 1] [expr {[c1y 5]+0.4}]
        rect metal3 [lindex $bbus 0] [expr {[c1y 2]-0.4}] [lindex $bbus 1] [expr {[c1y 5]+0.4}]

        # VSS shield between the plates and the buses, so that neither bus
        # couples to the Y1 strap
        rect metal3 [expr {$xc+3.05}] 5.6 [expr {$xc+3.45}] [expr {[c1y 6]+1.9}]
        via23 [expr {$xc+3.05}] 5.6 [expr {$xc+3.45}] 6.2
        pin [net $a] metal3 [lindex $abus 0] -7.5 [lindex $abus 1] -6.5
        pin [net $b] metal3 [lindex $bbus 0] [expr {[c1y 4]-0.5}] [lindex $bbus 1] [expr {[c1y 4]+0.5}]
    }

    # ---- MDAC1 capacitor column ---------------------------------------------

    # D Cs Cf Cf Cs Cf Cs Cs Cf D along y: both centroids at the column centre,
    # a dummy at each end. The X1 strap covers the eight top plates alike, so
    # every unit sees the same top-plate route; Cs and Cf strips reach their
    # buses by equal metal4 stubs.
    set order {D S F F S F S S F D}
    set xc 27
    for {set i 0} {$i < 10} {incr i} {
        set y [csy $i]
        mim 7.74 $xc $y
        switch [lindex $order $i] {
            D {
                rect metal4 [expr {$xc+2.5}] [expr {$y-1.0}] [expr {$xc+4.5}] [expr {$y+1.0}]
                via23 [expr {$xc+3.4}] [expr {$y-0.3}] [expr {$xc+3.95}] [expr {$y+0.3}]
            }
            S {
                rect metal4 [expr {$xc+4.3}] [expr {$y-0.75}] 34.5 [expr {$y+0.75}]
                via34 33.0 [expr {$y-0.75}] 34.5 [expr {$y+0.75}]
            }
            F {
                rect metal4 [expr {$xc+4.3}] [expr {$y-0.75}] 36.4 [expr {$y+0.75}]
                via34 34.9 [expr {$y-0.75}] 36.4 [expr {$y+0.75}]
            }
        }
    }
    rect metal2 [expr {$xc+3.35}] 5.6 [expr {$xc+4.0}] [expr {[csy 9]+0.3}]

    # X1 strap and its path round the lower dummy. The path passes beside the
    # first unit (Cs), so an open copy of it is drawn beside the last (Cf).
    rect metal4 [expr {$xc-3.9}] [expr {[csy 1]-3.675}] [expr {$xc+2.4}] [expr {[csy 8]+3.675}]
    rect metal4 19.9 [expr {[csy 1]-1.0}] [expr {$xc-3.9}] [expr {[csy 1]+1.0}]
    rect metal4 19.9 3.6 21.0 [expr {[csy 1]+1.0}]
    rect metal4 19.9 3.6 31.61 5.2
    set top [expr {[csy 0] + [csy 9] - 3.6}]
    rect metal4 19.9 [expr {[csy 8]-1.0}] [expr {$xc-3.9}] [expr {[csy 8]+1.0}]
    rect metal4 19.9 [expr {[csy 8]-1.0}] 21.0 $top
    pin [net X1] metal4 [expr {$xc-1}] [expr {[csy 4]-1}] [expr {$xc+1}] [expr {[csy 4]+1}]

    rect metal3 33.0 -9.85 34.5 [expr {[csy 8]+0.75}]
    rect metal3 34.9 -9.85 36.4 [expr {[csy 8]+0.75}]
    pin [net CS] metal3 33.0 -7.5 34.5 -6.5
    pin [net CF] metal3 34.9 -7.5 36.4 -6.5

    # VSS shield between X1 and the buses, from the switch row to the top of
    # the column. The CS bus runs nearer X1 than the CF bus, and without the
    # shield Cs came out 0.3 fF above Cf.
    rect metal3 32.2 -7.5 32.6 [expr {[csy 9]+4.07}]
    via23 32.2 5.6 32.6 6.2

    # a second shield on the left keeps the C1L buses off X1
    rect metal3 19.65 -7.5 19.95 [expr {[csy 9]+4.07}]
    via23 19.65 5.6 20.05 6.2

    # ---- input switches -----------------------------------------------------

    mos SSH nfet_01v8 5.5  -10 4.05 0.15 1
    mos SSL nfet_01v8 14.5 -10 4.05 0.15 1
    mos SMS nfet_01v8 29.5 -10 4    0.15 5
    mos SMF nfet_01v8 39   -10 4.1  0.15 5

    # drains to the bottom-plate buses
    strap SSH B 9.65
    via23 9.25 -10.45 9.65 -9.55
    strap SSL B 18.65
    via23 18.25 -10.45 18.65 -9.55
    strap SMS A 34.5
    via23 33.0 -9.85 34.5 -8.15
    strap SMF A 34.9
    via23 34.9 -9.85 36.4 -8.15

    # Input branches from the trunk: 0.4 um for SS and 2 um for SM, so a branch's
    # resistance scales inversely with the capacitance that it charges.
    strap SSH A 3.4
    via23 3.4 -10.45 3.8 -9.55
    rect metal3 3.4 -15.5 3.8 -10.45
    strap SSL A 12.4
    via23 12.4 -10.45 12.8 -9.55
    rect metal3 12.4 -15.5 12.8 -10.45
    strap SMS B 25.2
    via23 25.2 -11.85 27.2 -10.15
    rect metal3 25.2 -15.5 27.2 -11.85
    strap SMF B 43.8
    via23 41.8 -11.85 43.8 -10.15
    rect metal3 41.8 -15.5 43.8 -11.85
    rect metal3 2.5 -18.5 44.0 -15.5
    pin [net IN] metal3 21.5 -18.0 22.5 -17.0

    # boosted gate line and the ring ties
    rect metal2 6.0 -13.8 41.7 -13.4
    foreach name {SSH SSL SMS SMF} {
        gate $name -13.6
        set d $::dev($name)
        set edge [expr {[dict get $d x] - [dict get $d xs] - 0.685}]
        rect metal1 $edge -14.7 [expr {$edge+0.23}] -12.7
        via12 [expr {$edge-0.05}] -14.7 [expr {$edge+0.28}] -14.1
    }
    rect metal2 0 -14.7 43.0 -14.1
}

# ------------------------------------------------------------------------------
# Bootstrap of one half
# ------------------------------------------------------------------------------

# PMOS row above a channel of metal2 tracks, NMOS row below it, boost capacitor
# at the bottom. PMOS terminals drop to the tracks in metal1, NMOS terminals
# rise in metal3, so the two never meet. Slots in the NMOS row carry the
# capacitor plates, the gate line and the input into the channel.
set tracks {VDDA T Q3B QD P G IN B Q3 D VSS}
set shared {VDDA Q3B Q3 VSS}
proc ty {net} {expr {-26.5 - 0.8*[lsearch $::tracks $net]}}

proc at {name type w l nf y} {
    set xs [expr {$nf == 1 ? $l/2.0 + 0.145 : $nf/2.0*($l + 0.33)}]
    set x [expr {$::cursor + $xs + 1.45}]
    mos $name $type $x $y $w $l $nf
    set ::cursor [expr {$x + $xs + 2.3}]
}

proc slot {name} {
    set ::slot($name) [expr {$::cursor + 0.7}]
    set ::cursor [expr {$::cursor + 1.4}]
}

proc band {name term x} {
    set b [strap $name $term $x]
    expr {([lindex $b 0] + [lindex $b 1])/2.0}
}

# Column beside a device for its A or B strap: x of the column, y of the strap
proc column {name term offset} {
    set d $::dev($name)
    set x [dict get $d x]
    set xs [dict get $d xs]
    if {$term eq "A"} {
        set j [expr {$x-$xs-1.45}]
        return [list $j [band $name A $j]]
    }
    set j [expr {$x+$xs+$offset}]
    list $j [band $name B [expr {$j+0.4}]]
}

# PMOS terminal down to a track in metal1 (A, B, G gate, R ring)
proc pdown {name term net} {
    set d $::dev($name)
    set x [dict get $d x]
    set y [dict get $d y]
    set xs [dict get $d xs]
    set yt [ty $net]
    switch $term {
        A - B {
            lassign [column $name $term 1.5] j yb
            via12 $j [expr {$yb-0.2}] [expr {$j+0.4}] [expr {$yb+0.2}]
            rect metal1 $j $yt [expr {$j+0.4}] $yb
        }
        G {
            set j [expr {$x+$xs+0.85}]
            rect metal1 [expr {$j+0.05}] $yt [expr {$j+0.35}] $y
        }
        R {
            set j [expr {$x-$xs-0.77}]
            rect metal1 [expr {$j+0.085}] $yt [expr {$j+0.315}] $y
        }
    }
    via12 $j [expr {$yt-0.2}] [expr {$j+0.4}] [expr {$yt+0.2}]
}

# NMOS terminal up to a track in metal3 (A, B, G gate)
proc nup {name term net} {
    set d $::dev($name)
    set x [dict get $d x]
    set y [dict get $d y]
    set h [dict get $d h]
    set xs [dict get $d xs]
    set yt [ty $net]
    switch $term {
        A - B {
            lassign [column $name $term 1.55] j yb
            via23 $j [expr {$yb-0.2}] [expr {$j+0.4}] [expr {$yb+0.2}]
        }
        G {
            set j [expr {$x+$xs+0.85}]
            set yb [expr {$y+$h+1.18}]
            rect metal1 [expr {$j+0.05}] $y [expr {$j+0.35}] [expr {$yb+0.2}]
            via12 $j [expr {$yb-0.2}] [expr {$j+0.4}] [expr {$yb+0.2}]
            via23 $j [expr {$yb-0.2}] [expr {$j+0.4}] [expr {$yb+0.2}]
        }
    }
    rect metal3 $j $yb [expr {$j+0.4}] $yt
    via23 $j [expr {$yt-0.2}] [expr {$j+0.4}] [expr {$yt+0.2}]
}

# NMOS guard ring down to the VSS rail under the row
proc ntie {name} {
    set d $::dev($name)
    set edge [expr {[dict get $d x] - [dict get $d xs] - 0.685}]
    rect metal1 $edge -42.4 [expr {$edge+0.23}] [dict get $d y]
    via12 [expr {$edge-0.085}] -42.4 [expr {$edge+0.315}] -41.8
}

# metal4 to metal2 at a point
proc stack42 {x y} {
    via34 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    via23 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc bootstrap {} {
    foreach net $::tracks {
        set x0 [expr {$net in $::shared ? 0 : 1.0}]
        rect metal2 $x0 [expr {[ty $net]-0.2}] 44.0 [expr {[ty $net]+0.2}]
    }
    rect metal2 0 -42.4 41.0 -41.8

    # ---- PMOS row -----------------------------------------------------------

    set ::cursor 2.5
    at qdp   pfet_01v8 0.42 0.4  1 -22.5
    at assp  pfet_01v8 2    0.15 1 -22.5
    at off   pfet_01v8 1    0.15 1 -22.5
    at gate  pfet_01v8 3    0.15 2 -22.5
    at top   pfet_01v8 2    0.15 1 -22.5
    foreach {name a b g r} {
        qdp  QD  Q3B  VSS VDDA
        assp B   IN   QD  VDDA
        off  P   VDDA Q3  VDDA
        gate T   G    P   T
        top  T   VDDA G   T
    } {
        pdown $name A $a
        pdown $name B $b
        pdown $name G $g
        pdown $name R $r
    }

    # ---- NMOS row -----------------------------------------------------------

    set ::cursor 2.5
    slot T
    at qdn   nfet_01v8 0.42 0.6  1 -38.5
    at bot   nfet_01v8 4    0.15 4 -38.5
    slot IN
    at kick  nfet_01v8 1    0.15 1 -38.5
    at cp    nfet_01v8 2    0.5  1 -38.5
    at in    nfet_01v8 4    0.15 1 -38.5
    slot G
    at assn  nfet_01v8 1    0.15 1 -38.5
    at cas   nfet_01v8_lvt 4 0.15 2 -38.5
    at dis   nfet_01v8 0.5  0.5  1 -38.5
    slot B
    foreach {name a b g} {
        qdn  QD   Q3B  VDDA
        bot  VSS  B    QD
        kick P    B    Q3
        cp   VSS  VSS  P
        in   B    IN   G
        assn B    IN   Q3
        cas  G    D    VDDA
        dis  D    VSS  Q3B
    } {
        nup $name A $a
        nup $name B $b
        nup $name G $g
        ntie $name
    }

    # ---- boost capacitor and slots ------------------------------------------

    mim 22.2 14.0 -55.5
    set x $::slot(T)
    rect metal4 [expr {$x-0.5}] -50.0 [expr {$x+0.5}] [ty T]
    stack42 $x [ty T]
    set x $::slot(B)
    rect metal4 25.53 -50.0 26.01 -43.1
    rect metal4 25.53 -43.7 [expr {$x+0.5}] -43.1
    rect metal4 [expr {$x-0.5}] -43.7 [expr {$x+0.5}] [ty B]
    stack42 $x [ty B]

    # gate line up to the switch row, input down from the trunk
    set x $::slot(G)
    rect metal4 [expr {$x-0.5}] [ty G] [expr {$x+0.5}] -13.35
    rect metal4 21.0 -13.85 [expr {$x+0.5}] -13.35
    stack42 $x [ty G]
    stack42 21.5 -13.6
    set x $::slot(IN)
    rect metal3 [expr {$x-0.25}] [ty IN] [expr {$x+0.25}] -16.0
    via23 [expr {$x-0.25}] [expr {[ty IN]-0.2}] [expr {$x+0.25}] [expr {[ty IN]+0.2}]
}

# ------------------------------------------------------------------------------
# Both halves
# ------------------------------------------------------------------------------

foreach {side suffix} {1 N -1 P} {core; bootstrap}

# shared nets on the axis
rect metal3 -0.5 -42.4 0.5 6.2
via23 -0.5 -42.4 0.5 -41.8
via23 -0.5 [expr {[ty VSS]-0.2}] 0.5 [expr {[ty VSS]+0.2}]
via23 -0.5 -14.7 0.5 -14.1
via23 -0.5 5.6 0.5 6.2
pin Q3P  metal2 -0.5 -5.3 0.5 -4.2
pin VCMI metal4 -0.5 -7.0 0.5 -5.0
pin VSS  metal2 -0.5 5.6 0.5 6.2
pin Q3   metal2 -0.5 [expr {[ty Q3]-0.2}] 0.5 [expr {[ty Q3]+0.2}]
pin Q3B  metal2 -0.5 [expr {[ty Q3B]-0.2}] 0.5 [expr {[ty Q3B]+0.2}]
pin VDDA metal2 -0.5 [expr {[ty VDDA]-0.2}] 0.5 [expr {[ty VDDA]+0.2}]

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "DRC errors: $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  [llength $boxes] x $rule"
        foreach b [lrange $boxes 0 5] {puts "      [lmap v $b {expr {$v*0.005}}]"}
    }
}
file mkdir build/gds
gds write build/gds/sampler.gds
if {$errors > 0} {exit 1}
quit -noprompt
