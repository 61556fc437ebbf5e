# Tank core of redtankvco: cross-coupled pair, two varactor slices and the band bank

# VARACTOR BIAS RESISTOR LENGTHS (um)
set xrlp_len 6
set xrln_len 6
set xrhp_len 3
set xrhn_len 3

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
drc off
snap internal
load vco_core -silent
select top cell
erase *

# GEOMETRY HELPERS

# Internal units are 5 nm
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Metal stack over one rectangle, from layer lo to layer hi (li, m1 ... m5)
set metal_order {li m1 m2 m3 m4 m5}
set cut_of {m1 mcon m2 via1 m3 via2 m4 via3 m5 via4}
set cut_inset {mcon 0.06 via1 0.06 via2 0.06 via3 0.07 via4 0.16}

proc stack {lo hi x1 y1 x2 y2} {
    global metal_order cut_of cut_inset
    set first [lsearch $metal_order $lo]
    set last [lsearch $metal_order $hi]
    for {set i $first} {$i <= $last} {incr i} {
        rect [lindex $metal_order $i] $x1 $y1 $x2 $y2
    }
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set cut [dict get $cut_of [lindex $metal_order $i]]
        set d [dict get $cut_inset $cut]
        rect $cut [expr {min($x1, $x2) + $d}] [expr {min($y1, $y2) + $d}] \
            [expr {max($x1, $x2) - $d}] [expr {max($y1, $y2) - $d}]
    }
}

# A device row is drawn in its own frame: u along the row, v across the
# fingers (0 to w). Mode "down" runs the row southwards from (ox, oy) with v
# eastwards; mode "east" runs it eastwards with v northwards.
proc frame {mode ox oy} {
    global frame_mode frame_x frame_y
    set frame_mode $mode
    set frame_x $ox
    set frame_y $oy
}

proc urect {layer u1 v1 u2 v2} {
    global frame_mode frame_x frame_y
    if {$frame_mode eq "down"} {
        rect $layer [expr {$frame_x + $v1}] [expr {$frame_y - $u1}] \
            [expr {$frame_x + $v2}] [expr {$frame_y - $u2}]
    } else {
        rect $layer [expr {$frame_x + $u1}] [expr {$frame_y + $v1}] \
            [expr {$frame_x + $u2}] [expr {$frame_y + $v2}]
    }
}

proc ustack {lo hi u1 v1 u2 v2} {
    global frame_mode frame_x frame_y
    if {$frame_mode eq "down"} {
        stack $lo $hi [expr {$frame_x + $v1}] [expr {$frame_y - $u1}] \
            [expr {$frame_x + $v2}] [expr {$frame_y - $u2}]
    } else {
        stack $lo $hi [expr {$frame_x + $u1}] [expr {$frame_y + $v1}] \
            [expr {$frame_x + $u2}] [expr {$frame_y + $v2}]
    }
}

# Fingers of one diffusion row. Every source/drain strip gets contacts, li
# and a met1 strip over the full finger width. Returns the u of each strip's
# left edge and of each gate's left edge, and the row length.
proc mos_row {kind w l nstrips} {
    set pitch [expr {$l + 0.28}]
    set length [expr {0.12 + $nstrips * 0.17 + ($nstrips - 1) * ($l + 0.11)}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    urect $diff 0 0 $length $w
    set strips {}
    set gates {}
    for {set i 0} {$i < $nstrips} {incr i} {
        set s [expr {0.06 + $i * $pitch}]
        lappend strips $s
        urect $cont $s 0.06 [expr {$s + 0.17}] [expr {$w - 0.06}]
        urect li $s -0.02 [expr {$s + 0.17}] [expr {$w + 0.02}]
        urect m1 [expr {$s - 0.045}] 0 [expr {$s + 0.215}] $w
        urect mcon $s 0.06 [expr {$s + 0.17}] [expr {$w - 0.06}]
        if {$i < $nstrips - 1} {
            lappend gates [expr {$s + 0.225}]
        }
    }
    return [list $strips $gates $length]
}

# Gate poly from one end cap to a contact bar on side lo (v < 0) or hi (v > w)
proc gate_poly {g l w side} {
    if {$side eq "lo"} {
        urect poly $g -0.7 [expr {$g + $l}] [expr {$w + 0.13}]
    } elseif {$side eq "hi"} {
        urect poly $g -0.13 [expr {$g + $l}] [expr {$w + 0.7}]
    } else {
        urect poly $g -0.7 [expr {$g + $l}] [expr {$w + 0.7}]
    }
}

# Poly bar with contacts over u1..u2 on one side; mcon up to a met1 rail
proc gate_bar {u1 u2 w side {rail 1}} {
    if {$side eq "lo"} {
        set v1 -0.7; set v2 -0.1; set c1 -0.6; set c2 -0.25
    } else {
        set v1 [expr {$w + 0.1}]; set v2 [expr {$w + 0.7}]
        set c1 [expr {$w + 0.25}]; set c2 [expr {$w + 0.6}]
    }
    urect poly $u1 $v1 $u2 $v2
    set p1 [expr {$u1 + 0.1}]
    set p2 [expr {$u2 - 0.1}]
    urect pc $p1 $c1 $p2 $c2
    urect li [expr {$p1 - 0.08}] $c1 [expr {$p2 + 0.08}] $c2
    if {$rail} {
        urect mcon $p1 $c1 $p2 $c2
    }
}

# Met1 (and met2) gate rail along the row on one side
proc gate_rail {u1 u2 w side {with_m2 1}} {
    if {$side eq "lo"} {
        set v1 -0.66; set v2 -0.19
    } else {
        set v1 [expr {$w + 0.19}]; set v2 [expr {$w + 0.66}]
    }
    urect m1 $u1 $v1 $u2 $v2
    if {$with_m2} {
        urect m2 $u1 $v1 $u2 $v2
        urect via1 [expr {$u1 + 0.05}] [expr {$v1 + 0.06}] [expr {$u2 - 0.05}] [expr {$v2 - 0.06}]
    }
}

# Via1 from a strip's met1 up to a met2 bar spanning v1..v2
proc strip_via {s v1 v2} {
    urect via1 [expr {$s - 0.045}] [expr {$v1 + 0.05}] [expr {$s + 0.215}] [expr {$v2 - 0.05}]
}

# Met2 bar along the row with met3 over it
proc row_bar {u1 u2 v1 v2 {top m3}} {
    urect m2 $u1 $v1 $u2 $v2
    if {$top eq "m3"} {
        urect m3 $u1 $v1 $u2 $v2
        urect via2 [expr {$u1 + 0.06}] [expr {$v1 + 0.06}] [expr {$u2 - 0.06}] [expr {$v2 - 0.06}]
    }
}

# P+ substrate tap ring (li on top) inside the outer box x1,y1,x2,y2
proc tap_ring {x1 y1 x2 y2 {width 0.5} {diff psd} {cont psc}} {
    set c [expr {($width - 0.17) / 2.0}]
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                               $x1 [expr {$y2 - $width}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + $width}] $y2 \
                               [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diff $a1 $b1 $a2 $b2
    }
    foreach {a1 b1 a2 b2} [list [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y1 + $c + 0.17}] \
                               [expr {$x1 + $c}] [expr {$y2 - $c - 0.17}] [expr {$x2 - $c}] [expr {$y2 - $c}] \
                               [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x1 + $c + 0.17}] [expr {$y2 - $c}] \
                               [expr {$x2 - $c - 0.17}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]] {
        rect $cont $a1 $b1 $a2 $b2
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + $width}] $x1 [expr {$y2 - $width}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + $width}] $y2 [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect li $a1 $b1 $a2 $b2
    }
}

# MIM group: nx by ny units of size a on one met3 bottom plate, with one met4
# plate over every unit's contact; via4 sits in the gaps only, since Magic
# keeps no via4 over a MIM contact. Returns the met3 and met4 boxes.
proc mim_group {x1 y1 nx ny a} {
    set pitch [expr {$a + 1.2}]
    set w [expr {$nx * $a + ($nx - 1) * 1.2}]
    set h [expr {$ny * $a + ($ny - 1) * 1.2}]
    set x2 [expr {$x1 + $w}]
    set y2 [expr {$y1 + $h}]
    rect m3 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect m4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x1 + $i * $pitch}]
            set cy [expr {$y1 + $j * $pitch}]
            rect mimcap $cx $cy [expr {$cx + $a}] [expr {$cy + $a}]
            rect mimcc [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $a - 0.2}] [expr {$cy + $a - 0.2}]
        }
    }
    return [list [list [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]] \
                 [list [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]]]
}

# Met4 tab with via4 beside a group's met4 plate (side e or w), and met5 over
# the plate and the tab
proc group_to_m5 {m4box side} {
    lassign $m4box x1 y1 x2 y2
    if {$side eq "e"} {
        rect m4 $x2 $y1 [expr {$x2 + 2.4}] $y2
        rect via4 [expr {$x2 + 0.4}] [expr {$y1 + 0.3}] [expr {$x2 + 2.1}] [expr {$y2 - 0.3}]
        rect m5 $x1 $y1 [expr {$x2 + 2.4}] $y2
    } else {
        rect m4 [expr {$x1 - 2.4}] $y1 $x1 $y2
        rect via4 [expr {$x1 - 2.1}] [expr {$y1 + 0.3}] [expr {$x1 - 0.4}] [expr {$y2 - 0.3}]
        rect m5 [expr {$x1 - 2.4}] $y1 $x2 $y2
    }
}

# Kit poly resistor (res_high_po_0p35) centred at cx, cy; vertical or
# horizontal. Returns the two met1 end pads as {x1 y1 x2 y2}.
set res_count 0
proc poly_res {cx cy len orient} {
    global res_count
    incr res_count
    set half [expr {$len / 2.0 + 2.08}]
    if {$orient eq "v"} {
        set px [grid [expr {$cx - 0.175}]]
        set py [grid [expr {$cy - $half}]]
    } else {
        set px [grid [expr {$cx - $half}]]
        set py [grid [expr {$cy - 0.175}]]
    }
    box values $px $py $px $py
    set name "xr$res_count"
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $len guard 0 nx 1 full_metal 1
    if {$orient ne "v"} {
        select cell $name
        rotate 90
        select clear
    }
    set a [expr {$len / 2.0 - 0.055}]
    set b [expr {$len / 2.0 + 2.05}]
    if {$orient eq "v"} {
        return [list [list [expr {$cx - 0.125}] [expr {$cy + $a}] [expr {$cx + 0.125}] [expr {$cy + $b}]] \
                     [list [expr {$cx - 0.125}] [expr {$cy - $b}] [expr {$cx + 0.125}] [expr {$cy - $a}]]]
    }
    return [list [list [expr {$cx + $a}] [expr {$cy - 0.125}] [expr {$cx + $b}] [expr {$cy + 0.125}]] \
                 [list [expr {$cx - $b}] [expr {$cy - 0.125}] [expr {$cx - $a}] [expr {$cy + 0.125}]]]
}

# CROSS-COUPLED PAIR
# One row of 66 two-finger units, ABBA from each end with the halves swapped,
# so both devices share one centroid on the centre line. Fingers run east-west
# (5 um); xm1 (drain tp, gate gn) has its drain bar and gate rail on the west
# side, xm2 on the east. A dummy finger tied to tail closes each end.
set pair_top -7.0
set pair_x -2.5
set pair_w 5.0
set pair_l 0.15
frame down $pair_x $pair_top
lassign [mos_row n $pair_w $pair_l 135] pair_strips pair_gates pair_len

set half {}
for {set k 0} {$k < 33} {incr k} {
    lappend half [lindex {A B B A} [expr {$k % 4}]]
}
set units $half
for {set k 32} {$k >= 0} {incr k -1} {
    lappend units [expr {[lindex $half $k] eq "A" ? "B" : "A"}]
}

# tail, drain and gate bars across the fingers (v from the west edge)
set bar_tp {0.05 1.4}
set bar_tail {1.8 3.2}
set bar_tn {3.6 4.95}
foreach i {0 1 133 134} {
    strip_via [lindex $pair_strips $i] {*}$bar_tail
}
for {set k 0} {$k < 66} {incr k} {
    set unit [lindex $units $k]
    set drain [lindex $pair_strips [expr {2 + 2 * $k}]]
    set source [lindex $pair_strips [expr {3 + 2 * $k}]]
    strip_via $source {*}$bar_tail
    set g1 [lindex $pair_gates [expr {1 + 2 * $k}]]
    set g2 [lindex $pair_gates [expr {2 + 2 * $k}]]
    if {$unit eq "A"} {
        strip_via $drain {*}$bar_tp
        gate_poly $g1 $pair_l $pair_w lo
        gate_poly $g2 $pair_l $pair_w lo
        gate_bar $g1 [expr {$g2 + $pair_l}] $pair_w lo
    } else {
        strip_via $drain {*}$bar_tn
        gate_poly $g1 $pair_l $pair_w hi
        gate_poly $g2 $pair_l $pair_w hi
        gate_bar $g1 [expr {$g2 + $pair_l}] $pair_w hi
    }
}

# end dummies: gate contacted away from the neighbouring unit's bar and
# joined to the outer tail strip in li
set g [lindex $pair_gates 0]
set s [lindex $pair_strips 0]
urect poly $g -0.13 [expr {$g + $pair_l}] [expr {$pair_w + 0.75}]
urect poly [expr {$g - 0.11}] [expr {$pair_w + 0.3}] [expr {$g + 0.26}] [expr {$pair_w + 0.75}]
urect pc [expr {$g - 0.01}] [expr {$pair_w + 0.42}] [expr {$g + 0.16}] [expr {$pair_w + 0.62}]
urect li $s [expr {$pair_w + 0.42}] [expr {$g + 0.24}] [expr {$pair_w + 0.62}]
urect li $s $pair_w [expr {$s + 0.17}] [expr {$pair_w + 0.62}]
set g [lindex $pair_gates 133]
set s [lindex $pair_strips 134]
urect poly $g -0.75 [expr {$g + $pair_l}] [expr {$pair_w + 0.13}]
urect poly [expr {$g - 0.11}] -0.75 [expr {$g + 0.26}] -0.3
urect pc [expr {$g - 0.01}] -0.62 [expr {$g + 0.16}] -0.42
urect li [expr {$g - 0.09}] -0.62 [expr {$s + 0.17}] -0.42
urect li $s -0.62 [expr {$s + 0.17}] 0

gate_rail 0 $pair_len $pair_w lo
gate_rail 0 $pair_len $pair_w hi

# drain and tail bars, met2 and met3; the drain met3 widens outwards and is
# strapped by met4 and met5 into the tank trunks
row_bar 0 $pair_len {*}$bar_tp
row_bar 0 $pair_len {*}$bar_tail
row_bar 0 $pair_len {*}$bar_tn
urect m3 0 -8.0 $pair_len 1.4
urect m3 0 3.6 $pair_len 13.0
urect via3 0.3 -7.8 [expr {$pair_len - 0.3}] 1.2
urect via3 0.3 3.8 [expr {$pair_len - 0.3}] 12.8
urect via3 0.3 1.9 [expr {$pair_len - 0.3}] 3.1
urect m4 0 -9.5 $pair_len 1.4
urect m4 0 3.6 $pair_len 14.5
urect via4 0.3 -9.3 [expr {$pair_len - 0.3}] -3.7
urect via4 0.3 8.7 [expr {$pair_len - 0.3}] 14.3
set pair_bottom [expr {$pair_top - $pair_len}]

# tail up to its pad
rect m4 -0.7 $pair_bottom 0.7 -0.3
rect m5 -0.8 -4.0 0.8 0.0
rect via4 -0.59 -3.6 0.59 -1.0

# gate rails up to their pads
foreach sign {-1 1} {
    set xa [expr {$sign * 2.69}]
    set xb [expr {$sign * 3.16}]
    rect m1 $xa $pair_top $xb -0.3
    rect m2 $xa $pair_top $xb -0.3
    rect via1 [expr {$sign * 2.75}] [expr {$pair_top - 0.1}] [expr {$sign * 3.1}] -0.36
    stack m1 m5 $xa -4.0 [expr {$sign * 4.4}] -0.3
}

# substrate ring around the pair
tap_ring -4.3 [expr {$pair_bottom - 1.1}] 4.3 -5.9

# FEED CAPACITORS
# cf1 (top tp) sits west and cf2 (top tn) east of the centre line. Each bottom
# plate reaches the other's top through a met3 tab and a met4 bridge; the two
# bridges cross the centre line at different heights.
set cf 17.3
set cf_top -68.5
set cf_y [expr {$cf_top - $cf}]
lassign [mim_group [expr {-3.2 - $cf}] $cf_y 1 1 $cf] cf1_plate cf1_top
lassign [mim_group 3.2 $cf_y 1 1 $cf] cf2_plate cf2_top
rect m3 -3.4 [expr {$cf_top - 3.2}] -0.4 [expr {$cf_top + 0.2}]
rect via3 -2.3 [expr {$cf_top - 2.9}] -0.7 [expr {$cf_top - 0.6}]
rect m4 -2.4 [expr {$cf_top - 3.0}] 4.0 [expr {$cf_top - 0.5}]
rect m3 0.4 [expr {$cf_y - 0.2}] 3.4 [expr {$cf_y + 3.0}]
rect via3 0.7 [expr {$cf_y + 0.4}] 2.3 [expr {$cf_y + 2.7}]
rect m4 -4.0 [expr {$cf_y + 0.3}] 2.4 [expr {$cf_y + 2.8}]
group_to_m5 $cf1_top w
group_to_m5 $cf2_top e

# BAND BANK
# One slice a bit: ca (west, top tp) and cb (east, top tn) with the switch on
# the centre line between their bottom plates, the q-node resistors beside the
# switch as series snakes, the q-node bias pair below it, the inverter and gate
# resistor at the west edge and the gate decoupling capacitor at the east edge.
set snake_len 10.73 ;# five 10.73 um legs extract as one 50.0 um resistor

proc bank_slice {bit yt nf ca_nx ca_ny cd_nx cd_ny} {
    global snake_len
    set ca 13.5
    set cd 16.0
    set sw_w 7.5
    set sw_l 0.15
    set nstrips [expr {$nf + 1}]

    # switch
    frame down -3.75 [expr {$yt - 1.0}]
    lassign [mos_row n $sw_w $sw_l $nstrips] strips gates len
    foreach g $gates {
        gate_poly $g $sw_l $sw_w lo
    }
    gate_bar [lindex $gates 0] [expr {[lindex $gates end] + $sw_l}] $sw_w lo
    gate_rail 0 $len $sw_w lo
    set i 0
    foreach s $strips {
        if {$i % 2 == 0} {strip_via $s 0.15 3.5} else {strip_via $s 4.0 7.35}
        incr i
    }
    row_bar 0 $len 0.15 3.5
    row_bar 0 $len 4.0 7.35
    set sw_bottom [expr {$yt - 1.0 - $len}]
    tap_ring -5.4 [expr {$sw_bottom - 1.1}] 5.4 [expr {$yt + 0.1}]

    # ca and cb with their tabs to the switch bars
    set w [expr {$ca_nx * $ca + ($ca_nx - 1) * 1.2}]
    set h [expr {$ca_ny * $ca + ($ca_ny - 1) * 1.2}]
    lassign [mim_group [expr {-16.0 - $w}] [expr {$yt - 0.2 - $h}] $ca_nx $ca_ny $ca] ca_plate ca_top
    lassign [mim_group 16.0 [expr {$yt - 0.2 - $h}] $ca_nx $ca_ny $ca] cb_plate cb_top
    rect m3 -16.0 $sw_bottom -0.25 [expr {$yt - 1.0}]
    rect m3 0.25 $sw_bottom 16.0 [expr {$yt - 1.0}]
    group_to_m5 $ca_top e
    group_to_m5 $cb_top w

    # q-node snakes: the top leg end joins the bar tab, the bottom one the q line
    set snake_top [expr {$yt - 1.0}]
    set q_y [expr {min($snake_top - $snake_len + 1.1, $sw_bottom - 2.6)}]
    foreach {x0 stack_x} {-12.9 -9.58 9.23 12.55} {
        box values [grid $x0] [grid [expr {$snake_top - $snake_len}]] [grid $x0] [grid [expr {$snake_top - $snake_len}]]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 snake_${bit}_[expr {$x0 < 0 ? "a" : "b"}] \
            w 0.35 l $snake_len guard 0 nx 5 snake 1 full_metal 1
        stack li m3 $stack_x [expr {$snake_top - 2.1}] [expr {$stack_x + 0.6}] [expr {$snake_top - 0.06}]
        set bx [expr {$x0 - 0.25}]
        set by [expr {$snake_top - $snake_len}]
        rect li $bx [expr {$by + 0.06}] [expr {$x0 + 0.35}] [expr {$by + 2.1}]
        rect mcon [expr {$x0 + 0.06}] [expr {$by + 0.12}] [expr {$x0 + 0.29}] [expr {$by + 2.04}]
        rect m1 $bx [expr {$by + 0.06}] [expr {$x0 + 0.35}] [expr {$by + 2.1}]
        rect m1 $bx [expr {$q_y - 0.2}] [expr {$x0 + 0.35}] [expr {$by + 0.5}]
    }
    rect m1 -13.15 [expr {$q_y - 0.2}] 9.58 [expr {$q_y + 0.2}]

    # q-node bias pair: mqn west of the centre line on sw, mqv east on the
    # band pin. The pin reaches the mqv gate by a met2 line 2 um below ca's
    # plate, since under the plate it took 3 fF of the swing and lifted the
    # pin 48 mV over vdd behind a 1 kohm driver. The line runs on under the
    # tn trunk as far as under tp, so that the two trunks' swing cancels on it.
    set oy [expr {$q_y - 1.6}]
    set sw_y [expr {$oy - 0.5}]
    set band_y [expr {[lindex $ca_plate 1] - 2.0}]
    set band_v [expr {$band_y - $oy}]
    frame east -2.0 $oy
    lassign [mos_row n 1.0 0.15 2] qs qg qlen
    gate_poly [lindex $qg 0] 0.15 1.0 lo
    urect poly [expr {[lindex $qg 0] - 0.15}] -0.8 [expr {[lindex $qg 0] + 0.3}] -0.1
    urect pc [expr {[lindex $qg 0] - 0.05}] -0.6 [expr {[lindex $qg 0] + 0.2}] -0.3
    ustack li m2 [expr {[lindex $qg 0] - 0.15}] -0.8 [expr {[lindex $qg 0] + 0.3}] -0.2
    urect m1 [expr {[lindex $qs 1] - 0.045}] 1.0 [expr {[lindex $qs 1] + 0.215}] 1.8
    urect psd -0.8 0 -0.3 1.0
    urect psc -0.72 0.2 -0.38 0.8
    urect li -0.72 0 [expr {[lindex $qs 0] + 0.17}] 1.0
    frame east 1.28 $oy
    lassign [mos_row n 1.0 0.15 2] vs vg vlen
    set g [lindex $vg 0]
    gate_poly $g 0.15 1.0 lo
    urect poly [expr {$g - 0.15}] -0.8 [expr {$g + 0.3}] -0.1
    urect pc [expr {$g - 0.05}] -0.6 [expr {$g + 0.2}] -0.3
    ustack li m1 [expr {$g - 0.15}] -0.8 [expr {$g + 0.3}] -0.2
    urect m1 [expr {$g - 0.15}] [expr {$band_v - 0.3}] [expr {$g + 0.3}] -0.2
    ustack m1 m2 [expr {$g - 0.15}] [expr {$band_v - 0.3}] [expr {$g + 0.3}] [expr {$band_v + 0.3}]
    urect m1 [expr {[lindex $vs 0] - 0.045}] 1.0 [expr {[lindex $vs 0] + 0.215}] 1.8
    urect li [lindex $vs 1] 0 [expr {$vlen + 0.72}] 1.0
    rect li 2.2 $oy 5.0 [expr {$oy + 1.0}]
    stack li m4 4.4 [expr {$oy + 0.1}] 5.6 [expr {$oy + 1.1}]

    # sw line from the gate resistor to the decoupling capacitor
    set sw_x1 -49.3
    set sw_x2 48.3
    rect m2 $sw_x1 [expr {$sw_y - 0.3}] $sw_x2 [expr {$sw_y + 0.3}]
    rect m2 -4.41 [expr {$sw_y - 0.3}] -3.94 [expr {$yt - 1.0}]

    # gate decoupling capacitor at the east edge, bottom plate to a tap
    set cw [expr {$cd_nx * $cd + ($cd_nx - 1) * 1.2}]
    set ch [expr {$cd_ny * $cd + ($cd_ny - 1) * 1.2}]
    set cy [expr {min($yt - 0.2 - $ch, $sw_y - 0.9)}]
    lassign [mim_group 50.0 $cy $cd_nx $cd_ny $cd] cd_plate cd_top
    stack m2 m4 46.5 [expr {$sw_y - 0.6}] 48.3 [expr {$sw_y + 0.6}]
    rect m4 46.5 [expr {$sw_y - 0.6}] 50.4 [expr {$sw_y + 0.6}]
    set tx [expr {50.0 + $cw + 0.2}]
    rect m3 $tx [expr {$cy + 1.0}] [expr {$tx + 2.5}] [expr {$cy + 3.0}]
    stack li m3 [expr {$tx + 0.8}] [expr {$cy + 1.2}] [expr {$tx + 2.3}] [expr {$cy + 2.8}]
    rect psd [expr {$tx + 0.7}] [expr {$cy + 1.1}] [expr {$tx + 2.4}] [expr {$cy + 2.9}]
    rect psc [expr {$tx + 0.9}] [expr {$cy + 1.3}] [expr {$tx + 2.2}] [expr {$cy + 2.7}]

    # gate resistor and inverter at the west edge
    set rg_len 5.0
    set rcy [expr {$sw_y + 3.5}]
    lassign [poly_res -49.0 $rcy $rg_len v] rg_top rg_bottom
    stack m1 m2 -49.3 [expr {$sw_y - 0.3}] -48.7 [expr {$sw_y + 0.3}]
    rect m1 -49.125 [expr {$sw_y - 0.3}] -48.875 [lindex $rg_bottom 3]
    set inv_y [expr {$sw_y + 7.0}]
    rect m1 -64.0 [expr {$inv_y - 0.2}] -48.875 [expr {$inv_y + 0.2}]
    set dy [expr {$sw_y + 2.5}]
    frame east -56.0 $dy
    lassign [mos_row n 4.0 0.15 2] ns ng nlen
    gate_poly [lindex $ng 0] 0.15 4.0 lo
    urect poly [expr {[lindex $ng 0] - 0.15}] -0.8 [expr {[lindex $ng 0] + 0.3}] -0.1
    urect pc [expr {[lindex $ng 0] - 0.05}] -0.6 [expr {[lindex $ng 0] + 0.2}] -0.3
    ustack li m2 [expr {[lindex $ng 0] - 0.15}] -0.8 [expr {[lindex $ng 0] + 0.3}] -0.2
    urect m1 [expr {[lindex $ns 1] - 0.045}] 4.0 [expr {[lindex $ns 1] + 0.215}] 4.7
    urect psd -0.8 0 -0.3 4.0
    urect psc -0.72 0.2 -0.38 3.8
    urect li -0.72 0 [expr {[lindex $ns 0] + 0.17}] 4.0
    frame east -64.0 $dy
    lassign [mos_row p 4.0 0.15 3] ps pg plen
    foreach g $pg {gate_poly $g 0.15 4.0 lo}
    urect poly [lindex $pg 0] -0.8 [expr {[lindex $pg 1] + 0.15}] -0.1
    urect pc [expr {[lindex $pg 0] + 0.1}] -0.6 [expr {[lindex $pg 1] + 0.05}] -0.3
    ustack li m2 [expr {[lindex $pg 0] - 0.05}] -0.8 [expr {[lindex $pg 1] + 0.2}] -0.2
    urect m1 [expr {[lindex $ps 1] - 0.045}] 4.0 [expr {[lindex $ps 1] + 0.215}] 4.7
    urect nsd -0.8 0 -0.3 4.0
    urect nsc -0.72 0.2 -0.38 3.8
    urect li -0.72 0 [expr {[lindex $ps 0] + 0.17}] 4.0
    urect nsd [expr {$plen + 0.3}] 0 [expr {$plen + 0.8}] 4.0
    urect nsc [expr {$plen + 0.38}] 0.2 [expr {$plen + 0.72}] 3.8
    urect li [lindex $ps 2] 0 [expr {$plen + 0.72}] 4.0
    urect nwell -1.2 -1.0 [expr {$plen + 1.2}] 5.2
    # vsw: both wells' taps up to the west rail
    urect li -0.72 -1.6 [expr {$plen + 0.72}] -1.3
    urect li -0.72 -1.6 -0.38 0
    urect li [expr {$plen + 0.38}] -1.6 [expr {$plen + 0.72}] 0
    stack li m4 -66.0 [expr {$dy - 1.7}] -64.9 [expr {$dy - 1.2}]
    rect m4 -74.0 [expr {$dy - 1.7}] -64.9 [expr {$dy - 1.2}]
    rect li -66.0 [expr {$dy - 1.6}] -64.4 [expr {$dy - 1.3}]
    # band input from the west edge, on to the mqv gate
    rect m2 -75.0 [expr {$dy - 0.8}] -54.3 [expr {$dy - 0.2}]
    label_port band$bit m2 -75.0 [expr {$dy - 0.8}] -74.4 [expr {$dy - 0.2}]
    stack m1 m2 -54.9 [expr {$dy - 0.8}] -54.3 [expr {$dy - 0.2}]
    rect m1 -54.9 [expr {$band_y - 0.3}] -54.3 [expr {$dy - 0.2}]
    stack m1 m2 -54.9 [expr {$band_y - 0.3}] -54.3 [expr {$band_y + 0.3}]
    rect m2 -54.9 [expr {$band_y - 0.3}] 15.0 [expr {$band_y + 0.3}]
    # vss shield over the line, joined to the vss rail at the west edge,
    # since without it the trunks still lifted the pin 17 mV over vdd
    rect m3 -58.2 [expr {$band_y - 0.5}] 15.5 [expr {$band_y + 0.5}]

    # vss in metal to both nfet sources' taps, since a source fed only through
    # the substrate counts as open
    set vy1 [expr {$oy + 0.1}]
    set vy2 [expr {$oy + 0.9}]
    stack li m1 -56.8 $dy -56.3 [expr {$dy + 4.0}]
    rect m1 -56.8 $vy1 -56.3 $dy
    stack m1 m3 -58.2 $vy1 -56.3 $vy2
    rect m2 -58.2 $vy1 -5.0 $vy2
    stack m1 m2 -5.6 $vy1 -5.0 $vy2
    rect m1 -5.6 $vy1 -2.3 $vy2
    stack li m1 -2.8 $oy -2.3 [expr {$oy + 1.0}]
    return [list $oy $cy $band_y]
}

set bank_rows {}
lappend bank_rows [bank_slice 2 -91.0 32 2 2 2 2]
lappend bank_rows [bank_slice 1 -127.0 16 2 1 2 1]
lappend bank_rows [bank_slice 0 -147.0 8 1 1 1 1]

# VARACTORS
# Each slice has its p device west and its n device east of the centre line,
# with one met2 bar over every strip (vtune) and the gate rail on the outer
# side, where the coupling capacitor group's met3 plate reaches it.
proc varactor_pair {yt l nstrips} {
    set rows {}
    foreach {ox side} {-7.0 lo 2.0 hi} {
        frame down $ox [expr {$yt - 1.0}]
        lassign [mos_row n 5.0 $l $nstrips] strips gates len
        foreach g $gates {gate_poly $g $l 5.0 $side}
        gate_bar [lindex $gates 0] [expr {[lindex $gates end] + $l}] 5.0 $side
        gate_rail 0 $len 5.0 $side
        foreach s $strips {strip_via $s 0.5 4.5}
        row_bar 0 $len 0.5 4.5 m2
    }
    set bottom [expr {$yt - 1.0 - $len}]
    rect m2 -2.5 $bottom 2.5 [expr {$yt - 1.0}]
    rect via2 -2.4 [expr {$bottom + 0.1}] 2.4 [expr {$yt - 1.1}]
    rect m3 -2.5 $bottom 2.5 [expr {$yt - 1.0}]
    # gate rail via2 for the met3 plates
    rect via2 -7.6 [expr {$bottom + 0.05}] -7.25 [expr {$yt - 1.05}]
    rect via2 7.25 [expr {$bottom + 0.05}] 7.6 [expr {$yt - 1.05}]
    rect m3 -7.66 $bottom -7.19 [expr {$yt - 1.0}]
    rect m3 7.19 $bottom 7.66 [expr {$yt - 1.0}]
    return $bottom
}

# Bias resistor beside a varactor's gate rail: top end on the met3 plate tab,
# bottom end down to a met2 line at line_y
proc bias_res {x cy len line_y} {
    lassign [poly_res $x $cy $len v] top bottom
    stack m1 m3 [expr {$x - 0.3}] [lindex $top 1] [expr {$x + 0.3}] [lindex $top 3]
    rect m1 [expr {$x - 0.125}] [expr {$line_y - 0.3}] [expr {$x + 0.125}] [lindex $bottom 3]
    stack m1 m2 [expr {$x - 0.3}] [expr {$line_y - 0.3}] [expr {$x + 0.3}] [expr {$line_y + 0.3}]
}

# One slice below its top edge yt: the device pair and its substrate ring, a
# 2 by 2 group of coupling capacitors of side a on each side hanging from
# cap_top, and the bias resistors at +-res_x down to a met2 line drop um
# below the devices, which runs to the west edge as the port. Returns the
# devices' bottom, the line and both met3 plates.
proc varactor_slice {yt l nstrips ring_x ring_top cap_top a res_x len_p len_n drop port} {
    set bottom [varactor_pair $yt $l $nstrips]
    tap_ring -$ring_x [expr {$bottom - 1.1}] $ring_x [expr {$yt + $ring_top}]
    set w [expr {2 * $a + 1.2}]
    lassign [mim_group [expr {-16.0 - $w}] [expr {$cap_top - 0.2 - $w}] 2 2 $a] west_plate west_top
    lassign [mim_group 16.0 [expr {$cap_top - 0.2 - $w}] 2 2 $a] east_plate east_top
    group_to_m5 $west_top e
    group_to_m5 $east_top w
    rect m3 -16.0 $bottom -7.19 [expr {$yt - 1.0}]
    rect m3 7.19 $bottom 16.0 [expr {$yt - 1.0}]
    set line_y [expr {$bottom - $drop}]
    bias_res -$res_x [expr {$yt - 8.0}] $len_p $line_y
    bias_res $res_x [expr {$yt - 8.0}] $len_n $line_y
    rect m2 -75.0 [expr {$line_y - 0.3}] [expr {$res_x + 0.3}] [expr {$line_y + 0.3}]
    label_port $port m2 -75.0 [expr {$line_y - 0.3}] -74.4 [expr {$line_y + 0.3}]
    return [list $bottom $line_y $west_plate $east_plate]
}

# lower slice in the substrate, coupled by 4 + 4 16.4 um MIMs
lassign [varactor_slice -166.0 0.5 20 8.8 0.1 -166.0 16.4 11.5 $xrlp_len $xrln_len 1.8 vlo] \
    lo_bottom vlo_y clp_plate cln_plate

# upper slice, coupled by 4 + 4 26.8 um MIMs, in an isolated p-well on deep
# n-well; body, well ring and strips all on vtune
set hi_top -203.5
lassign [varactor_slice [expr {$hi_top - 3.0}] 1.0 26 9.4 0.7 $hi_top 26.8 14.3 $xrhp_len $xrhn_len 5.0 vhi] \
    hi_bottom vhi_y chp_plate chn_plate
set dnw_bottom [expr {$hi_bottom - 3.5}]
rect dnwell -12.5 $dnw_bottom 12.5 $hi_top
foreach {x1 y1 x2 y2} [list -12.9 [expr {$dnw_bottom - 0.4}] 12.9 [expr {$dnw_bottom + 1.5}] \
                           -12.9 [expr {$hi_top - 1.5}] 12.9 [expr {$hi_top + 0.4}] \
                           -12.9 [expr {$dnw_bottom - 0.4}] -11.0 [expr {$hi_top + 0.4}] \
                           11.0 [expr {$dnw_bottom - 0.4}] 12.9 [expr {$hi_top + 0.4}]] {
    rect nwell $x1 $y1 $x2 $y2
}
tap_ring -12.45 [expr {$dnw_bottom - 0.05}] 12.45 [expr {$hi_top - 0.05}] 0.5 nsd nsc
stack li m3 -0.6 [expr {$hi_top - 0.55}] 0.6 [expr {$hi_top + 0.05}]
stack li m3 -0.6 [expr {$hi_top - 2.8}] 0.6 [expr {$hi_top - 2.3}]

# vtune down the centre line in met3, from the lower slice to the south edge
set south [expr {min([lindex $chp_plate 1], $vhi_y - 0.3) - 1.5}]
rect m3 -0.6 $south 0.6 $lo_bottom
label_port vtune m3 -0.6 $south 0.6 [expr {$south + 0.6}]

# TANK TRUNKS AND PORTS
rect m5 -14.0 [lindex $chp_plate 1] -6.0 0.0
rect m5 6.0 [lindex $chn_plate 1] 14.0 0.0
label_port tp m5 -14.0 -2.0 -6.0 0.0
label_port tn m5 6.0 -2.0 14.0 0.0
label_port gn m5 -4.4 -2.0 -2.69 0.0
label_port gp m5 2.69 -2.0 4.4 0.0
label_port tail m5 -0.8 -2.0 0.8 0.0

# bank rails to the south edge
set mq_top [lindex $bank_rows 0 0]
rect m4 4.4 $south 5.6 [expr {$mq_top + 1.1}]
label_port vmid m4 4.4 $south 5.6 [expr {$south + 0.6}]
rect m4 -74.0 $south -73.0 [expr {$mq_top + 0.8}]
label_port vsw m4 -74.0 $south -73.0 [expr {$south + 0.6}]
set vss_top [expr {[lindex $bank_rows 0 0] + 0.9}]
set vss_bottom [expr {[lindex $bank_rows 2 2] - 0.5}]
rect m3 -58.2 $vss_bottom -57.6 $vss_top
label_port vss m3 -58.2 $vss_bottom -57.6 [expr {$vss_bottom + 0.8}]

# OUTPUT
select top cell
gds write $out_dir/vco_core.gds
save $out_dir/vco_core.mag
quit -noprompt
