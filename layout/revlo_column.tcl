# Revlo bit column: the bitcell drawn by hand, the other blocks on the kit's device generators; run by make layout in build/layout

# bitcell devices (flavour, W, L in um; CA also its fingers) and capacitor (W, L in um)
array set cell {
    P1 {pfet_01v8 2.0 0.25}      P2 {pfet_01v8 2.0 0.25}
    P3 {pfet_01v8_hvt 6.0 0.15}  P4 {pfet_01v8_hvt 6.0 0.15}
    P5 {pfet_01v8_lvt 0.42 2.0}
    N1 {nfet_01v8 2.0 0.15}      N2 {nfet_01v8 2.0 0.15}
    N3 {nfet_01v8 0.42 2.5}      N4 {nfet_01v8 0.42 2.5}
    N5 {nfet_01v8 0.42 2.0}      N6 {nfet_01v8_lvt 2.0 0.15}
    N7 {nfet_01v8_lvt 1.26 0.15} N8 {nfet_01v8 0.42 0.15}
    CA {nfet_01v8 60.0 2.0 5}    CB {3.0 3.0}
}

# precharge and write driver devices (flavour, W, L in um, fingers)
array set prewd {
    MNB2 {nfet_01v8 8.0 0.15 4}   MPB2 {pfet_01v8 16.0 0.2 4}
    MPRE {pfet_01v8 1.0 0.15 1}
    MNC1 {nfet_01v8 0.42 0.15 1}  MNC2 {nfet_01v8 0.42 0.15 1}
    MPC1 {pfet_01v8 0.84 0.2 1}   MPC2 {pfet_01v8 0.84 0.2 1}
    MNN1 {nfet_01v8 2.0 0.15 1}   MNN2 {nfet_01v8 2.0 0.15 1}   MNN3 {nfet_01v8 2.0 0.15 1}
    MPN1 {pfet_01v8 1.0 0.2 1}    MPN2 {pfet_01v8 1.0 0.2 1}    MPN3 {pfet_01v8 1.0 0.2 1}
    MNW1 {nfet_01v8 0.42 0.15 1}  MNW2 {nfet_01v8 0.42 0.15 1}
    MND1 {nfet_01v8 0.42 0.15 1}  MNB1 {nfet_01v8 0.42 0.15 1}
    MPW1 {pfet_01v8 0.42 0.2 1}   MPW2 {pfet_01v8 0.42 0.2 1}
    MPD1 {pfet_01v8 0.42 0.2 1}   MPB1 {pfet_01v8 0.42 0.2 1}
}

# the sense amplifier's REF capacitor (W, L in um)
set cref {3.43 3.43}

units microns
snap internal
drc off

# pitches
set grid 0.005
set column_width 12.5
set cell_pitch 18.8
set block_spacing 1.0
set gap 0.3
set pitch 0.5
set row_start 0.3

# Column nets run on metal3 lanes, over the bitcell's own contact columns (S1's VDDM, S5's WBL,
# S3's VSS and RBL); every other vertical net of a block takes a free slot.
set lane_x {VDDM 1.135 WBL 2.67 VSS 8.805 CLK 10.6 RBL 12.03}
set slot_x {0.45 1.82 3.32 3.97 4.62 5.27 5.92 6.57 7.22 7.87 9.455 11.3}

# A copy for wire loads: REVLO_FULL_TRACKS names nets whose tracks run the column's full width.
set full_tracks [expr {[info exists env(REVLO_FULL_TRACKS)] ? $env(REVLO_FULL_TRACKS) : {}}]

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# Metals first, cuts last: painting a metal over a cut in Magic can take the cut away.
proc mcon {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.22}] [expr {$x + 0.17}] [expr {$y + 0.22}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li up to a metal3 lane
proc stack {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc lane {x y1 y2} {
    rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

# Poly contact; each pad takes its longer overlap along x (h) or y (v)
proc polycontact {x y {poly_dir h} {li_dir ""}} {
    if {$li_dir eq ""} {
        set li_dir $poly_dir
    }
    if {$poly_dir eq "h"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }
    if {$li_dir eq "h"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Bounding box of one layer inside a generated cell, in that cell's own coordinates.
proc layer_box {parent child layer} {
    load $child
    select top cell
    select area $layer
    set area [select bbox]
    select clear
    load $parent
    return $area
}

# One generated transistor, gate contact below its diffusion, diffusion from x up and from y up.
# Returns its s/d contact columns, gate column and gate contact height.
proc device {parent name model w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc 0 botc 1 full_metal 0 viasrc 0 viadrn 0 viagate 0
    set child [instance list celldef $name]
    set diffusion [expr {[string match nfet* $model] ? "ndiff" : "pdiff"}]
    lassign [layer_box $parent $child $diffusion] dx1 dy1 dx2 dy2
    lassign [layer_box $parent $child polycont] px1 py1 px2 py2
    load $child
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load $parent
    select cell $name
    move to [on_grid [expr {$x - $dx1 + $bx1}]] [on_grid [expr {$y - $dy1 + $by1}]]
    lassign [box values] ix1 iy1 ix2 iy2
    select clear
    set centre [expr {$x + ($dx2 - $dx1) / 2.0}]
    set offset [expr {$l / 2.0 + 0.145}]
    return [dict create left [expr {$centre - $offset}] right [expr {$centre + $offset}] \
        gate $centre pad [expr {$y + ($py1 + $py2) / 2.0 - $dy1}] top [expr {$y + $dy2 - $dy1}] \
        end [expr {$x + $dx2 - $dx1}] bbox [list $ix1 $iy1 $ix2 $iy2]]
}

# One generated MIM capacitor with its own origin at x y. Returns the boxes of its dielectric
# (cap) and bottom plate (plate).
proc capacitor {parent name model w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l
    set child [instance list celldef $name]
    set boxes [dict create]
    foreach {key layer} {cap mimcap plate m3} {
        lassign [layer_box $parent $child $layer] x1 y1 x2 y2
        dict set boxes $key [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    load $child
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load $parent
    select cell $name
    move to [on_grid [expr {$x + $bx1}]] [on_grid [expr {$y + $by1}]]
    select clear
    return $boxes
}

# Well and substrate taps, 0.41 um square, contact at the centre.
proc tap {kind x y} {
    if {$kind eq "ntap"} {
        rect nsubdiff $x $y [expr {$x + 0.41}] [expr {$y + 0.41}]
    } else {
        rect psubdiff $x $y [expr {$x + 0.41}] [expr {$y + 0.41}]
    }
    rect li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x + 0.29}] [expr {$y + 0.37}]
    rect [expr {$kind eq "ntap" ? "nsc" : "psc"}] [expr {$x + 0.12}] [expr {$y + 0.12}] \
        [expr {$x + 0.29}] [expr {$y + 0.29}]
}

# ---- bitcell
# Hand-drawn diffusion strips, so that neighbours share their contacted columns. A strip runs
# from x0 with its bottom edge at y0; items alternate a column {NET} and a gate
# {NAME TYPE L W NET}, TYPE being Magic's device layer. A column between gates of unequal width
# is widened to 0.34 um so that its contact sits in the taller part and the step keeps 0.075 um
# off the shorter gate. Returns each column's net, contact centre and contact height, and each
# gate's net and corners.
proc strip {kind x0 y0 items {li_along y} {end 0.29}} {
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set count [llength $items]
    set x $x0
    set columns {}
    set gates [dict create]
    set cuts {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[llength $item] == 5} {
            lassign $item name type l w net
            rect poly $x [expr {$y0 - 0.13}] [expr {$x + $l}] [expr {$y0 + $w + 0.13}]
            rect $type $x $y0 [expr {$x + $l}] [expr {$y0 + $w}]
            dict set gates $name [list $net $x [expr {$x + $l}] $y0 [expr {$y0 + $w}]]
            set x [expr {$x + $l}]
            continue
        }
        set net [lindex $item 0]
        set left [expr {$i > 0 ? [lindex $items $i-1 3] : ""}]
        set right [expr {$i < $count - 1 ? [lindex $items $i+1 3] : ""}]
        if {$left ne "" && $right ne "" && $left != $right} {
            set width 0.34
            set height [expr {max($left, $right)}]
            if {$left > $right} {
                set cx [expr {$x + 0.14}]
                rect $diffusion $x $y0 [expr {$x + $width - 0.075}] [expr {$y0 + $height}]
            } else {
                set cx [expr {$x + $width - 0.14}]
                rect $diffusion [expr {$x + 0.075}] $y0 [expr {$x + $width}] [expr {$y0 + $height}]
            }
            rect $diffusion $x $y0 [expr {$x + $width}] [expr {$y0 + min($left, $right)}]
        } else {
            set width [expr {$left eq "" || $right eq "" ? $end : 0.29}]
            if {$left eq ""} {
                set height $right
                set cx [expr {$x + $width - 0.14}]
            } elseif {$right eq ""} {
                set height $left
                set cx [expr {$x + 0.14}]
            } else {
                set height $left
                set cx [expr {$x + $width / 2.0}]
            }
            rect $diffusion $x $y0 [expr {$x + $width}] [expr {$y0 + $height}]
        }
        set cy1 [expr {$y0 + 0.06}]
        set cy2 [expr {$y0 + $height - 0.06}]
        lappend columns [list $net $cx $cy1 $cy2]
        lappend cuts $cx $cy1 $cy2
        set x [expr {$x + $width}]
    }
    foreach {cx cy1 cy2} $cuts {
        if {$li_along eq "y"} {
            rect li [expr {$cx - 0.085}] [expr {$cy1 - 0.08}] [expr {$cx + 0.085}] [expr {$cy2 + 0.08}]
        } else {
            rect li [expr {$cx - 0.165}] $cy1 [expr {$cx + 0.165}] $cy2
        }
        rect $contact [expr {$cx - 0.085}] $cy1 [expr {$cx + 0.085}] $cy2
    }
    return [dict create columns $columns gates $gates end $x]
}

# one gate of the cell, or its fingers
proc fingers {name net {count 1}} {
    global cell
    lassign $cell($name) model w l
    set type [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_hvt pfethvt
        pfet_01v8_lvt pfetlvt} $model]
    if {$count == 1} {
        return [list [list $name $type $l $w $net]]
    }
    set items {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend items [list ${name}_$i $type $l [expr {$w / $count}] $net]
    }
    return $items
}

proc cx {strip index} {
    return [lindex [dict get $strip columns] $index 1]
}

proc gate_x {strip name} {
    return [lrange [dict get $strip gates $name] 1 2]
}

# Rows from the bottom: word lines and a substrate tap, the n row, the p row in its well, then
# CA's fingers under CB. The lanes (VDDM, WBL, VSS, RBL) run the cell's height on metal3; word
# lines cross it on metal2. Q and QB1 go between the rows on metal2 tracks, B on metal1 and A on
# li. QB2 reaches its gates on poly alone: P2 restores it after a strike in a stored 0 with only
# some 10 uA at ss, so each fF on it delays Q's return (5.3 fF of metal2 and metal1 on QB2 cost
# 4.5 ns in a single extracted cell).
proc draw_bitcell {} {
    global cell column_width cell_pitch lane_x full_tracks cell_port
    load revlo_bitcell
    set cuts {}
    set vias {}
    set stacks {}

    # heights
    set ptap_y 0.225
    set rwl_y 0.3
    set wwl_y 0.75
    set wl_pc_y 0.775
    set n_y 1.05
    set stub_y 1.26
    set nq_pc_y 1.745
    set q_y 2.2
    set qb1_y 3.2
    set b_pc_y 3.325
    set pq_pc_y 3.48
    set p_y 3.8
    set vddm_y 5.14
    set a_y 6.275
    set ca_y 6.55

    # n row: N1/N2 share VSS, N6/N7 share WBL, the read stack shares Q and VSS
    set s4 [strip n 0.5 $n_y [list QB1 {*}[fingers N1 B] VSS {*}[fingers N2 B] QB2]]
    set s5 [strip n [expr {[dict get $s4 end] + 0.42}] $n_y \
        [list A {*}[fingers N6 WWL] WBL {*}[fingers N7 WWL] B]]
    set s3 [strip n [expr {[dict get $s5 end] + 0.27}] $n_y \
        [list B {*}[fingers N5 QB2] Q {*}[fingers N4 QB2] VSS {*}[fingers N3 QB1] Q {*}[fingers N8 RWL] RBL]]

    # p row: P1/P2 share VDDM, P5 alone, P3 and P4 in three fingers each
    set s1 [strip p 0.45 $p_y [list QB1 {*}[fingers P1 A] VDDM {*}[fingers P2 A] QB2]]
    set s6 [strip p [expr {[dict get $s1 end] + 0.27}] $p_y [list A {*}[fingers P5 QB2] Q]]
    lassign [fingers P3 QB1 3] p3a p3b p3c
    lassign [fingers P4 QB2 3] p4a p4b p4c
    set s2 [strip p [expr {[dict get $s6 end] + 0.27}] $p_y \
        [list Q $p3a VDDM $p3b Q $p3c VDDM $p4a Q $p4b VDDM $p4c Q]]

    # nwell the cell's full width, so that neighbouring columns share it
    rect nwell 0 [expr {$p_y - 0.18}] $column_width [expr {$p_y + 2.18}]

    # well tap right of S2, on the VDDM track
    set ntap_x [expr {[dict get $s2 end] + 0.3}]
    set ntap_c [expr {$ntap_x + 0.205}]
    rect nsubdiff $ntap_x [expr {$vddm_y - 0.4}] [expr {$ntap_x + 0.41}] [expr {$vddm_y + 0.01}]
    rect li [expr {$ntap_c - 0.085}] [expr {$vddm_y - 0.36}] [expr {$ntap_c + 0.085}] [expr {$vddm_y - 0.03}]
    rect nsc [expr {$ntap_c - 0.085}] [expr {$vddm_y - 0.28}] [expr {$ntap_c + 0.085}] [expr {$vddm_y - 0.11}]
    lappend cuts $ntap_c [expr {$vddm_y - 0.195}]
    rect m1 [expr {$ntap_c - 0.13}] [expr {$vddm_y - 0.34}] [expr {$ntap_c + 0.13}] [expr {$vddm_y + 0.16}]

    # Substrate tap along the bottom edge, strapped by a VSS bus on metal1. It starts 1.1 um in,
    # so that its implant keeps 0.38 um clear of the tap at CA's side in the cell below.
    rect psubdiff 1.1 0.02 [expr {$column_width - 0.3}] 0.43
    rect li 1.1 0.14 [expr {$column_width - 0.3}] 0.31
    for {set x 1.3} {$x < $column_width - 0.5} {set x [expr {$x + 1.0}]} {
        rect psc [expr {$x - 0.085}] 0.14 [expr {$x + 0.085}] 0.31
    }
    set vss_n [list [cx $s4 1] [cx $s3 2]]
    foreach x $vss_n {
        rect li [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] [expr {$n_y + 0.1}]
    }
    lassign $vss_n x1 x2
    rect m1 [expr {$x1 - 0.13}] [expr {$ptap_y - 0.145}] [expr {$x2 + 0.13}] [expr {$ptap_y + 0.145}]
    for {set x $x1} {$x < $x2} {set x [expr {$x + 1.0}]} {
        lappend cuts $x $ptap_y
    }
    lappend cuts $x2 $ptap_y

    # CA: fingers over VSS with a substrate tap butted to the first column, so that no part of
    # it lies 15 um from a tap; end columns 0.32 wide to keep the tap 0.3 um off the gate
    lassign $cell(CA) - ca_w ca_l ca_nf
    set ca_top [expr {$ca_y + $ca_w / $ca_nf}]
    set ca [strip n 0.38 $ca_y [list VSS {*}[concat {*}[lmap finger [fingers CA A $ca_nf] {list $finger VSS}]]] x 0.32]
    rect psubdiff 0.05 $ca_y 0.38 $ca_top
    rect li 0.05 [expr {$ca_y + 0.12}] [cx $ca 0] [expr {$ca_top + 0.11}]
    rect psc 0.13 [expr {$ca_y + 0.12}] 0.3 [expr {$ca_top - 0.12}]

    # CA's VSS columns joined over the fingers' ends on li and metal1
    set vss_top_y [expr {$ca_top + 0.025}]
    rect li 0.05 [expr {$vss_top_y - 0.085}] [dict get $ca end] [expr {$vss_top_y + 0.085}]
    foreach column [dict get $ca columns] {
        set x [lindex $column 1]
        rect li [expr {$x - 0.085}] [expr {$ca_top - 0.1}] [expr {$x + 0.085}] $vss_top_y
        lappend cuts $x $vss_top_y
    }
    rect m1 [expr {[cx $ca 0] - 0.13}] [expr {$vss_top_y - 0.145}] [expr {[cx $ca end] + 0.13}] [expr {$vss_top_y + 0.145}]
    lappend stacks [dict get $lane_x VSS] $vss_top_y

    # A: CA's gates on a poly bar with a contact on each finger, strapped on li and metal1;
    # P1 and P2 join the bar from below. The bar keeps 0.21 um off S2's gate ends.
    set ca_x1 [lindex [dict get $ca gates CA_1] 1]
    set ca_x2 [lindex [dict get $ca gates CA_$ca_nf] 2]
    rect poly $ca_x1 [expr {$a_y - 0.135}] $ca_x2 [expr {$ca_y - 0.075}]
    set a_xs {}
    dict for {name gate} [dict get $ca gates] {
        lassign $gate - x1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        polycontact $x $a_y h
        lappend cuts $x $a_y
        lappend a_xs $x
    }
    foreach name {P1 P2} {
        lassign [gate_x $s1 $name] x1 x2
        rect poly $x1 [expr {$p_y + 2.0}] $x2 [expr {$a_y - 0.1}]
    }
    rect li $ca_x1 [expr {$a_y - 0.085}] $ca_x2 [expr {$a_y + 0.085}]
    rect m1 [expr {[lindex $a_xs 0] - 0.13}] [expr {$a_y - 0.145}] [expr {[lindex $a_xs end] + 0.13}] [expr {$a_y + 0.145}]

    # An A plate on metal1 under a VSS plate on metal2, both over CA between the WBL and RBL
    # lanes: about 16 fF more on A, which holds A down while P5 lifts it after QB2 is struck low
    # in a stored 0 (15 fF brought Q back 0.8 ns sooner in a single extracted cell at ss). The
    # VSS plate meets the VSS lane by via2 only, so that nothing of it comes within 0.28 um of the
    # cell above.
    set plate_x1 [expr {[dict get $lane_x WBL] + 0.43}]
    set plate_x2 [expr {[dict get $lane_x RBL] - 1.03}]
    set plate_y2 [expr {$vss_top_y - 0.445}]
    rect m1 $plate_x1 $a_y $plate_x2 $plate_y2
    rect m2 $plate_x1 [expr {$a_y - 0.2}] $plate_x2 $plate_y2
    lappend plate_vias [dict get $lane_x VSS] [expr {$ca_y + 0.5}] [dict get $lane_x VSS] [expr {$ca_top - 5.0}]

    # gate contacts of the n row: B above S4, WWL below S5, RWL below N8, QB1 above S3
    lassign [gate_x $s4 N1] n1x1 -
    lassign [gate_x $s4 N2] - n2x2
    rect poly $n1x1 [expr {$n_y + 2.075}] $n2x2 [expr {$b_pc_y + 0.135}]
    set b_pc_x [cx $s4 1]
    polycontact $b_pc_x $b_pc_y h

    lassign [gate_x $s5 N6] n6x1 -
    lassign [gate_x $s5 N7] - n7x2
    rect poly $n6x1 [expr {$wl_pc_y - 0.165}] $n7x2 [expr {$n_y - 0.075}]
    set wwl_x [cx $s5 1]
    polycontact $wwl_x $wl_pc_y h

    lassign [gate_x $s3 N8] n8x1 n8x2
    set rwl_x [expr {($n8x1 + $n8x2) / 2.0}]
    rect poly [expr {$rwl_x - 0.135}] [expr {$wl_pc_y - 0.165}] [expr {$rwl_x + 0.135}] [expr {$n_y - 0.075}]
    polycontact $rwl_x $wl_pc_y v h

    lassign [gate_x $s3 N5] n5x1 n5x2
    lassign [gate_x $s3 N4] n4x1 -
    rect poly [expr {$n5x2 - 0.2}] [expr {$n_y + 0.495}] [expr {$n4x1 + 0.2}] [expr {$n_y + 0.695}]
    set qb2_x [expr {$n5x1 + 0.38}]
    lassign [gate_x $s3 N3] n3x1 n3x2
    rect poly $n3x1 [expr {$n_y + 0.42}] $n3x2 [expr {$nq_pc_y + 0.165}]
    set qb1_n_x 10.0
    polycontact $qb1_n_x $nq_pc_y h

    # QB2 on poly: links up from N5 to P5 and from N4 to P4's bar, and a strip from P5's gate
    # under S6 to a contact beside S4's QB2 column; the strip keeps 0.21 um off N6's gate end
    lassign [gate_x $s6 P5] p5x1 p5x2
    lassign [gate_x $s2 P4_1] p4x1 -
    lassign [gate_x $s2 P4_3] - p4x2
    rect poly [expr {$qb2_x - 0.1}] [expr {$n_y + 0.495}] [expr {$qb2_x + 0.1}] [expr {$p_y - 0.075}]
    set p4_link_x [expr {$p4x1 + 0.2}]
    rect poly [expr {$p4_link_x - 0.1}] [expr {$n_y + 0.495}] [expr {$p4_link_x + 0.1}] [expr {$p_y - 0.075}]
    rect poly $p4x1 [expr {$p_y - 0.25}] $p4x2 [expr {$p_y - 0.075}]
    set qb2_pc_x [expr {[cx $s1 2] + 0.225}]
    rect poly $qb2_pc_x [expr {$b_pc_y + 0.065}] [expr {$p5x1 + 0.22}] [expr {$b_pc_y + 0.275}]
    rect poly $p5x1 [expr {$b_pc_y + 0.065}] [expr {$p5x1 + 0.22}] [expr {$p_y - 0.075}]
    polycontact $qb2_pc_x $b_pc_y v
    rect li [expr {[cx $s4 2] - 0.085}] [expr {$b_pc_y - 0.165}] [expr {$qb2_pc_x + 0.085}] [expr {$b_pc_y + 0.165}]

    # P3's bar and contact below S2 (QB1)
    lassign [gate_x $s2 P3_1] x1 -
    lassign [gate_x $s2 P3_3] - x2
    rect poly $x1 [expr {$pq_pc_y - 0.165}] $x2 [expr {$p_y - 0.075}]
    set qb1_p_x [cx $s2 1]
    polycontact $qb1_p_x $pq_pc_y h

    # li between the rows: QB1 and QB2 straight up from S4 to S1, A from S5 through S6 to the bar
    rect li [expr {[cx $s1 0] - 0.085}] 2.9 [expr {[cx $s4 0] + 0.085}] 3.95
    rect li [expr {[cx $s4 2] - 0.085}] 2.9 [expr {[cx $s1 2] + 0.085}] 3.95
    set a_x [cx $s6 0]
    rect li [expr {$a_x - 0.085}] 2.9 [expr {$a_x + 0.085}] [expr {$a_y + 0.085}]

    # B: N7's column across to S3's on li
    set b_x [cx $s3 0]
    rect li [cx $s5 2] [expr {$stub_y - 0.11}] $b_x [expr {$stub_y + 0.06}]

    # word lines: stubs down from their contacts; the tracks run the full width only in a copy
    foreach {net x y} [list WWL $wwl_x $wwl_y RWL $rwl_x $rwl_y] {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$wl_pc_y + 0.145}]
        lappend cuts $x $wl_pc_y
        lappend vias $x $y
        if {$net in $full_tracks} {
            rect m2 0 [expr {$y - 0.07}] $column_width [expr {$y + 0.07}]
        }
        set cell_port($net) [list $x $y]
    }

    # lanes: WBL, VSS and RBL from the n row, VDDM from S1
    lappend stacks [cx $s5 1] $stub_y [cx $s3 2] $stub_y [cx $s3 4] $stub_y [cx $s1 1] $vddm_y

    # Q: S3's two columns up, S2's four and S6's one down to the Q track
    set q_xs {}
    foreach index {1 3} {
        set x [cx $s3 $index]
        rect m1 [expr {$x - 0.13}] [expr {$stub_y - 0.145}] [expr {$x + 0.13}] [expr {$q_y + 0.16}]
        lappend cuts $x $stub_y
        lappend q_xs $x
    }
    set q_top [expr {$p_y + 0.34}]
    foreach index {0 2 4 6} {
        set x [cx $s2 $index]
        rect m1 [expr {$x - 0.13}] [expr {$q_y - 0.16}] [expr {$x + 0.13}] [expr {$q_top + 0.145}]
        lappend cuts $x $q_top
        lappend q_xs $x
    }
    set x [cx $s6 1]
    set y [expr {$p_y + 0.21}]
    rect m1 [expr {$x - 0.13}] [expr {$q_y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    lappend cuts $x $y
    lappend q_xs $x
    foreach x $q_xs {
        lappend vias $x $q_y
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$q_xs] - 0.16}] [expr {$q_y - 0.07}] \
        [expr {[tcl::mathfunc::max {*}$q_xs] + 0.16}] [expr {$q_y + 0.07}]

    # QB1: the S4/S1 link, P3, N3
    set x [cx $s4 0]
    lappend cuts $x $qb1_y
    lappend vias $x $qb1_y
    rect m1 [expr {$qb1_p_x - 0.13}] [expr {$qb1_y - 0.16}] [expr {$qb1_p_x + 0.13}] [expr {$pq_pc_y + 0.145}]
    lappend cuts $qb1_p_x $pq_pc_y
    lappend vias $qb1_p_x $qb1_y
    rect m1 [expr {$qb1_n_x - 0.13}] [expr {$nq_pc_y - 0.145}] [expr {$qb1_n_x + 0.13}] [expr {$qb1_y + 0.16}]
    lappend cuts $qb1_n_x $nq_pc_y
    lappend vias $qb1_n_x $qb1_y
    rect m2 [expr {$x - 0.16}] [expr {$qb1_y - 0.07}] [expr {$qb1_n_x + 0.16}] [expr {$qb1_y + 0.07}]

    # B: N1/N2 contact over to S3's column on metal1, up to CB on metal4
    rect m1 [expr {$b_pc_x - 0.13}] [expr {$b_pc_y - 0.145}] [expr {$b_x + 0.13}] [expr {$b_pc_y + 0.145}]
    rect m1 [expr {$b_x - 0.13}] [expr {$stub_y - 0.145}] [expr {$b_x + 0.13}] [expr {$b_pc_y + 0.145}]
    lappend cuts $b_pc_x $b_pc_y
    lappend stacks $b_x $stub_y

    # VDDM track: S1, S2's three VDDM columns and the tap
    foreach index {1 3 5} {
        lappend cuts [cx $s2 $index] $vddm_y
        lappend vias [cx $s2 $index] $vddm_y
    }
    lappend vias $ntap_c $vddm_y
    rect m2 [expr {[cx $s1 1] - 0.16}] [expr {$vddm_y - 0.07}] [expr {$ntap_c + 0.16}] [expr {$vddm_y + 0.07}]

    # CB over CA, clear of the WBL and RBL lanes by 1.34 um: its bottom plate is merged into
    # the VSS lane, its top plate comes down to B on metal4 and an island of metal3
    set cb [capacitor revlo_bitcell XCB cap_mim_m3_1 {*}$cell(CB) 6.43 9.5]
    lassign [dict get $cb cap] cbx1 cby1 cbx2 cby2
    lassign [dict get $cb plate] - cpy1 cpx2 cpy2
    rect m3 $cpx2 $cpy1 [expr {[dict get $lane_x VSS] + 0.17}] $cpy2
    set b_m4_y [expr {($cby1 + $cby2) / 2.0}]
    rect m4 [expr {$b_x - 0.15}] [expr {$stub_y - 0.2}] [expr {$b_x + 0.15}] [expr {$b_m4_y + 0.15}]
    rect m4 [expr {$b_x - 0.15}] [expr {$b_m4_y - 0.15}] [expr {$cbx1 + 0.5}] [expr {$b_m4_y + 0.15}]
    rect m3 [expr {$b_x - 0.22}] [expr {$stub_y - 0.3}] [expr {$b_x + 0.22}] [expr {$stub_y + 0.3}]

    # lanes
    foreach {net x} $lane_x {
        if {$net ne "CLK"} {
            lane $x 0 $cell_pitch
        }
    }

    # cuts
    foreach {x y} $cuts {
        mcon $x $y
    }
    foreach {x y} $vias {
        via1 $x $y
    }
    foreach {x y} $stacks {
        stack $x $y
    }
    foreach {x y} $plate_vias {
        via2 $x $y
    }
    via3 $b_x $stub_y
}

# ---- blocks
# A block is rows of generated devices, each row with its s/d nets on metal2 tracks above it and
# its gate nets on tracks below. Row items: {NAME MODEL W L GATE S/D-LEFT S/D-RIGHT COUNT},
# ntap, ptap, {space UM}. Each run of p-channel devices gets its own nwell and needs its own
# ntap. A net on more than one track rises on metal3: a column net on its lane, any other in a
# free slot. Ports are labelled at the left end of their lowest track.

# Rows from the bottom: clock inverters and VREF switch; the input pair, split in halves and
# placed A B B A between dummies that are all VSS; tail and latch n side with the output
# pull-downs; latch p side and output pull-ups. The latch rows are mirror images about x = 5.92,
# between two slots, so that X and XB carry the same wiring.
set rows(revlo_sa) {
    {
        ptap
        {MNC1 nfet_01v8 0.42 0.15 CLK VSS CLKB}
        {MNC2 nfet_01v8 0.42 0.15 CLKB VSS CLKM}
        {space 0.3}
        ntap
        {MPC1 pfet_01v8 0.42 0.2 CLK CLKB VDDM}
        {MPC2 pfet_01v8 0.42 0.2 CLKB VDDM CLKM}
        {MSW pfet_01v8 0.42 0.2 CLKM VREF REF}
    }
    {
        {MND1 nfet_01v8 0.5 1.0 VSS VSS VSS}
        {MN3A nfet_01v8 0.5 1.0 RBL S1 T}
        {MN4A nfet_01v8 0.5 1.0 REF T S2}
        {MN4B nfet_01v8 0.5 1.0 REF S2 T}
        {MN3B nfet_01v8 0.5 1.0 RBL T S1}
        {MND2 nfet_01v8 0.5 1.0 VSS VSS VSS}
    }
    {
        {space 2.335}
        ptap
        {MNO1 nfet_01v8 0.42 0.15 X SO VSS}
        {MN1 nfet_01v8 0.84 0.3 XB S1 X}
        {MN5 nfet_01v8 1.0 0.15 SAE VSS T}
        {MN2 nfet_01v8 0.84 0.3 X XB S2}
        {MNO2 nfet_01v8 0.42 0.15 XB VSS SOB}
        ptap
    }
    {
        {space 1.37}
        ntap
        {MPO1 pfet_01v8_lvt 1.26 0.35 X SO VDDM}
        {MP3 pfet_01v8_lvt 0.42 0.35 SAE VDDM X}
        {MP1 pfet_01v8_lvt 0.84 0.35 XB VDDM X}
        {MP2 pfet_01v8_lvt 0.84 0.35 X XB VDDM}
        {MP4 pfet_01v8_lvt 0.42 0.35 SAE XB VDDM}
        {MPO2 pfet_01v8_lvt 1.26 0.35 XB VDDM SOB}
        ntap
    }
}
set port_nets(revlo_sa) {VREF SAE SO SOB}
set axis(revlo_sa) 5.92

# Rows from the bottom, with sizes from the table: the n side and the p side of the logic, each
# input's inverter pair beside the NAND gate that its output drives, and the WBL driver. CLKM
# also drives the precharge, at the RBL end of the p row.
set rows(revlo_prewd) {
    {
        ptap {MND1 D VSS DB} {MNB1 DB VSS DM} {MNN3 DM VSS N2}
        {MNW1 WR VSS WRB} {MNW2 WRB VSS WRM} {MNN2 WRM N2 N1}
        {MNC1 CLK VSS CLKB} {MNC2 CLKB VSS CLKM} {MNN1 CLKM N1 WBN}
    }
    {
        ntap {MPD1 D VDDM DB} {MPB1 DB VDDM DM} {MPN3 DM VDDM WBN}
        {MPW1 WR VDDM WRB} {MPW2 WRB VDDM WRM} {MPN2 WRM VDDM WBN}
        {MPC1 CLK VDDM CLKB} {MPC2 CLKB VDDM CLKM} {MPN1 CLKM VDDM WBN} {MPRE CLKM VDDM RBL}
    }
    {
        ptap {MNB2 WBN WBL VSS} {space 0.3} ntap {MPB2 WBN WBL VDDM}
    }
}
set port_nets(revlo_prewd) {WR D}

# prewd items take their sizes from the table
proc sized {item} {
    global prewd
    if {[llength $item] != 4} {
        return $item
    }
    lassign $item name gate left right
    lassign $prewd($name) model w l count
    return [list $name $model [expr {$w / $count}] $l $gate $left $right $count]
}

# Nets that switch most, in order: they are given their slots first and the tracks nearest the
# devices, so that their stubs and tracks stay short.
set switching {CLKB CLKM WRB WRM DB DM WBN X XB CLK WR D SAE REF S1 S2 T N1 N2}
set mirrored {X XB}

# One row of a block, in a cell of its own with the diffusion from y = 0: devices, taps and
# wells. Returns the s/d points (top) and gate points (bottom) of each net, the diffusion's top
# and the lowest gate pad.
proc place_row {row_cell items} {
    global gap row_start
    load $row_cell
    set top_points [dict create]
    set bottom_points [dict create]
    set wells {}
    set well {}
    set x $row_start
    set row_top 0
    set pad_low 0
    foreach item $items {
        set item [sized $item]
        switch -- [lindex $item 0] {
            ntap - ptap {
                tap $item $x 0
                dict lappend top_points [expr {$item eq "ntap" ? "VDDM" : "VSS"}] \
                    [list [expr {$x + 0.205}] 0.205]
                if {$item eq "ntap"} {
                    lappend well [expr {$x - 0.18}] -0.18 [expr {$x + 0.59}] 0.59
                } elseif {[llength $well]} {
                    lappend wells $well
                    set well {}
                }
                set x [expr {$x + 0.41 + $gap}]
            }
            space {
                set x [expr {$x + [lindex $item 1]}]
            }
            default {
                lassign $item name model w l gate left right count
                if {$count eq ""} {
                    set count 1
                }
                for {set copy 1} {$copy <= $count} {incr copy} {
                    set instance [expr {$count > 1 ? "${name}_$copy" : $name}]
                    set placed [device $row_cell $instance $model $w $l $x 0]
                    set s_y [expr {$w - 0.14}]
                    dict lappend top_points $left [list [dict get $placed left] $s_y]
                    dict lappend top_points $right [list [dict get $placed right] $s_y]
                    dict lappend bottom_points $gate [list [dict get $placed gate] [dict get $placed pad]]
                    set row_top [expr {max($row_top, [dict get $placed top])}]
                    set pad_low [expr {min($pad_low, [dict get $placed pad])}]
                    if {[string match pfet* $model]} {
                        lappend well {*}[dict get $placed bbox]
                    } elseif {[llength $well]} {
                        lappend wells $well
                        set well {}
                    }
                    set x [expr {[dict get $placed end] + $gap}]
                }
            }
        }
    }

    # one nwell over each run of p-channel devices with its tap
    if {[llength $well]} {
        lappend wells $well
    }
    foreach well $wells {
        set wx1 [tcl::mathfunc::min {*}[lmap {a b c d} $well {set a}]]
        set wy1 [tcl::mathfunc::min {*}[lmap {a b c d} $well {set b}]]
        set wx2 [tcl::mathfunc::max {*}[lmap {a b c d} $well {set c}]]
        set wy2 [tcl::mathfunc::max {*}[lmap {a b c d} $well {set d}]]
        rect nwell $wx1 $wy1 $wx2 $wy2
    }
    return [dict create top $top_points bottom $bottom_points row_top $row_top pad_low $pad_low]
}

# nets in the order of the switching list, the others after them as they came; swap puts each
# mirrored pair's second net first
proc by_switching {nets {swap 0}} {
    global switching mirrored
    set order $switching
    if {$swap} {
        foreach {one other} $mirrored {
            set i [lsearch $order $one]
            set j [lsearch $order $other]
            lset order $i $other
            lset order $j $one
        }
    }
    set first [lmap net $order {expr {$net in $nets ? $net : [continue]}}]
    return [concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
}

# Tracks of one side of a row. A net's track spans its points and its vertical; nets share a
# track where their via pads keep 0.15 um apart, and a port keeps a track of its own, which a
# copy for wire loads may run the full width. Where a mirrored pair cannot share a track, the
# rows take turns at giving the nearer one to each net. Returns each net's track index from the
# devices out.
proc pack_tracks {points_of vertical ports swap} {
    set used {}
    set index_of [dict create]
    foreach net [by_switching [dict keys $points_of] $swap] {
        set xs [lmap point [dict get $points_of $net] {lindex $point 0}]
        if {[dict exists $vertical $net]} {
            lappend xs [dict get $vertical $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
        if {$net in $ports} {
            set x1 -1e9
            set x2 1e9
        }
        for {set index 0} {1} {incr index} {
            if {$index == [llength $used]} {
                lappend used {}
            }
            set clear 1
            foreach span [lindex $used $index] {
                lassign $span a b
                if {$x1 < $b + 0.15 && $a < $x2 + 0.15} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                lset used $index [linsert [lindex $used $index] end [list $x1 $x2]]
                dict set index_of $net $index
                break
            }
        }
    }
    return $index_of
}

# Slots for the block's own vertical nets. Each net takes the free slot that adds the least
# track to its row sides, switching nets first; a slot is shared by nets whose row sides lie at
# least one side apart. Spans are net, lowest and highest side (2 x row, + 1 for the top), and
# the x extent of the net's points on each side. A slot beside another net's, over the same
# rows, costs as much as 2 um of track, to keep switching nets off each other. A mirrored pair
# takes two slots mirrored about the block's axis.
proc slot_cost {users x low high extents} {
    global slot_x
    foreach other $slot_x {
        if {abs($other - $x) > 0.7 || ![dict exists $users $other]} {
            continue
        }
        foreach user [dict get $users $other] {
            lassign $user other_low other_high
            set overlap [expr {!($other_high + 1 < $low || $high + 1 < $other_low)}]
            if {$other == $x && $overlap} {
                return ""
            }
            if {$overlap} {
                set penalty 2.0
            }
        }
    }
    set cost [expr {[info exists penalty] ? $penalty : 0.0}]
    foreach {x1 x2} $extents {
        set cost [expr {$cost + max(0.0, $x1 - $x, $x - $x2)}]
    }
    return $cost
}

proc assign_slots {spans axis} {
    global slot_x mirrored
    set users [dict create]
    set placed [dict create]
    set nets [dict keys $spans]
    foreach net [by_switching $nets] {
        if {[dict exists $placed $net]} {
            continue
        }
        lassign [dict get $spans $net] low high extents
        set partner ""
        if {$axis ne ""} {
            foreach {one other} $mirrored {
                if {$net eq $one && [dict exists $spans $other]} {
                    set partner $other
                }
            }
        }
        set best ""
        foreach x $slot_x {
            set cost [slot_cost $users $x $low $high $extents]
            if {$cost eq ""} {
                continue
            }
            if {$partner ne ""} {
                set mirror [format %.3f [expr {2 * $axis - $x}]]
                if {[lsearch -exact -real $slot_x $mirror] < 0 || $mirror == $x} {
                    continue
                }
                lassign [dict get $spans $partner] partner_low partner_high partner_extents
                set partner_cost [slot_cost $users $mirror $partner_low $partner_high $partner_extents]
                if {$partner_cost eq ""} {
                    continue
                }
                set cost [expr {$cost + $partner_cost}]
            }
            if {$best eq "" || $cost < $best_cost} {
                set best $x
                set best_cost $cost
            }
        }
        if {$best eq ""} {
            error "no free metal3 slot for $net"
        }
        dict set placed $net $best
        dict lappend users $best [list $low $high]
        if {$partner ne ""} {
            set mirror [expr {2 * $axis - $best}]
            set mirror [lindex $slot_x [lsearch -exact -real $slot_x [format %.3f $mirror]]]
            dict set placed $partner $mirror
            lassign [dict get $spans $partner] partner_low partner_high
            dict lappend users $mirror [list $partner_low $partner_high]
        }
    }
    return $placed
}

# A block: its rows stacked one track pitch apart, tracks and verticals in the block's own cell.
# Returns the y of the block's via on each lane net.
proc draw_block {block} {
    global rows pitch lane_x column_width full_tracks port_nets port_at cref axis

    # devices, and the sides of rows that each net reaches
    set index 1
    set sides_of [dict create]
    foreach items $rows($block) {
        set placed($index) [place_row ${block}_row$index $items]
        foreach side {bottom top} level [list [expr {2 * $index}] [expr {2 * $index + 1}]] {
            dict for {net points} [dict get $placed($index) $side] {
                set xs [lmap point $points {lindex $point 0}]
                dict lappend sides_of $net $level [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            }
        }
        incr index
    }
    set spans [dict create]
    dict for {net sides} $sides_of {
        if {![dict exists $lane_x $net] && [llength $sides] > 3} {
            set levels [lmap {level x1 x2} $sides {set level}]
            dict set spans $net [list [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] \
                [concat {*}[lmap {level x1 x2} $sides {list $x1 $x2}]]]
        }
    }
    set slots [assign_slots $spans [expr {[info exists axis($block)] ? $axis($block) : ""}]]
    set vertical [dict merge $slots [dict filter $lane_x script {net x} {dict exists $sides_of $net}]]

    # each row's tracks and stubs, then the row in the block
    set y 0
    set all_tracks {}
    for {set index 1} {$index <= [llength $rows($block)]} {incr index} {
        set row_cell ${block}_row$index
        load $row_cell
        set row_top [dict get $placed($index) row_top]
        set pad_low [dict get $placed($index) pad_low]
        set tracks {}
        set mcons {}
        set vias {}
        foreach side {top bottom} {
            set points_of [dict get $placed($index) $side]
            set track_of [pack_tracks $points_of $vertical $port_nets($block) [expr {$index % 2 == 0}]]
            dict for {net points} $points_of {
                set track [dict get $track_of $net]
                if {$side eq "top"} {
                    set ty [on_grid [expr {$row_top + 0.7 + $track * $pitch}]]
                } else {
                    set ty [on_grid [expr {$pad_low - 0.6 - $track * $pitch}]]
                }
                set xs {}
                foreach point $points {
                    lassign $point px py
                    rect m1 [expr {$px - 0.13}] [expr {min($py, $ty) - 0.16}] [expr {$px + 0.13}] [expr {max($py, $ty) + 0.16}]
                    lappend mcons $px $py
                    lappend vias $px $ty
                    lappend xs $px
                }
                lappend tracks [list $net $ty $xs]
            }
        }
        foreach {cx cy} $mcons {
            mcon $cx $cy
        }
        foreach {cx cy} $vias {
            via1 $cx $cy
        }
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        set low [tcl::mathfunc::min {*}[lmap track $tracks {lindex $track 1}]]
        set high [tcl::mathfunc::max {*}[lmap track $tracks {lindex $track 1}]]
        set row_y [expr {$index == 1 ? -$low : $y + $pitch - $low}]
        load $block
        box 0 0 0 0
        getcell $row_cell
        identify row$index
        select cell row$index
        move to [on_grid $bx1] [on_grid [expr {$row_y + $by1}]]
        select clear
        foreach track $tracks {
            lassign $track net ty xs
            lappend all_tracks [list $net [expr {$row_y + $ty}] $xs]
        }
        set y [expr {$row_y + $high}]
    }
    set ys_of [dict create]
    foreach track $all_tracks {
        dict lappend ys_of [lindex $track 0] [lindex $track 1]
    }

    # tracks, at minimum width to keep their coupling down; the vias carry their own pads
    set lane_ys [dict create]
    foreach track $all_tracks {
        lassign $track net ty xs
        if {[dict exists $vertical $net]} {
            set vx [dict get $vertical $net]
            via2 $vx $ty
            if {[dict exists $lane_x $net]} {
                dict lappend lane_ys $net $ty
            }

            # fill between the via2 pad and a via1 pad less than a spacing away
            foreach x $xs {
                if {abs($x - $vx) < 0.5} {
                    rect m2 [expr {min($x, $vx)}] [expr {$ty - 0.13}] [expr {max($x, $vx)}] [expr {$ty + 0.13}]
                }
            }
            lappend xs $vx
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {$net in $full_tracks} {
            set x1 0
            set x2 $column_width
        }
        rect m2 $x1 [expr {$ty - 0.07}] $x2 [expr {$ty + 0.07}]
        if {$net in $port_nets($block) && ![info exists port_at($block,$net)]} {
            set port_at($block,$net) [list [expr {$x1 + 0.16}] $ty]
        }
    }
    dict for {net x} $slots {
        set ys [dict get $ys_of $net]
        lane $x [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    }

    # REF's capacitor below the rows, 1.34 um clear of every foreign metal3: bottom plate merged
    # into the VSS lane, top plate up to REF's slot on metal4, jogging above the capacitor. It is
    # centred under the slot where its plate still reaches the VSS lane and keeps 3.0 um in from
    # the left edge.
    if {$block eq "revlo_sa"} {
        set low [tcl::mathfunc::min {*}[lmap track $all_tracks {lindex $track 1}]]
        set boxes [capacitor $block XCREF cap_mim_m3_1 {*}$cref 0 0]
        lassign [dict get $boxes cap] cx1 cy1 cx2 cy2
        lassign [dict get $boxes plate] - - px2 -
        set ref_x [dict get $slots REF]
        set left [expr {min(max($ref_x - ($cx2 - $cx1) / 2.0, 3.0), [dict get $lane_x VSS] - 0.17 - ($px2 - $cx1))}]
        set move_x [expr {$left - $cx1}]
        set move_y [expr {$low - 0.19 - 1.5 - $cy2}]
        select cell XCREF
        delete
        set boxes [capacitor $block XCREF cap_mim_m3_1 {*}$cref $move_x $move_y]
        lassign [dict get $boxes cap] cx1 cy1 cx2 cy2
        lassign [dict get $boxes plate] - py1 px2 py2
        rect m3 $px2 $py1 [expr {[dict get $lane_x VSS] + 0.17}] $py2
        set ref_y [tcl::mathfunc::min {*}[dict get $ys_of REF]]
        set top_y [expr {($cy1 + $cy2) / 2.0}]
        set centre_x [expr {($cx1 + $cx2) / 2.0}]
        set jog_y [expr {$cy2 + 0.5}]
        rect m4 [expr {$ref_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$ref_x + 0.15}] [expr {$ref_y + 0.2}]
        rect m4 [expr {min($ref_x, $centre_x) - 0.15}] [expr {$jog_y - 0.15}] \
            [expr {max($ref_x, $centre_x) + 0.15}] [expr {$jog_y + 0.15}]
        rect m4 [expr {$centre_x - 0.15}] [expr {$top_y - 0.15}] [expr {$centre_x + 0.15}] [expr {$jog_y + 0.15}]
        via3 $ref_x $ref_y
    }
    return $lane_ys
}

# ---- column: sense amplifier, precharge and write driver, then words 0 to 7 upwards
draw_bitcell
foreach block {revlo_sa revlo_prewd} {
    set block_lanes($block) [draw_block $block]
}

load revlo_column
set y 0
set lane_ys [dict create]
foreach block {revlo_sa revlo_prewd} {
    load $block
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load revlo_column
    box 0 0 0 0
    getcell $block
    identify $block
    select cell $block
    move to [on_grid $bx1] [on_grid [expr {$y}]]
    select clear
    set origin($block) [expr {$y - $by1}]
    if {$block eq "revlo_sa"} {
        set column_bottom $y
    }
    dict for {net ys} $block_lanes($block) {
        foreach ly $ys {
            dict lappend lane_ys $net [expr {$origin($block) + $ly}]
        }
    }
    set y [expr {$y + $by2 - $by1 + $block_spacing}]
}
set cells_y [on_grid $y]
load revlo_bitcell
select top cell
lassign [box values] wx1 wy1 wx2 wy2
for {set word 0} {$word < 8} {incr word} {
    load revlo_column
    box 0 0 0 0
    getcell revlo_bitcell
    identify word$word
    set origin(word$word) [on_grid [expr {$cells_y + $word * $cell_pitch}]]
    select cell word$word
    move to [on_grid $wx1] [on_grid [expr {$origin(word$word) + $wy1}]]
    select clear
}
set column_top [expr {$cells_y + 8 * $cell_pitch}]

# lanes: power the full height, the bit lines up from their lowest block via, CLK between its vias
foreach {net lx} $lane_x {
    set ys [dict get $lane_ys $net]
    set y1 [expr {$net in {VDDM VSS} ? $column_bottom : [tcl::mathfunc::min {*}$ys] - 0.19}]
    set y2 [expr {$net eq "CLK" ? [tcl::mathfunc::max {*}$ys] + 0.19 : $cells_y}]
    lane $lx $y1 $y2
    set low($net) $y1
}

# port labels, in the order of the schematic
set ports {}
for {set word 7} {$word >= 0} {incr word -1} {
    lappend ports WWL$word word$word WWL
}
for {set word 7} {$word >= 0} {incr word -1} {
    lappend ports RWL$word word$word RWL
}
lappend ports CLK lane CLK WR revlo_prewd WR D revlo_prewd D VREF revlo_sa VREF SAE revlo_sa SAE \
    SO revlo_sa SO SOB revlo_sa SOB VDDM lane VDDM VSS lane VSS
set number 1
foreach {port name net} $ports {
    if {$name eq "lane"} {
        set lx [dict get $lane_x $net]
        set ly [expr {$low($net) + 0.3}]
        box [on_grid [expr {$lx - 0.1}]] [on_grid [expr {$ly - 0.1}]] [on_grid [expr {$lx + 0.1}]] [on_grid [expr {$ly + 0.1}]]
        label $port c metal3
    } elseif {[string match word* $name]} {
        lassign $cell_port($net) lx ly
        set ly [expr {$origin($name) + $ly}]
        box [on_grid [expr {$lx - 0.05}]] [on_grid [expr {$ly - 0.05}]] [on_grid [expr {$lx + 0.05}]] [on_grid [expr {$ly + 0.05}]]
        label $port c metal2
    } else {
        lassign $port_at($name,$net) lx ly
        set ly [expr {$origin($name) + $ly}]
        box [on_grid [expr {$lx - 0.05}]] [on_grid [expr {$ly - 0.05}]] [on_grid [expr {$lx + 0.05}]] [on_grid [expr {$ly + 0.05}]]
        label $port c metal2
    }
    port make $number
    incr number
}

# ---- write out
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "revlo_column: DRC $errors"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why: [lrange $boxes 0 1]"
}
lassign [box values] x1 y1 x2 y2
puts "revlo_column: [format "%.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
puts "revlo_column: bit pitch [format "%.2f x %.2f um" $column_width $cell_pitch]"
writeall force
gds write revlo_column.gds
quit -noprompt
