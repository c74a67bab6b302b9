# Revlo bit column on the kit's own device generators; run by make layout in build/layout

# bitcell devices (flavour, W, L in um) and capacitors (W, L in um)
array set cell {
    P1 {pfet_01v8 2.0 0.25}      P2 {pfet_01v8 2.0 0.25}
    P3 {pfet_01v8_hvt 6.0 0.15}  P4 {pfet_01v8_hvt 6.0 0.15}
    P5 {pfet_01v8_lvt 0.42 0.8}
    N1 {nfet_01v8 2.0 0.15}      N2 {nfet_01v8 2.0 0.15}
    N3 {nfet_01v8 0.42 2.5}      N4 {nfet_01v8 0.42 2.5}
    N5 {nfet_01v8 0.42 2.0}      N6 {nfet_01v8_lvt 2.0 0.15}
    N7 {nfet_01v8_lvt 1.26 0.15} N8 {nfet_01v8 0.42 0.15}
    CA1 {15.5 11.5}  CA2 {15.5 15.5}  CB {3.0 3.0}
}

units microns
snap internal
drc off

# grid and pitches
set grid 0.005
set gap 0.45
set pitch 0.5
set lane_x {CLK 0.5 WBL 1.3 VSS 2.1 RBL 3.3 VDDM 4.5}
set row_start 5.4
set cell_spacing 2.0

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
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect m4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect m5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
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

# One generated transistor, gate contact below its diffusion, diffusion from x up and from y = 0.
# Returns its s/d contact columns, gate column and gate contact height.
proc device {parent name model w l x} {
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
    move to [on_grid [expr {$x - $dx1 + $bx1}]] [on_grid [expr {-$dy1 + $by1}]]
    lassign [box values] ix1 iy1 ix2 iy2
    select clear
    set centre [expr {$x + ($dx2 - $dx1) / 2.0}]
    set offset [expr {$l / 2.0 + 0.145}]
    return [dict create left [expr {$centre - $offset}] right [expr {$centre + $offset}] \
        gate $centre pad [expr {($py1 + $py2) / 2.0 - $dy1}] top [expr {$dy2 - $dy1}] \
        end [expr {$x + $dx2 - $dx1}] bbox [list $ix1 $iy1 $ix2 $iy2]]
}

# One generated MIM capacitor with its own origin at x y. Returns the boxes of its dielectric
# (cap), bottom plate (plate), and the via up from the bottom plate at its right end (strip).
proc capacitor {parent name model w l x y} {
    if {[instance list exists $name] ne ""} {
        select cell $name
        delete
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l
    set child [instance list celldef $name]
    if {$model eq "cap_mim_m3_1"} {
        set layers {cap mimcap plate m3 strip via3}
    } else {
        set layers {cap mimcap2 plate m4 strip via4}
    }
    set boxes [dict create]
    foreach {key layer} $layers {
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
proc tap {kind x} {
    if {$kind eq "ntap"} {
        rect nsubdiff $x 0 [expr {$x + 0.41}] 0.41
    } else {
        rect psubdiff $x 0 [expr {$x + 0.41}] 0.41
    }
    rect li [expr {$x + 0.12}] 0.04 [expr {$x + 0.29}] 0.37
    rect [expr {$kind eq "ntap" ? "nsc" : "psc"}] [expr {$x + 0.12}] 0.12 [expr {$x + 0.29}] 0.29
}

# ---- blocks
# A block is one row of devices with its s/d nets on metal2 tracks above the row and its gate nets
# on tracks below; a net with both gets a riser on metal1 through the row. Row items:
#   {NAME MODEL W L GATE S/D-LEFT S/D-RIGHT}, ntap, ptap, {riser NET}, {space UM}.
# Each run of p-channel devices gets its own nwell and needs its own ntap. Tracks count outwards
# from the row. Nets in lane_x reach their column lane by a via at the lane; ports are labelled
# at the left end of their track.

# Groups from the left: WBL driver and precharge, clock, WBN NAND, WR and D inputs. The WBL driver
# is drawn as one device per finger of the schematic's.
set rows(revlo_prewd) {
    ptap
    {MNB2 nfet_01v8 2.5 0.15 WBN WBL VSS 4}
    {space 0.3}
    ntap
    {MPB2 pfet_01v8 3.0 0.2 WBN WBL VDDM 8}
    {MPRE pfet_01v8 1.0 0.15 CLKM RBL VDDM}
    {space 0.4}
    ptap
    {MNC1 nfet_01v8 0.42 0.15 CLK VSS CLKB}
    {MNC2 nfet_01v8 0.84 0.15 CLKB CLKM VSS}
    {riser CLKB} {riser CLKM}
    ntap
    {MPC1 pfet_01v8 0.84 0.2 CLK CLKB VDDM}
    {MPC2 pfet_01v8 1.68 0.2 CLKB VDDM CLKM}
    {space 0.4}
    ptap
    {MNN1 nfet_01v8 3.0 0.15 CLKM WBN N1}
    {MNN2 nfet_01v8 3.0 0.15 WRM N1 N2}
    {MNN3 nfet_01v8 3.0 0.15 DM N2 VSS}
    {riser WBN}
    ntap
    {MPN1 pfet_01v8 2.0 0.2 CLKM VDDM WBN}
    {MPN2 pfet_01v8 2.0 0.2 WRM WBN VDDM}
    {MPN3 pfet_01v8 2.0 0.2 DM VDDM WBN}
    {space 0.4}
    ptap
    {MNW1 nfet_01v8 0.42 0.15 WR VSS WRB}
    {MNW2 nfet_01v8 0.42 0.15 WRB WRM VSS}
    {MND1 nfet_01v8 0.42 0.15 D VSS DB}
    {MNB1 nfet_01v8 0.42 0.15 DB DM VSS}
    {riser WRB} {riser WRM} {riser DB} {riser DM}
    ntap
    {MPW1 pfet_01v8 0.42 0.2 WR WRB VDDM}
    {MPW2 pfet_01v8 0.42 0.2 WRB VDDM WRM}
    {MPD1 pfet_01v8 0.42 0.2 D DB VDDM}
    {MPB1 pfet_01v8 0.42 0.2 DB VDDM DM}
}
set tracks(revlo_prewd,top) {RBL WBL CLKB CLKM WBN N1 N2 WRB WRM DB DM VSS VDDM}
set tracks(revlo_prewd,bottom) {WBN CLKM CLKB CLK WRM DM WRB DB WR D}
set port_nets(revlo_prewd) {WR D}

# Groups from the left: clock and VREF switch, then the latch with its input pair, split in halves
# and placed A B B A between dummies that are all VSS, and its output inverters.
set rows(revlo_sa) {
    ptap
    {MNC1 nfet_01v8 0.42 0.15 CLK VSS CLKB}
    {MNC2 nfet_01v8 0.42 0.15 CLKB CLKM VSS}
    {riser CLKB} {riser CLKM} {riser REF}
    ntap
    {MPC1 pfet_01v8 0.42 0.2 CLK CLKB VDDM}
    {MPC2 pfet_01v8 0.42 0.2 CLKB VDDM CLKM}
    {MSW pfet_01v8 0.42 0.2 CLKM VREF REF}
    {space 0.4}
    ptap
    {MND1 nfet_01v8 0.5 1.0 VSS VSS VSS}
    {MN3A nfet_01v8 0.5 1.0 RBL S1 T}
    {MN4A nfet_01v8 0.5 1.0 REF T S2}
    {MN4B nfet_01v8 0.5 1.0 REF S2 T}
    {MN3B nfet_01v8 0.5 1.0 RBL T S1}
    {MND2 nfet_01v8 0.5 1.0 VSS VSS VSS}
    {MN5 nfet_01v8 1.0 0.15 SAE VSS T}
    {MN1 nfet_01v8 0.84 0.3 XB S1 X}
    {MN2 nfet_01v8 0.84 0.3 X XB S2}
    {MNO1 nfet_01v8 0.42 0.15 X SO VSS}
    {MNO2 nfet_01v8 0.42 0.15 XB VSS SOB}
    ptap
    {riser VSS} {riser X} {riser XB}
    ntap
    {space 0.3}
    {MPO1 pfet_01v8_lvt 1.26 0.35 X SO VDDM}
    {MPO2 pfet_01v8_lvt 1.26 0.35 XB VDDM SOB}
    {space 0.3}
    {MP3 pfet_01v8_lvt 0.42 0.35 SAE VDDM X}
    {MP1 pfet_01v8_lvt 0.84 0.35 XB X VDDM}
    {MP2 pfet_01v8_lvt 0.84 0.35 X VDDM XB}
    {MP4 pfet_01v8_lvt 0.42 0.35 SAE XB VDDM}
}
set tracks(revlo_sa,top) {SO X S1 T S2 XB SOB CLKB CLKM VREF REF VSS VDDM}
set tracks(revlo_sa,bottom) {X SAE XB VSS RBL REF CLKB CLKM CLK}
set port_nets(revlo_sa) {VREF SAE SO SOB}

# Read and write devices sit next to the lanes, to keep RBL and WBL short.
set rows(revlo_bitcell) [list \
    ptap \
    [list N8 {*}$cell(N8) RWL RBL Q] \
    {space 0.3} \
    [list N7 {*}$cell(N7) WWL WBL B] \
    [list N6 {*}$cell(N6) WWL WBL A] \
    {space 0.3} \
    [list N5 {*}$cell(N5) QB2 B Q] \
    [list N4 {*}$cell(N4) QB2 Q VSS] \
    [list N3 {*}$cell(N3) QB1 VSS Q] \
    [list N2 {*}$cell(N2) B QB2 VSS] \
    [list N1 {*}$cell(N1) B VSS QB1] \
    ptap \
    {riser QB1} {riser B} {riser QB2} {riser A} \
    ntap \
    [list P1 {*}$cell(P1) A QB1 VDDM] \
    [list P2 {*}$cell(P2) A VDDM QB2] \
    {space 0.3} \
    [list P3 {*}$cell(P3) QB1 Q VDDM] \
    [list P4 {*}$cell(P4) QB2 VDDM Q] \
    {space 0.3} \
    [list P5 {*}$cell(P5) QB2 Q A]]
set tracks(revlo_bitcell,top) {VSS VDDM RBL WBL QB1 Q B QB2 A}
set tracks(revlo_bitcell,bottom) {RWL WWL QB1 B QB2 A}
set port_nets(revlo_bitcell) {WWL RWL}

foreach block {revlo_prewd revlo_sa revlo_bitcell} {
    load $block
    set top_points [dict create]
    set bottom_points [dict create]
    set risers {}
    set mcons {}
    set x $row_start
    set row_top 0
    set pad_low 0
    set wells {}
    set well {}

    # row
    foreach item $rows($block) {
        switch -- [lindex $item 0] {
            ntap - ptap {
                tap $item $x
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
            riser {
                lappend risers [lindex $item 1] [expr {$x + 0.13}]
                set x [expr {$x + 0.5}]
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
                    set placed [device $block $instance $model $w $l $x]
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
    set row_end $x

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

    # track heights
    set index 0
    foreach net $tracks($block,top) {
        set track_y($block,top,$net) [on_grid [expr {$row_top + 0.7 + $index * $pitch}]]
        incr index
    }
    set index 0
    foreach net $tracks($block,bottom) {
        set track_y($block,bottom,$net) [on_grid [expr {$pad_low - 0.6 - $index * $pitch}]]
        incr index
    }

    # stubs up from every s/d contact, down from every gate contact
    set vias {}
    foreach {net points} $top_points {
        set y $track_y($block,top,$net)
        foreach point $points {
            lassign $point px py
            rect m1 [expr {$px - 0.13}] [expr {$py - 0.145}] [expr {$px + 0.13}] [expr {$y + 0.16}]
            lappend mcons $px $py
            lappend vias $px $y
            dict lappend spans top,$net $px
        }
    }
    foreach {net points} $bottom_points {
        set y $track_y($block,bottom,$net)
        foreach point $points {
            lassign $point px py
            rect m1 [expr {$px - 0.13}] [expr {$y - 0.16}] [expr {$px + 0.13}] [expr {$py + 0.145}]
            lappend mcons $px $py
            lappend vias $px $y
            dict lappend spans bottom,$net $px
        }
    }
    foreach {net rx} $risers {
        set y1 $track_y($block,bottom,$net)
        set y2 $track_y($block,top,$net)
        rect m1 [expr {$rx - 0.13}] [expr {$y1 - 0.16}] [expr {$rx + 0.13}] [expr {$y2 + 0.16}]
        lappend vias $rx $y1 $rx $y2
        dict lappend spans bottom,$net $rx
        dict lappend spans top,$net $rx
    }

    # lanes
    foreach {net lx} $lane_x {
        foreach side {top bottom} {
            if {[info exists track_y($block,$side,$net)]} {
                lappend vias $lx $track_y($block,$side,$net)
                dict lappend spans $side,$net $lx
                set lane_y($block,$net) $track_y($block,$side,$net)
                break
            }
        }
    }

    # sampled reference capacitor right of the row: top plate REF, bottom plate VSS
    if {$block eq "revlo_sa"} {
        set ref_y $track_y($block,top,REF)
        set vss_y $track_y($block,top,VSS)
        set boxes [capacitor $block XCREF cap_mim_m3_1 9.5 2.0 [expr {$row_end + 3.2}] [expr {$vss_y + 0.85}]]
        lassign [dict get $boxes cap] cx1 cy1 cx2 cy2
        lassign [dict get $boxes plate] px1 py1 px2 py2

        # bottom plate down to the VSS track, clear of the plate's own via3
        set vss_x [expr {$cx2 + 0.6}]
        lappend vias2 $vss_x $vss_y
        dict lappend spans top,VSS $vss_x

        # top plate out to the left on metal4, down to the REF track
        set island_x [expr {$px1 - 1.5}]
        set top_y [expr {($cy1 + $cy2) / 2.0}]
        rect m4 [expr {$island_x - 0.24}] [expr {$top_y - 0.3}] [expr {$cx1 + 0.6}] [expr {$top_y + 0.3}]
        rect m3 [expr {$island_x - 0.22}] [expr {min($ref_y, $top_y) - 0.22}] \
            [expr {$island_x + 0.22}] [expr {max($ref_y, $top_y) + 0.22}]
        lappend vias3 $island_x $top_y
        lappend vias2 $island_x $ref_y
        dict lappend spans top,REF $island_x
    }

    # Capacitors over the cell, side by side from the left: the VSS stack, CA2 (m4 to capm2, bottom
    # plate A), CA1 (m3 to capm, top plate A), CB (top plate B). The kit keeps a capm2 contact off
    # a capm contact and via3 clear of capm2 (cap2m.8), so CA1 and CA2 are not stacked here; a
    # stacked pair with its contacts moved aside has not been drawn. A comes down
    # through an m3 island beside CA2's dielectric, B through one above CB's; VSS through the stack
    # from CA2's m5 and beside CA1's and CB's dielectrics. Foreign m3 and m4 keep 1.34 um from a
    # dielectric.
    if {$block eq "revlo_bitcell"} {
        set a_y $track_y($block,top,A)
        set b_y $track_y($block,top,B)
        set vss_y $track_y($block,top,VSS)

        set ca2 [capacitor $block XCA2 cap_mim_m3_2 {*}$cell(CA2) 0 0]
        lassign [dict get $ca2 cap] c2x1 c2y1 c2x2 c2y2
        lassign [dict get $ca2 plate] q2x1 q2y1 q2x2 q2y2
        set move_x [on_grid [expr {$row_start + 3.2 - $q2x1}]]
        set move_y [on_grid [expr {$a_y + 0.6 - $q2y2}]]
        set ca2 [capacitor $block XCA2 cap_mim_m3_2 {*}$cell(CA2) $move_x $move_y]
        lassign [dict get $ca2 cap] c2x1 c2y1 c2x2 c2y2
        lassign [dict get $ca2 plate] q2x1 q2y1 q2x2 q2y2

        set ca1 [capacitor $block XCA1 cap_mim_m3_1 {*}$cell(CA1) 0 0]
        lassign [dict get $ca1 plate] p1x1 p1y1 p1x2 p1y2
        set ca1 [capacitor $block XCA1 cap_mim_m3_1 {*}$cell(CA1) \
            [on_grid [expr {$q2x2 + 0.5 - $p1x1}]] [on_grid [expr {($q2y1 + $q2y2 - $p1y1 - $p1y2) / 2.0}]]]
        lassign [dict get $ca1 cap] c1x1 c1y1 c1x2 c1y2
        lassign [dict get $ca1 plate] p1x1 p1y1 p1x2 p1y2
        lassign [dict get $ca1 strip] s1x1 s1y1 s1x2 s1y2

        # A: CA2's plate joined to CA1's top metal on m4, down through an island beside capm2
        set a_x [expr {$c2x2 + 0.9}]
        rect m4 [expr {$q2x2 - 0.5}] [expr {$c1y1 - 0.14}] [expr {$c1x1 + 1.0}] [expr {$c1y2 + 0.14}]
        rect m3 [expr {$a_x - 0.25}] [expr {$a_y - 0.25}] [expr {$a_x + 0.25}] [expr {$a_y + 0.25}]
        lappend vias3 $a_x $a_y
        lappend vias2 $a_x $a_y
        dict lappend spans top,A $a_x

        # VSS: CA2's top plate over to a stack on its left, and CA1's plate beside its dielectric
        set v_x [expr {min($c2x1 - 1.34, $q2x1 - 0.3) - 0.8}]
        rect m5 [expr {$v_x - 0.8}] [expr {$vss_y - 0.8}] [expr {$c2x1 + 1.0}] [expr {$vss_y + 0.8}]
        rect m3 [expr {$v_x - 0.25}] [expr {$vss_y - 0.25}] [expr {$v_x + 0.25}] [expr {$vss_y + 0.25}]
        lappend vias4 $v_x $vss_y
        lappend vias3 $v_x $vss_y
        lappend vias2 $v_x $vss_y
        set plate_x [expr {($c1x2 + $s1x1) / 2.0}]
        lappend vias2 $plate_x $vss_y
        dict lappend spans top,VSS $v_x $plate_x

        # B: CB right of CA1, its top plate up on m4 to an m3 island
        set cb [capacitor $block XCB cap_mim_m3_1 {*}$cell(CB) 0 0]
        lassign [dict get $cb cap] cbx1 cby1 cbx2 cby2
        set cb [capacitor $block XCB cap_mim_m3_1 {*}$cell(CB) \
            [on_grid [expr {$p1x2 + 1.4 - $cbx1}]] [on_grid [expr {$b_y - 1.6 - $cby2}]]]
        lassign [dict get $cb cap] cbx1 cby1 cbx2 cby2
        lassign [dict get $cb strip] sbx1 sby1 sbx2 sby2
        set b_x [expr {($cbx1 + $cbx2) / 2.0}]
        rect m4 [expr {$b_x - 0.3}] [expr {$cby2 - 0.5}] [expr {$b_x + 0.3}] [expr {$b_y + 0.24}]
        rect m3 [expr {$b_x - 0.25}] [expr {$b_y - 0.25}] [expr {$b_x + 0.25}] [expr {$b_y + 0.25}]
        lappend vias3 $b_x $b_y
        lappend vias2 $b_x $b_y
        dict lappend spans top,B $b_x
        set plate_x [expr {($cbx2 + $sbx1) / 2.0}]
        lappend vias2 $plate_x $vss_y
        dict lappend spans top,VSS $plate_x
    }

    # port label places, at the left end of the track
    foreach net $port_nets($block) {
        foreach side {top bottom} {
            if {[dict exists $spans $side,$net]} {
                set port_at($block,$net) [list [tcl::mathfunc::min {*}[dict get $spans $side,$net]] \
                    $track_y($block,$side,$net)]
            }
        }
    }

    # metal2 tracks, at minimum width to keep their coupling down; the vias carry their own pads
    foreach {key xs} $spans {
        lassign [split $key ,] side net
        set y $track_y($block,$side,$net)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.07}] [expr {$x2 + 0.16}] [expr {$y + 0.07}]
    }

    # cuts
    foreach {cx cy} $mcons {
        mcon $cx $cy
    }
    foreach {cx cy} $vias {
        via1 $cx $cy
    }
    foreach cuts {vias2 vias3 vias4} proc {via2 via3 via4} {
        if {[info exists $cuts]} {
            foreach {cx cy} [set $cuts] {
                $proc $cx $cy
            }
            unset $cuts
        }
    }
    unset spans
}

# ---- column: sense amplifier, precharge and write driver, then words 0 to 7 upwards
load revlo_column
set y 0
set place {}
foreach block {revlo_sa revlo_prewd} {
    lappend place $block $block
}
for {set word 0} {$word < 8} {incr word} {
    lappend place revlo_bitcell word$word
}
foreach {block name} $place {
    load $block
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load revlo_column
    box 0 0 0 0
    getcell $block
    identify $name
    select cell $name
    move to $bx1 [on_grid $y]
    select clear
    set origin($name) [expr {$y - $by1}]
    set y [expr {$y + $by2 - $by1 + $cell_spacing}]
    set kind($name) $block
}

# lanes
foreach {net lx} $lane_x {
    set ys {}
    foreach {name block} [array get kind] {
        if {[info exists lane_y($block,$net)]} {
            lappend ys [expr {$origin($name) + $lane_y($block,$net)}]
        }
    }
    set low($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
    rect m1 [expr {$lx - 0.15}] $low($net) [expr {$lx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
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
        rect m1 [expr {$lx - 0.15}] [expr {$ly - 0.15}] [expr {$lx + 0.15}] [expr {$ly + 0.15}]
        label $port c metal1
    } else {
        lassign $port_at($kind($name),$net) lx ly
        set ly [expr {$origin($name) + $ly}]
        rect m2 [expr {$lx - 0.16}] [expr {$ly - 0.07}] [expr {$lx + 0.16}] [expr {$ly + 0.07}]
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
writeall force
gds write revlo_column.gds
quit -noprompt
