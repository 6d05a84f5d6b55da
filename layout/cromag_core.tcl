# cromag_core in Magic, from the kit's SG13G2 device generators (make layout)

# Drawing helpers, in um on the 5 nm grid. Wires are 0.3 um wide: m2 runs
# vertically, m3 horizontally, m4 in the spine and m5 across to the buffers.
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc via {level x y {lower 0.15} {upper 0.15}} {
    rect m$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    rect m[expr {$level + 1}] [expr {$x - $upper}] [expr {$y - $upper}] [expr {$x + $upper}] [expr {$y + $upper}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via stack; the metals between its ends are widened to their minimum area.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y [expr {$level > $from ? 0.2 : 0.15}] [expr {$level + 1 < $to ? 0.2 : 0.15}]
    }
}

# Tap strip: diffusion, one row of contacts and metal 1 along its length.
# Where strips cross, the contacts of one stop 0.5 um short of the other's.
proc tap {kind x1 y1 x2 y2 {inset 0.1}} {
    lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + $inset}] [expr {$y - 0.08}] [expr {$x2 - $inset}] [expr {$y + 0.08}]
        rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + $inset}] [expr {$x + 0.08}] [expr {$y2 - $inset}]
        rect m1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
}

# Guard ring on the centre line x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    tap $kind [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    tap $kind [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}] 0.5
    tap $kind [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}] 0.5
}

# One cell for each device size, drawn by the kit's generator
proc device {name type parameters {mend {}}} {
    load $name -silent
    box values 0 0 0 0
    # The snake resistor pops two boxes more than it pushes.
    if {[dict exists $parameters snake]} {
        pushbox
        pushbox
    }
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $parameters]
    eval $mend
    save $name
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
}

# Spine: one m4 trunk for each net shared by the blocks, left of them all.
# Buses (m3) and links (m5) end on their trunk; trunks are drawn last.
set spine {vss vdd vbn vbp vcn vcp tail d1 d2 ref_mid feed_mid tail_mid diode_mid ibp_mid ibn_mid}
proc trunk {net} { return [expr {0.45 + 0.6 * [lsearch -exact $::spine $net]}] }

proc bus {net y x2} {
    wire m3 [trunk $net] $y $x2 $y
    via 3 [trunk $net] $y
    lappend ::reach($net) $y
}

proc link {net y x2} {
    wire m5 [trunk $net] $y $x2 $y
    via 4 [trunk $net] $y
    via 4 $x2 $y
    lappend ::reach($net) $y
}

# Group centroids of an array, which must all fall on its centre
proc check_centroids {name rows} {
    set centre_x [expr {([string length [lindex $rows 0]] - 1) / 2.0}]
    set centre_y [expr {([llength $rows] - 1) / 2.0}]
    set row 0
    foreach units $rows {
        for {set column 0} {$column < [string length $units]} {incr column} {
            set group [string index $units $column]
            incr count($group)
            set sum_x($group) [expr {[info exists sum_x($group)] ? $sum_x($group) + $column : $column}]
            set sum_y($group) [expr {[info exists sum_y($group)] ? $sum_y($group) + $row : $row}]
        }
        incr row
    }
    foreach group [array names count] {
        set x [expr {$sum_x($group) / double($count($group))}]
        set y [expr {$sum_y($group) / double($count($group))}]
        if {abs($x - $centre_x) > 1e-9 || abs($y - $centre_y) > 1e-9} {
            error "$name group $group has its centroid at ($x, $y), not at the centre"
        }
    }
}

# Devices
device n_mirror sg13_lv_nmos {w 7 l 7 topc 0 botc 1 viagate 0 doports 0}
device n_cascode sg13_lv_nmos {w 1 l 0.5 topc 1 botc 0 viagate 0 doports 0}
device p_mirror sg13_lv_pmos {w 6 l 6 topc 0 botc 1 viagate 0 doports 0}
device p_cascode sg13_lv_pmos {w 10 l 1 topc 1 botc 0 viagate 0 doports 0}
device r_input rppd {w 1 l 10 bar 0 guard 0 doports 0}

# Buffer section, sizes as in the schematic; MBUF's 40 um is drawn as four
# fingers. MLOAD and MRETURN are the same device.
set buffer_size {w 10 l 2 nf 4}
set boost_size {w 3 l 4}
set load_size {w 1 l 4}
set ccomp_size {w 10 l 10}
device n_buffer sg13_lv_nmos [dict merge $buffer_size {topc 0 botc 1 viagate 0 doports 0}]
device n_boost sg13_lv_nmos [dict merge $boost_size {topc 0 botc 1 viagate 0 doports 0}]
device p_load sg13_lv_pmos [dict merge $load_size {topc 1 botc 0 viagate 0 doports 0}]
device c_compensation cap_cmim [dict merge $ccomp_size {guard 0 doports 0}]

# Degeneration resistor, 11 fingers 0.98 um apart, with its end contacts
# res_reach either side of its centre. The generator's l includes a finger's two
# bends, so 21 um gives straight runs of 20 um, the schematic's l. The snake
# generator leaves out the poly between the last finger and its end contact,
# so it is painted here.
set res_length 21.0
set res_fingers 11
set res_reach [expr {($res_fingers - 1) * 0.98 / 2}]
set res_end [expr {$res_length / 2 + 0.48}]
set res_half [expr {$res_length / 2 + 0.63}]
device r_degeneration rppd [list w 0.5 l $res_length nx $res_fingers snake 1 bar 0 guard 0 doports 0] \
    [list rect poly [expr {$res_reach - 0.25}] [expr {$res_length / 2 + 0.2}] [expr {$res_reach + 0.25}] $res_end]

load cromag_core
box values 0 0 0 0

# NMOS mirror: 3 rows of 15 units between end dummies. R is the reference
# (4 units), F the feed (5), T the tail (33) and X an inner dummy. Every group
# has its centroid at the centre of the array.
set nmos_rows {
    TTTFTTRTRTTFTTX
    XTTTTTTFTTTTTTT
    TTTFTTRXRTTFTTT
}
check_centroids nmos $nmos_rows
set nmos_mid {R ref_mid F feed_mid T tail_mid}
set nmos_drain {R vbn F vbp T tail}

set nmos_pitch 8.6
set nmos_x0 16.0
set nmos_right [expr {$nmos_x0 + 16 * $nmos_pitch + 3.84 + 1.0}]
set nmos_bus_end [expr {$nmos_x0 + 16 * $nmos_pitch + 4.0}]

set row 0
foreach units $nmos_rows {
    # main row at ym, cascodes at yc, taps at ym - 5 and yc + 4
    set ym [expr {5.5 + 15.9 * $row}]
    set yc [expr {$ym + 6.9}]
    set bus_y [dict create vbn_gate [expr {$ym - 4.3}] ref_mid [expr {$ym + 4.4}] \
        feed_mid [expr {$ym + 5.0}] tail_mid [expr {$ym + 5.6}] vcn [expr {$yc + 1.4}] \
        vbn [expr {$yc + 2.0}] vbp [expr {$yc + 2.6}] tail [expr {$yc + 3.2}]]
    tap p 10.3 [expr {$ym - 5.2}] [expr {$nmos_right + 0.2}] [expr {$ym - 4.8}] 0.5
    stack 10.5 [expr {$ym - 5.0}] 1 3
    bus vss [expr {$ym - 5.0}] 10.5
    dict for {net y} $bus_y {
        bus [expr {$net eq "vbn_gate" ? "vbn" : $net}] $y $nmos_bus_end
    }

    set column 0
    foreach group [split "-${units}-" ""] {
        set x [expr {$nmos_x0 + $nmos_pitch * $column}]
        set xc [expr {$x - 4.13}]
        place n_mirror $x $ym
        place n_cascode $xc $yc
        wire m2 [expr {$x - 3.69}] [expr {$ym + 3.565}] [expr {$x - 3.69}] [expr {$yc - 0.565}]
        if {$group in {- X}} {
            # dummy: every terminal on vss
            rect m1 [expr {$x - 3.84}] [expr {$ym - 5.0}] [expr {$x + 3.84}] [expr {$ym - 3.33}]
            rect m1 [expr {$xc - 0.59}] [expr {$yc + 0.33}] [expr {$xc + 0.59}] [expr {$yc + 0.705}]
        } else {
            # source to the tap, gate down to vbn, drain and cascode source to the mid bus
            wire m2 [expr {$x + 3.69}] [expr {$ym - 3.375}] [expr {$x + 3.69}] [expr {$ym - 5.0}]
            via 1 [expr {$x + 3.69}] [expr {$ym - 5.0}]
            via 1 $x [expr {$ym - 3.625}]
            wire m2 $x [expr {$ym - 3.625}] $x [dict get $bus_y vbn_gate]
            via 2 $x [dict get $bus_y vbn_gate]
            via 2 [expr {$x - 3.69}] [dict get $bus_y [dict get $nmos_mid $group]]

            # cascode gate out to the right, clear of its drain, then up to vcn
            rect m1 $xc [expr {$yc + 0.545}] [expr {$xc + 1.35}] [expr {$yc + 0.705}]
            via 1 [expr {$xc + 1.2}] [expr {$yc + 0.625}]
            wire m2 [expr {$xc + 1.2}] [expr {$yc + 0.625}] [expr {$xc + 1.2}] [dict get $bus_y vcn]
            via 2 [expr {$xc + 1.2}] [dict get $bus_y vcn]
            set drain_y [dict get $bus_y [dict get $nmos_drain $group]]
            wire m2 [expr {$xc - 0.44}] [expr {$yc + 0.375}] [expr {$xc - 0.44}] $drain_y
            via 2 [expr {$xc - 0.44}] $drain_y
        }
        incr column
    }
    incr row
}

# NMOS guard ring; the row taps above are its inner bars
set nmos_top [expr {5.5 + 15.9 * 2 + 6.9 + 4.0}]
ring p 10.5 0.5 $nmos_right $nmos_top
stack 10.5 $nmos_top 1 3
bus vss $nmos_top 10.5

# PMOS mirror and its degeneration: 5 rows of 7 units between end dummies,
# each unit a column of its resistor, its mirror device and its cascode. D is
# the diode (5 units), P is Ibp (15) and N is Ibn (15), all centred.
set pmos_rows {
    PNPNPNP
    NPNDPNP
    NDPDNDN
    PNPDNNP
    PNPNPNP
}
check_centroids pmos $pmos_rows
set pmos_mid {D diode_mid P ibp_mid N ibn_mid}
set pmos_drain {D vbp P d1 N d2}

set pmos_pitch 25.0
set pmos_x0 23.5
set pmos_right 236.5

# heights above yr: substrate ring, well edge and well ring
set ring_p [expr {$res_half + 0.95}]
set well_bottom [expr {$ring_p + 0.95}]
set ring_n [expr {$well_bottom + 0.45}]
set pmos_row_pitch [expr {$ring_n + 6.255 + 11.8 + $ring_p}]

set row 0
foreach units $pmos_rows {
    # resistors at yr, cascodes at ypc, mirror devices 1 um lower at ymn
    set yr [expr {63.0 + $pmos_row_pitch * $row}]
    set ypc [expr {$yr + $ring_n + 6.255}]
    set ymn [expr {$ypc - 1.0}]
    set bus_y [dict create vdd [expr {$yr - $ring_p - 0.82}] diode_mid [expr {$ypc + 6.0}] \
        ibp_mid [expr {$ypc + 6.6}] ibn_mid [expr {$ypc + 7.2}] vbp [expr {$ypc + 7.8}] \
        d1 [expr {$ypc + 8.4}] d2 [expr {$ypc + 9.0}] vcp [expr {$ypc + 9.6}]]
    dict for {net y} $bus_y { bus $net $y $pmos_right }

    # substrate ring round the resistors, well ring round the PMOS row
    ring p 10.5 [expr {$yr - $ring_p}] $pmos_right [expr {$yr + $ring_p}]
    stack 10.5 $yr 1 3
    bus vss $yr 10.5
    rect nwell 10.05 [expr {$yr + $well_bottom}] [expr {$pmos_right + 0.45}] [expr {$ypc + 10.85}]
    ring n 10.5 [expr {$yr + $ring_n}] $pmos_right [expr {$ypc + 10.4}]
    stack 10.5 $ypc 1 3
    bus vdd $ypc 10.5

    set column 0
    foreach group [split "-${units}-" ""] {
        set x [expr {$pmos_x0 + $pmos_pitch * $column}]
        set xm [expr {$x + 8.57}]
        set xpc [expr {$x + 3.17}]
        set xtop [expr {$x + 11.76}]
        set xbottom [expr {$xtop - 2 * $res_reach}]
        place r_degeneration [expr {$xtop - $res_reach}] $yr
        place p_mirror $xm $ymn
        place p_cascode $xpc $ypc
        wire m2 [expr {$xpc + 0.69}] $ymn [expr {$xm - 3.19}] $ymn
        if {$group eq "-"} {
            # dummy: resistor ends on the substrate ring, transistors on vdd
            wire m2 $xbottom [expr {$yr - $res_end}] $xbottom [expr {$yr - $ring_p}]
            via 1 $xbottom [expr {$yr - $ring_p}]
            wire m2 $xtop [expr {$yr + $res_end}] $xtop [expr {$yr + $ring_p}]
            via 1 $xtop [expr {$yr + $ring_p}]
            rect m1 [expr {$xm - 3.34}] [expr {$yr + $ring_n}] [expr {$xm + 3.34}] [expr {$ymn - 2.83}]
            rect m1 [expr {$xpc - 0.84}] [expr {$ypc + 4.83}] [expr {$xpc + 0.84}] [expr {$ypc + 5.205}]
        } else {
            # resistor from vdd to the mirror source, whose contact is over xtop
            wire m2 $xbottom [expr {$yr - $res_end}] $xbottom [dict get $bus_y vdd]
            via 2 $xbottom [dict get $bus_y vdd]
            wire m2 $xtop [expr {$yr + $res_end}] $xtop [expr {$ymn - 2.875}]

            # gates up to vbp and vcp, drain to the mid bus, cascode drain out
            via 1 $xm [expr {$ymn - 3.125}]
            wire m2 $xm [expr {$ymn - 3.125}] $xm [dict get $bus_y vbp]
            via 2 $xm [dict get $bus_y vbp]
            set mid_y [dict get $bus_y [dict get $pmos_mid $group]]
            wire m2 [expr {$xm - 3.19}] [expr {$ymn + 3.065}] [expr {$xm - 3.19}] $mid_y
            via 2 [expr {$xm - 3.19}] $mid_y
            via 1 $xpc [expr {$ypc + 5.125}]
            wire m2 $xpc [expr {$ypc + 5.125}] $xpc [dict get $bus_y vcp]
            via 2 $xpc [dict get $bus_y vcp]
            set drain_y [dict get $bus_y [dict get $pmos_drain $group]]
            wire m2 [expr {$xpc - 0.69}] [expr {$ypc + 4.875}] [expr {$xpc - 0.69}] $drain_y
            via 2 [expr {$xpc - 0.69}] $drain_y
        }
        incr column
    }
    incr row
}

# Buffers, boosters and their loads, mirrored about the centre line xb: side 1
# (d1, outn, g1) on the left, side 2 on the right. The NMOS row sits at yb,
# the PMOS row (loads and the current return) at yp and the compensation
# capacitors at ycap. Nets shared with the arrays rise in m4 at the left and
# cross in m5 to the spine. RIN sits at the left end of the NMOS row.
# Terminal places follow the sizes above; the device places leave about 2 um
# between devices at those sizes.
proc size {device key} { return [dict get [set ::${device}_size] $key] }
proc contact_x {device} { return [expr {[size $device l] / 2.0 + 0.19}] }
set finger_pitch [expr {[size buffer l] + 0.38}]
set buffer_half [expr {[size buffer nf] * $finger_pitch / 2.0}]
set xb 200.0
set yb 12.0
set yp [expr {$yb + 11.3}]
set ycap 35.0
set offset [dict create buffer 12.5 boost 4.5 return 13.5 cap 10.0]
set sides {
    1 {mirror -1 orientation {} d d1 sense sense1 out outn g g1}
    2 {mirror 1 orientation h d d2 sense sense2 out outp g g2}
}
set buffer_bus [dict create d1 [expr {$yb - 6.0}] d2 [expr {$yb - 6.6}] \
    sense1 [expr {$yb - 7.2}] sense2 [expr {$yb - 7.2}] vbs [expr {$yb - 7.8}] \
    outn [expr {$yb + 6.0}] outp [expr {$yb + 6.0}] g1 [expr {$yb + 6.6}] g2 [expr {$yb + 6.6}] \
    vbcg [expr {$yp + 1.5}] tail [expr {$yp + 2.1}]]
set riser_x [dict create d1 165.0 d2 165.6 tail 166.2 vss 166.8 vdd 167.4 vbn 168.0]
set link_y [dict create d1 30.0 d2 31.0 tail 32.0 vss 33.0 vdd 34.0 vbn 35.0]

# rings, wells and the buses that run from the risers
ring p 163.0 [expr {$yb - 8.6}] [expr {$xb + 20.0}] [expr {$yb + 8.6}]
rect nwell [expr {$xb - 17.5}] [expr {$yb + 9.4}] [expr {$xb + 17.5}] [expr {$yp + 3.35}]
ring n [expr {$xb - 17.0}] [expr {$yb + 9.85}] [expr {$xb + 17.0}] [expr {$yp + 2.9}]
# d1 ends at MBUF1's source nearest the centre line, d2 passes under side 1
# to MBUF2's farthest source, tail ends at MRETURN[1]'s drain
set source_near [expr {[dict get $offset buffer] - $buffer_half + $finger_pitch}]
set source_far [expr {[dict get $offset buffer] + $buffer_half - $finger_pitch}]
foreach {net x2} [list d1 [expr {$xb - $source_near}] d2 [expr {$xb + $source_far}] \
        tail [expr {$xb + [dict get $offset return] + [contact_x load]}]] {
    set y [dict get $buffer_bus $net]
    wire m3 [dict get $riser_x $net] $y $x2 $y
    via 3 [dict get $riser_x $net] $y
}
stack 163.0 $yb 1 3
wire m3 [dict get $riser_x vss] $yb 163.0 $yb
via 3 [dict get $riser_x vss] $yb
stack [expr {$xb - 17.0}] $yp 1 3
wire m3 [dict get $riser_x vdd] $yp [expr {$xb - 17.0}] $yp
via 3 [dict get $riser_x vdd] $yp

# local buses, each side's span given as offsets from xb on side 2
set boost_source [expr {[dict get $offset boost] - [contact_x boost]}]
foreach {net x1 x2} [list vbs [expr {-$boost_source}] $boost_source \
        vbcg [expr {-[dict get $offset return]}] [dict get $offset return] \
        sense2 [expr {[dict get $offset boost] - 1.5}] [expr {[dict get $offset boost] + 1.5}] \
        outp [expr {[dict get $offset buffer] - $buffer_half}] [expr {[dict get $offset buffer] + $buffer_half}] \
        g2 [expr {[dict get $offset boost] + [contact_x boost]}] \
        [expr {[dict get $offset buffer] + $buffer_half - $finger_pitch / 2.0}]] {
    set y [dict get $buffer_bus $net]
    wire m3 [expr {$xb + $x1}] $y [expr {$xb + $x2}] $y
    if {$net in {sense2 outp g2}} { wire m3 [expr {$xb - $x1}] $y [expr {$xb - $x2}] $y }
}

dict for {side s} $sides {
    set mirror [dict get $s mirror]
    set orientation [dict get $s orientation]
    set bus_d [dict get $buffer_bus [dict get $s d]]
    set bus_sense [dict get $buffer_bus [dict get $s sense]]
    set bus_out [dict get $buffer_bus [dict get $s out]]
    set bus_g [dict get $buffer_bus [dict get $s g]]
    set xbuf [expr {$xb + [dict get $offset buffer] * $mirror}]
    set xboost [expr {$xb + [dict get $offset boost] * $mirror}]
    set xreturn [expr {$xb + [dict get $offset return] * $mirror}]
    set xcap [expr {$xb + [dict get $offset cap] * $mirror}]
    place n_buffer $xbuf $yb $orientation
    place n_boost $xboost $yb $orientation
    place p_load $xboost $yp $orientation
    place p_load $xreturn $yp $orientation
    place c_compensation $xcap $ycap

    # MBUF: drains (even contacts) up to the output, sources down to the drain
    # node, gates strapped in m1 and taken up to g from the outer finger
    set half_w [expr {[size buffer w] / 2.0}]
    for {set contact 0} {$contact <= [size buffer nf]} {incr contact} {
        set x [expr {$xbuf - $buffer_half + $contact * $finger_pitch}]
        if {$contact % 2 == 0} {
            wire m2 $x [expr {$yb + $half_w + 0.065}] $x $bus_out
            via 2 $x $bus_out
        } else {
            wire m2 $x [expr {$yb - $half_w + 0.125}] $x $bus_d
            via 2 $x $bus_d
        }
    }
    rect m1 [expr {$xbuf - $buffer_half + 0.21}] [expr {$yb - $half_w - 0.205}] \
        [expr {$xbuf + $buffer_half - 0.21}] [expr {$yb - $half_w - 0.045}]
    set x [expr {$xbuf + ($buffer_half - $finger_pitch / 2.0) * $mirror}]
    via 1 $x [expr {$yb - $half_w - 0.125}]
    wire m2 $x [expr {$yb - $half_w - 0.125}] $x $bus_g
    via 2 $x $bus_g

    # MBOOST: drain up to g, gate down to its sense pin, source down to vbs
    set half_w [expr {[size boost w] / 2.0}]
    set x [expr {$xboost + [contact_x boost] * $mirror}]
    wire m2 $x [expr {$yb + $half_w + 0.065}] $x $bus_g
    via 2 $x $bus_g
    via 1 $xboost [expr {$yb - $half_w - 0.125}]
    wire m2 $xboost [expr {$yb - $half_w - 0.125}] $xboost $bus_sense
    via 2 $xboost $bus_sense
    set x [expr {$xboost - [contact_x boost] * $mirror}]
    wire m2 $x [expr {$yb - $half_w + 0.125}] $x [dict get $buffer_bus vbs]
    via 2 $x [dict get $buffer_bus vbs]

    # MLOAD drain down to g, MRETURN drain up to tail; sources up to the
    # well ring, gates up to vbcg
    set half_w [expr {[size load w] / 2.0}]
    set x [expr {$xboost + [contact_x load] * $mirror}]
    wire m2 $x [expr {$yp - $half_w - 0.065}] $x $bus_g
    set x [expr {$xreturn + [contact_x load] * $mirror}]
    wire m2 $x [expr {$yp + $half_w - 0.125}] $x [dict get $buffer_bus tail]
    via 2 $x [dict get $buffer_bus tail]
    foreach xload [list $xboost $xreturn] {
        set x [expr {$xload - [contact_x load] * $mirror}]
        wire m2 $x [expr {$yp + $half_w - 0.125}] $x [expr {$yp + 2.9}]
        via 1 $x [expr {$yp + 2.9}]
        via 1 $xload [expr {$yp + $half_w + 0.125}]
        wire m2 $xload [expr {$yp + $half_w + 0.125}] $xload [dict get $buffer_bus vbcg]
        via 2 $xload [dict get $buffer_bus vbcg]
    }

    # CCOMP: top plate (TopMetal1) down to g, bottom plate on the vss link
    set ytab [expr {$ycap - [size ccomp l] / 2.0 - 2.5}]
    rect m6 [expr {$xcap - 0.82}] [expr {$ytab - 0.82}] [expr {$xcap + 0.82}] $ycap
    rect m5 [expr {$xcap - 0.41}] [expr {$ytab - 0.41}] [expr {$xcap + 0.41}] [expr {$ytab + 0.41}]
    rect via5 [expr {$xcap - 0.31}] [expr {$ytab - 0.31}] [expr {$xcap + 0.31}] [expr {$ytab + 0.31}]
    via 4 $xcap $ytab
    wire m4 $xcap $ytab $xcap $bus_g
    via 3 $xcap $bus_g
}
wire m5 [dict get $riser_x vss] [dict get $link_y vss] [expr {$xb + [dict get $offset cap]}] [dict get $link_y vss]

# RIN from ibias (below) to vbn (above)
set xr 172.0
place r_input $xr $yb
wire m2 $xr [expr {$yb + 5.28}] $xr [expr {$yb + 6.0}]
via 2 $xr [expr {$yb + 6.0}]
wire m3 [dict get $riser_x vbn] [expr {$yb + 6.0}] $xr [expr {$yb + 6.0}]
via 3 [dict get $riser_x vbn] [expr {$yb + 6.0}]
wire m2 $xr [expr {$yb - 5.28}] $xr [expr {$yb - 9.4}]

# risers and links to the spine
dict for {net x} $riser_x {
    set ends [list [dict get $link_y $net]]
    switch $net {
        vss { lappend ends $yb }
        vdd { lappend ends $yp }
        vbn { lappend ends [expr {$yb + 6.0}] }
        default { lappend ends [dict get $buffer_bus $net] }
    }
    wire m4 $x [tcl::mathfunc::min {*}$ends] $x [tcl::mathfunc::max {*}$ends]
    link $net [dict get $link_y $net] $x
}

# spine trunks
foreach net $spine {
    set x [trunk $net]
    wire m4 $x [tcl::mathfunc::min {*}$reach($net)] $x [tcl::mathfunc::max {*}$reach($net)]
}

# Ports, in the schematic's order, on metal in this cell
proc pin {name index layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make $index
    select clear
}
set index 1
foreach net {vdd vss ibias vbn vcn vcp vbcg vbs tail d1 d2 sense1 sense2 outp outn} {
    if {$net in $spine} {
        pin $net $index m4 [trunk $net] [expr {[tcl::mathfunc::min {*}$reach($net)] + 0.5}]
    } elseif {$net eq "ibias"} {
        pin $net $index m2 $xr [expr {$yb - 9.2}]
    } else {
        set x [dict get [list vbcg 0 vbs 0 sense1 [expr {-[dict get $offset boost]}] sense2 [dict get $offset boost] \
            outn [expr {-[dict get $offset buffer]}] outp [dict get $offset buffer]] $net]
        pin $net $index m3 [expr {$xb + $x}] [dict get $buffer_bus $net]
    }
    incr index
}

save cromag_core
gds write cromag_core_magic.gds
quit -noprompt
