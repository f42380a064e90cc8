drc off
crashbackups stop
set out [file normalize build/layout]
file mkdir $out/cells
cd $out/cells
cellname create loop1
load loop1

set pitch 0.7
set gatezone 1.4
set ports {vdd vss inp inn u1p u1n a_hi a_lo b_hi b_lo vcm bias vbp vbn clear clear_n}

proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layers x y {half 0.15}} {
    foreach layer $layers { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
}

# DEVICE DEFINITIONS
# Each definition is drawn once by the kit's generator. Its box and pin labels are read
# back from the written .mag, because findlabel needs a window.
array set defs {}
proc define {gencell params} {
    global defs out
    set key "$gencell $params"
    if {[info exists defs($key)]} { return $defs($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::$gencell probe {*}$params
    set def [instance list celldef probe]
    select cell probe
    delete
    writeall force $def
    set labels {}
    set bbox {1e9 1e9 -1e9 -1e9}
    set file [open $out/cells/$def.mag]
    set unit 0.01
    set layer ""
    foreach line [split [read $file] "\n"] {
        switch [lindex $line 0] {
            magscale { set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}] }
            << { set layer [lindex $line 1] }
            rect {
                if {$layer eq "checkpaint"} { continue }
                set values [lmap v [lrange $line 1 4] {expr {$v * $unit}}]
                lassign $bbox x1 y1 x2 y2
                lassign $values a b c d
                set bbox [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
            }
            rlabel {
                set values [lmap v [lrange $line 2 5] {expr {$v * $unit}}]
                lappend labels [lindex $line 7] [lindex $values 0] [lindex $values 1]
            }
        }
    }
    close $file
    set defs($key) [list $def $bbox $labels]
    return $defs($key)
}

proc label_at {labels name} {
    foreach {n x y} $labels { if {$n eq $name} { return [list $x $y] } }
    error "no label $name"
}

# ROW CONTENTS
# Pins are {x y net direction kind}, with y above the row's device line. Up pins are taken
# in Metal2 to the channel above, down pins in Metal4 to the channel below.

proc start_row {} {
    global row pins draws cursor spinewidth rowindex
    set row {}
    set pins {}
    set draws {}
    set cursor $spinewidth
    incr rowindex
}

proc finish_row {} {
    global rows row pins draws rowheight rowindex
    set height 0
    foreach item $row { set height [expr {max($height, [lindex $item 4])}] }
    set rowheight($rowindex) $height
    lappend rows [list $row $pins $draws $height]
}

# Transistors hang from the row's tap, which keeps every one of them within the
# latch-up distance of it. A tall PMOS gets a second tap beside it.
proc mos {type name w l d g s {gap 0.8}} {
    global row pins draws cursor rowheight rowindex
    if {$type eq "sg13_lv_pmos" && $w > 12} {
        lappend draws [list vtap $cursor]
        set cursor [expr {$cursor + 1.5}]
    }
    lassign [define $type [list w $w l $l nf 1 guard 0 topc 0 botc 1 viagate 0]] def bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set lly 0
    if {[info exists rowheight($rowindex)]} { set lly [expr {$rowheight($rowindex) - ($by2 - $by1)}] }
    set dx [expr {$cursor - $bx1}]
    set dy [expr {$lly - $by1}]
    lappend row [list $name $def $cursor $lly [expr {$by2 - $by1}]]
    foreach {pin net} [list D $d S $s] {
        lassign [label_at $labels $pin] px py
        lappend pins [list [expr {$px + $dx}] [expr {$py + $dy}] $net up sd]
    }
    lassign [label_at $labels G] px py
    lappend pins [list [expr {$px + $dx}] [expr {$py + $dy}] $g down gate]
    set cursor [expr {$cursor + $bx2 - $bx1 + $gap}]
}

proc tap {net} {
    global pins cursor
    lappend pins [list [expr {$cursor + 0.5}] tap $net up tap]
    set cursor [expr {$cursor + 1.4}]
}

proc group {kind net body} {
    global cursor draws
    set x1 $cursor
    tap $net
    uplevel 1 $body
    lappend draws [list well $kind $x1 $cursor]
    set cursor [expr {$cursor + 2.5}]
}

# Interleaved rppd segments. Legs alternate, and each leg is a series chain that turns
# at the ends. One leg's links run on the contacts, the other's 1.2 um beyond them.
proc resistors {name w l count legs} {
    global row pins draws cursor
    lassign [define rppd [list w $w l $l nx [expr {2 * $count}] bar 0 guard 0 vias 0]] def bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set dx [expr {$cursor - $bx1}]
    set dy [expr {-$by1}]
    lappend row [list $name $def $cursor 0 [expr {$by2 - $by1}]]
    set spots {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lassign [label_at $labels R1_$i] tx ty
        lassign [label_at $labels R2_$i] bx by
        lappend spots [list [expr {$tx + $dx}] [expr {$ty + $dy}] [expr {$by + $dy}]]
    }
    foreach leg {0 1} {
        lassign [lindex $legs $leg] first last
        set top [lindex $spots $leg]
        lappend pins [list [lindex $top 0] [lindex $top 1] $first up res]
        set top [lindex $spots [expr {2 * ($count - 1) + $leg}]]
        lappend pins [list [lindex $top 0] [lindex $top 1] $last up res]
        for {set k 0} {$k < $count - 1} {incr k} {
            set a [lindex $spots [expr {2 * $k + $leg}]]
            set b [lindex $spots [expr {2 * $k + 2 + $leg}]]
            set end [expr {$k % 2 == 0 ? 2 : 1}]
            lappend draws [list link $leg [lindex $a 0] [lindex $b 0] [lindex $a $end] [expr {$end == 1 ? 1 : -1}]]
        }
    }
    set cursor [expr {$cursor + $bx2 - $bx1 + 2.0}]
}

proc single_resistor {name w l top bottom} {
    global row pins cursor
    lassign [define rppd [list w $w l $l nx 1 bar 0 guard 0 vias 0]] def bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set dx [expr {$cursor - $bx1}]
    set dy [expr {-$by1}]
    lappend row [list $name $def $cursor 0 [expr {$by2 - $by1}]]
    lassign [label_at $labels R1] x y
    lappend pins [list [expr {$x + $dx}] [expr {$y + $dy}] $top up res]
    lassign [label_at $labels R2] x y
    lappend pins [list [expr {$x + $dx}] [expr {$y + $dy}] $bottom down res]
    set cursor [expr {$cursor + $bx2 - $bx1 + 2.0}]
}

# Unit MIM columns. Leg P is joined above the array and leg N below it, the bottom plates
# in Metal5 and the top plates in TopMetal1. Both buses span the whole array and leave on
# its left, so that the legs see the same wiring.
set busroom 7.0
proc capacitors {name side ny pattern nets} {
    global row pins draws cursor busroom
    lassign [define cap_cmim [list w $side l $side nx 1 ny $ny]] def bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1}]
    set dy [expr {$busroom - $by1}]
    set x [expr {$cursor + 6.5}]
    set centers {}
    set i 0
    foreach leg [split $pattern ""] {
        set dx [expr {$x - $bx1}]
        lappend row [list ${name}_$i $def $x $busroom [expr {$by2 - $by1 + 2 * $busroom}]]
        lappend centers [list $leg $dx]
        set x [expr {$x + $width + 1.5}]
        incr i
    }
    set top [expr {$by2 + $dy}]
    set bottom [expr {$by1 + $dy}]
    set left [expr {[lindex $centers 0 1] - $width / 2 - 1.5}]
    set far [expr {$left - 3.5}]
    set extent [list [expr {$far - 1.0}] [lindex $centers end 1]]
    foreach leg {P N} net [lrange $nets 0 1] bnet [lrange $nets 2 3] sign {1 -1} dir {up down} {
        set xs {}
        foreach c $centers { if {[lindex $c 0] eq $leg} { lappend xs [lindex $c 1] } }
        set edge [expr {$sign > 0 ? $top : $bottom}]
        lappend draws [list capbus $sign $edge $xs $far $extent]
        lappend pins [list $left [expr {$edge + $sign * 2.0}] $bnet $dir cap5]
        lappend pins [list $far [expr {$edge + $sign * 5.0}] $net $dir cap6]
    }
    set cursor [expr {$x + 6.0}]
}

# FLOORPLAN
set spinewidth 0

proc build_rows {} {
    global rows rowindex
    set rows {}
    set rowindex 0

    # DAC current sources
    # Each element is two series halves, so that A and B sit in common centroid with the
    # width of the bias diode's fingers kept.
    start_row
    group n vss {
        mos sg13_lv_nmos dn0 4 20 vss vss vss
        mos sg13_lv_nmos an1 4 20 xa_nd vbn xa_mn
        mos sg13_lv_nmos bn1 4 20 xb_nd vbn xb_mn
        mos sg13_lv_nmos bn2 4 20 xb_mn vbn vss
        mos sg13_lv_nmos an2 4 20 xa_mn vbn vss
        mos sg13_lv_nmos dn1 4 20 vss vss vss
    }
    finish_row

    start_row
    group p vdd {
        mos sg13_lv_pmos dp0 10 20 vdd vdd vdd
        mos sg13_lv_pmos ap1 10 20 xa_pd vbp xa_mp
        mos sg13_lv_pmos bp1 10 20 xb_pd vbp xb_mp
        mos sg13_lv_pmos bp2 10 20 xb_mp vbp vdd
        mos sg13_lv_pmos ap2 10 20 xa_mp vbp vdd
        mos sg13_lv_pmos dp1 10 20 vdd vdd vdd
    }
    finish_row

    # Opamp NMOS and reset switches, input pair ABBA between dummies
    start_row
    group n vss {
        mos sg13_lv_nmos xop_mb 5 4 bias bias vss
        mos sg13_lv_nmos xop_mt 15 4 xop_tail bias vss
        mos sg13_lv_nmos xop_m8 9.4 4 xop_ct bias vss
        mos sg13_lv_nmos xop_d0 15 3 vss vss vss
        mos sg13_lv_nmos xop_m1a 15 3 xop_xp sp xop_tail
        mos sg13_lv_nmos xop_m2a 15 3 xop_xn sn xop_tail
        mos sg13_lv_nmos xop_m2b 15 3 xop_xn sn xop_tail
        mos sg13_lv_nmos xop_m1b 15 3 xop_xp sp xop_tail
        mos sg13_lv_nmos xop_d1 15 3 vss vss vss
        mos sg13_lv_nmos xop_m7p 18.4 4 u1p bias vss
        mos sg13_lv_nmos xop_m7n 18.4 4 u1n bias vss
        mos sg13_lv_nmos xop_m9 10 1 xop_cmc xop_cms xop_ct
        mos sg13_lv_nmos xop_m10 10 1 xop_cmd vcm xop_ct
        mos sg13_lv_nmos snp 4 0.13 sp clear u1n
        mos sg13_lv_nmos snn 4 0.13 sn clear u1p
    }
    finish_row

    # Opamp PMOS, reset switches and the DAC logic PMOS
    start_row
    group p vdd {
        mos sg13_lv_pmos xop_m3 4 2 xop_xp xop_cmc vdd
        mos sg13_lv_pmos xop_m4 4 2 xop_xn xop_cmc vdd
        mos sg13_lv_pmos xop_m11 2 2 xop_cmc xop_cmc vdd
        mos sg13_lv_pmos xop_m12 2 2 xop_cmd xop_cmd vdd
        mos sg13_lv_pmos xop_m6p 20 0.5 u1p xop_xp vdd
        mos sg13_lv_pmos xop_m6n 20 0.5 u1n xop_xn vdd
        mos sg13_lv_pmos spp 8 0.13 sp clear_n u1n
        mos sg13_lv_pmos spn 8 0.13 sn clear_n u1p
        foreach cell {a b} {
            set p x${cell}_
            mos sg13_lv_pmos ${p}ihp 1 0.13 ${p}hn ${cell}_hi vdd
            mos sg13_lv_pmos ${p}ilp 1 0.13 ${p}ln ${cell}_lo vdd
            mos sg13_lv_pmos ${p}nzc 2.5 0.13 ${p}zs ${cell}_hi vdd
            mos sg13_lv_pmos ${p}nzd 2.5 0.13 ${p}z ${cell}_lo ${p}zs
            mos sg13_lv_pmos ${p}ihbp 1 0.13 ${p}h ${p}hn vdd
            mos sg13_lv_pmos ${p}ilbp 1 0.13 ${p}l ${p}ln vdd
            mos sg13_lv_pmos ${p}izp 3 0.13 ${p}zb ${p}z vdd
            mos sg13_lv_pmos ${p}ihpp 1 0.13 ${p}hb ${p}h vdd
            mos sg13_lv_pmos ${p}ilpp 1 0.13 ${p}lb ${p}l vdd
        }
    }
    finish_row

    # DAC logic NMOS
    start_row
    group n vss {
        foreach cell {a b} {
            set p x${cell}_
            mos sg13_lv_nmos ${p}ihn 0.5 0.13 ${p}hn ${cell}_hi vss
            mos sg13_lv_nmos ${p}iln 0.5 0.13 ${p}ln ${cell}_lo vss
            mos sg13_lv_nmos ${p}nza 0.5 0.13 ${p}z ${cell}_hi vss
            mos sg13_lv_nmos ${p}nzb 0.5 0.13 ${p}z ${cell}_lo vss
            mos sg13_lv_nmos ${p}ihbn 0.5 0.13 ${p}h ${p}hn vss
            mos sg13_lv_nmos ${p}ilbn 0.5 0.13 ${p}l ${p}ln vss
            mos sg13_lv_nmos ${p}izn 1.5 0.13 ${p}zb ${p}z vss
            mos sg13_lv_nmos ${p}ihpn 0.5 0.13 ${p}hb ${p}h vss
            mos sg13_lv_nmos ${p}ilpn 0.5 0.13 ${p}lb ${p}l vss
        }
    }
    finish_row

    # DAC switches, NMOS, then the PMOS in wells on pd
    # A row of their own: the channel above them carries nd, pd, sp, sn and vcm only, so no
    # logic net runs beside nd or pd. A logic edge that couples into nd or pd lands on sp or
    # sn by the code's sign, and an h-side coupling unequal to its l-side mirror parts the
    # charge of +1 and -1 pulses (doc/notes/layout.md).
    start_row
    group n vss {
        foreach cell {a b} {
            set p x${cell}_
            mos sg13_lv_nmos ${p}snp 1 0.13 sp ${p}h ${p}nd
            mos sg13_lv_nmos ${p}snn 1 0.13 sn ${p}l ${p}nd
            mos sg13_lv_nmos ${p}snz 1 0.13 vcm ${p}z ${p}nd
        }
    }
    foreach cell {a b} {
        set p x${cell}_
        group p ${p}pd {
            mos sg13_lv_pmos ${p}spn 3 0.13 sn ${p}hb ${p}pd
            mos sg13_lv_pmos ${p}spp 3 0.13 sp ${p}lb ${p}pd
            mos sg13_lv_pmos ${p}spz 3 0.13 vcm ${p}zb ${p}pd
        }
    }
    finish_row

    # Integrating capacitors, legs interleaved PNNP PNNP
    # The row sits between the DAC switches and the resistors, so that the channels on both
    # sides carry sp, sn, u1p and u1n and the trunks of the two legs end at the same height.
    # The sn leg is joined above the array and the sp leg below it, because this way round
    # the extracted loads of sp and sn came out within 4 fF of each other.
    start_row
    capacitors c1 17.76 4 PNNPPNNP {sn sp u1p u1n}
    finish_row

    # Resistors and the opamp capacitors
    start_row
    resistors rin 0.5 29.28 6 {{inp sp} {inn sn}}
    # Rzn is drawn upside down and the Cc column joined above is the n side's, so that each
    # of xop_xp, xop_xn, xop_zp and xop_zn lies in one channel, with the p side's nets below
    # the row and the n side's above it in mirrored places.
    single_resistor xop_rzp 1 15 xop_xp xop_zp
    single_resistor xop_rzn 1 15 xop_zn xop_xn
    resistors rs 0.5 58.74 20 {{u1p xop_cms} {u1n xop_cms}}
    capacitors cc 15.77 4 PN {xop_zn xop_zp u1n u1p}
    capacitors cs 11.5 1 PN {u1p u1n xop_cms xop_cms}
    finish_row
}

# CHANNELS AND SPINE
# A first pass finds the nets that need a trunk, so the spine width is known before
# the rows are placed for good.
build_rows
set trunknets {}
array set netrows {}
set r 0
foreach item $rows {
    foreach pin [lindex $item 1] {
        lassign $pin x y net dir
        set channel [expr {$dir eq "up" ? $r + 1 : $r}]
        lappend netrows($net) $channel
    }
    incr r
}
foreach net [lsort [array names netrows]] {
    if {[llength [lsort -unique $netrows($net)]] > 1 || [lsearch $ports $net] >= 0} {
        lappend trunknets $net
    }
}

# The loop's nets and opamp1's are mirrored between the supply trunks, with the CMFB sense
# between the legs. Tracks keep the trunk order, so the two legs have mirrored neighbours on
# the spine and in every channel. The DAC elements' nd and pd come first, between static
# lines, so that no logic trunk or track runs beside them or crosses them. The DAC logic
# follows with every net of the +1 path on one side of the zero-state nets and every net of
# the -1 path on the other: a +1 net beside a -1 net moves one edge and not its mirror, and
# so parts the charge of +1 and -1 pulses (doc/notes/layout.md).
set quiet {xa_nd xa_pd vbn xb_nd xb_pd vbp xop_cmc xop_cmd vcm bias clear clear_n}
set logic {xb_hb xb_h xb_hn b_hi xa_hb xa_h xa_hn a_hi xa_z xa_zb xb_z xb_zb a_lo xa_ln xa_l xa_lb b_lo xb_ln xb_l xb_lb}
set mirrored {vss xop_zn xop_xn u1n sp inp xop_cms inn sn u1p xop_xp xop_zp vdd}
set pattern "^([join [concat $quiet $logic $mirrored] |])\$"
set trunknets [concat $quiet [lsearch -all -inline -not -regexp $trunknets $pattern] $logic $mirrored]
set spinewidth [expr {([llength $trunknets] + 1) * $pitch + 1.0}]
array set trunkx {}
set i 0
foreach net $trunknets {
    set trunkx($net) [expr {0.5 + $i * $pitch}]
    incr i
}
build_rows

set nrows [llength $rows]
array set tracks {}
set channelheight {}
for {set c 0} {$c <= $nrows} {incr c} {
    set spans {}
    array unset span
    array set span {}
    foreach r [list [expr {$c - 1}] $c] dir {up down} {
        if {$r < 0 || $r >= $nrows} { continue }
        foreach pin [lindex $rows $r 1] {
            lassign $pin x y net pdir
            if {$pdir ne $dir} { continue }
            if {![info exists span($net)]} { set span($net) [list $x $x] }
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
    }
    foreach net [array names span] {
        lassign $span($net) a b
        if {[info exists trunkx($net)]} { set a $trunkx($net) }
        if {$b - $a < 0.6} { set b [expr {$a + 0.6}] }
        lappend spans [list $net $a $b]
    }
    set ends {}
    foreach s [lsort -real -index 1 $spans] {
        lassign $s net a b
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $a - 1.0} { incr t }
        if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
        set tracks($c,$net) [list $t $a $b]
    }
    lappend channelheight [expr {([llength $ends] + 1) * $pitch}]
}

# PLACEMENT
set y 0
set rowy {}
set channely {}
for {set c 0} {$c <= $nrows} {incr c} {
    lappend channely $y
    set y [expr {$y + [lindex $channelheight $c]}]
    if {$c < $nrows} {
        lappend rowy $y
        set y [expr {$y + $gatezone + [lindex $rows $c 3] + 2.0}]
    }
}
set top $y

proc tracky {c net} {
    global tracks channely pitch
    return [expr {[lindex $channely $c] + ([lindex $tracks($c,$net) 0] + 1) * $pitch}]
}

for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rows $r] row pins draws height
    set base [expr {[lindex $rowy $r] + $gatezone}]
    set taplevel [expr {$base + $height + 0.6}]
    foreach item $row {
        lassign $item name def llx lly
        set lly [expr {$base + $lly}]
        box position [snap $llx]um [snap $lly]um
        getcell $def
        identify $name

        # getcell lands some MIM columns off the box, so every instance is moved by its measured box
        lassign [select bbox] x1 y1
        set shift [expr {$llx - $x1}]
        if {abs($shift) > 0.001} { move [expr {$shift > 0 ? "e" : "w"}] [snap [expr {abs($shift)}]]um }
        set shift [expr {$lly - $y1}]
        if {abs($shift) > 0.001} { move [expr {$shift > 0 ? "n" : "s"}] [snap [expr {abs($shift)}]]um }
    }
    foreach item $draws {
        switch [lindex $item 0] {
            well {
                lassign $item - kind x1 x2
                if {$kind eq "n"} {
                    rect psd $x1 $taplevel $x2 [expr {$taplevel + 0.8}]
                    rect psc [expr {$x1 + 0.2}] [expr {$taplevel + 0.22}] [expr {$x2 - 0.2}] [expr {$taplevel + 0.58}]
                } else {
                    rect nwell [expr {$x1 - 0.4}] [expr {$base - 0.3}] [expr {$x2 + 0.4}] [expr {$taplevel + 1.2}]
                    rect nsd $x1 $taplevel $x2 [expr {$taplevel + 0.8}]
                    rect nsc [expr {$x1 + 0.2}] [expr {$taplevel + 0.22}] [expr {$x2 - 0.2}] [expr {$taplevel + 0.58}]
                }
            }
            vtap {
                set x [lindex $item 1]
                rect nsd $x $base [expr {$x + 0.7}] [expr {$taplevel + 0.8}]
                rect nsc [expr {$x + 0.17}] [expr {$base + 0.3}] [expr {$x + 0.53}] [expr {$taplevel + 0.5}]
            }
            link {
                lassign $item - leg xa xb yc sign
                set yc [expr {$base + $yc}]
                if {$leg == 0} {
                    square via1 $xa $yc
                    square via1 $xb $yc
                    rect metal2 $xa [expr {$yc - 0.15}] $xb [expr {$yc + 0.15}]
                } else {
                    set yo [expr {$yc + $sign * 1.2}]
                    foreach x [list $xa $xb] {
                        rect metal1 [expr {$x - 0.1}] [expr {min($yc, $yo)}] [expr {$x + 0.1}] [expr {max($yc, $yo)}]
                        square via1 $x $yo
                    }
                    rect metal2 $xa [expr {$yo - 0.15}] $xb [expr {$yo + 0.15}]
                }
            }
            capbus {
                lassign $item - sign edge xs far extent
                lassign $extent x1 x2
                set edge [expr {$base + $edge}]
                set y5 [expr {$edge + $sign * 2.0}]
                set y6 [expr {$edge + $sign * 5.0}]
                set inner [expr {$edge - $sign * 1.5}]
                foreach x $xs {
                    rect metal5 [expr {$x - 0.5}] [expr {min($inner, $y5)}] [expr {$x + 0.5}] [expr {max($inner, $y5)}]
                    rect metal6 [expr {$x - 0.82}] [expr {min($inner, $y6)}] [expr {$x + 0.82}] [expr {max($inner, $y6)}]
                }
                rect metal5 $x1 [expr {$y5 - 0.5}] [expr {$x2 + 0.5}] [expr {$y5 + 0.5}]
                rect metal6 $x1 [expr {$y6 - 1.0}] [expr {$x2 + 1.0}] [expr {$y6 + 1.0}]
                square via5 $far $y6 0.45
            }
        }
    }
    foreach pin $pins {
        lassign $pin x py net dir kind
        if {$py eq "tap"} { set py [expr {$taplevel + 0.4}] } else { set py [expr {$base + $py}] }
        switch $kind {
            tap { square via1 $x $py }
            res { if {$dir eq "down"} { square {via1 via2 via3} $x $py 0.2 } else { square via1 $x $py } }
            gate {
                rect metal1 [expr {$x - 0.15}] [expr {$py - 0.9}] [expr {$x + 0.15}] $py
                set py [expr {$py - 0.75}]
                square {via1 via2 via3} $x $py 0.2
            }
            cap5 { if {$dir eq "up"} { square {via4 via3 via2} $x $py 0.2 } else { square via4 $x $py 0.2 } }
            cap6 {
                square via5 $x $py 0.45
                if {$dir eq "up"} { square {via4 via3 via2} $x $py 0.2 } else { square via4 $x $py 0.2 }
            }
        }
        if {$dir eq "up"} {
            set ty [tracky [expr {$r + 1}] $net]
            rect metal2 [expr {$x - 0.12}] $py [expr {$x + 0.12}] [expr {$ty + 0.15}]
            square via2 $x $ty
        } else {
            set ty [tracky $r $net]
            rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] $py
            square via3 $x $ty
        }
    }
}

# TRACKS AND TRUNKS
array set trunkspan {}
foreach key [array names tracks] {
    lassign [split $key ,] c net
    lassign $tracks($key) t a b
    set ty [tracky $c $net]
    rect metal3 [expr {$a - 0.15}] [expr {$ty - 0.15}] [expr {$b + 0.15}] [expr {$ty + 0.15}]
    if {[info exists trunkx($net)]} {
        square via2 $trunkx($net) $ty
        if {![info exists trunkspan($net)]} { set trunkspan($net) [list $ty $ty] }
        lassign $trunkspan($net) lo hi
        set trunkspan($net) [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
    }
}
foreach net $trunknets {
    lassign $trunkspan($net) lo hi
    set hi [expr {max($hi, $lo + 0.6)}]
    rect metal2 [expr {$trunkx($net) - 0.15}] [expr {$lo - 0.15}] [expr {$trunkx($net) + 0.15}] [expr {$hi + 0.15}]
}

# PORTS
set index 1
foreach net $ports {
    lassign $trunkspan($net) lo hi
    set x $trunkx($net)
    box values [snap [expr {$x - 0.15}]]um [snap [expr {$lo - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$lo + 0.15}]]um
    label $net c metal2
    port make $index
    incr index
}

select top cell
puts "loop1 box: [select bbox] um"
gds write $out/loop1_magic.gds
quit -noprompt
