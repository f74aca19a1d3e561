# jw_core layout

# Counts and sizes, as in xschem/jw_core.sch; the reasons for them are there
set unit_w 5
set unit_l 0.2
set n_m2 43
set n_m3 12
set n_m4 50
# Dummies at each end of the matched rows
set n_dummy 2

set m1_nf 10
set m1_l 0.15
set mc_nf 20
set mc_l 0.15
set mqd_nf 18
set mqd_l 0.2

# MQ and its cascode MQC share one row: one W, one L and equal, even counts
set mq_nf 62
set mqc_nf 62
set mq_w 5
set mq_l 0.15
set mqc_l 0.15
set m7_nf 18
set m7_w 5
set m7_l 0.3
set m5_nf 9
set m5_w 5.5
set m5_l 0.45

set rd1_w 5.73
set rd1_l 9.84
set rf_w 1.41
set rf_l 8

# Floorplan, in um: ring-to-ring gap, which holds two gate joins, and the rows' centre lines
set gap 2.5
set y_low 5.5
set y_mid 13.5
set y_top 22.1

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# Start from nothing: Magic would read old views of the same names
foreach old [glob -nocomplain *.mag jw_core.gds] { file delete $old }

# Convert to Magic's internal units of 5 nm
proc u {um} { return [expr {int(round($um * 200.0))}] }
proc um {units} { return [expr {$units / 200.0}] }

# Finger pitch of the generator, internal units; it stretches gates under 0.185 um
proc pitch {l} { return [expr {2 * int(ceil((max($l, 0.185) + 0.29) * 100 - 1e-6))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Stack vias from metal lo to metal hi over a box, with the metals around it
proc vias {x1 y1 x2 y2 lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set e [expr {$m == $lo || $m == $hi ? 12 : 10}]
        rect metal$m [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# Place a gencell centred on cx, cy (internal units)
proc place {name kind cx cy params {turn 0}} {
    set p [sky130::${kind}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$p
    select cell $name
    if {$turn} { clockwise 90 }
    lassign [instance list abutment $name] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2}]
    set dy [expr {$cy - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    set box [instance list abutment $name]
    select clear
    return $box
}

# Work out the contact nets of a row of segments {dummy N} or {NAME N GATE DRAIN SOURCE}
proc row_nets {segments start} {
    set nets {}
    set gates {}
    set dummy {}
    set end ""
    set first 1
    set lead 0
    foreach seg $segments {
        if {[lindex $seg 0] eq "dummy"} {
            if {$first} { set lead [lindex $seg 1] }
            continue
        }
        lassign $seg dev n gate drain source
        if {$end eq ""} {
            set from [expr {$start eq "drain" ? $drain : $source}]
        } elseif {$end eq $source || $end eq $drain} {
            set from $end
        } else {
            return {}
        }
        set other [expr {$from eq $source ? $drain : $source}]
        if {$end eq ""} { lappend nets $from }
        for {set i 1} {$i <= $n} {incr i} {
            lappend nets [expr {$i % 2 ? $other : $from}]
            lappend gates $gate
            lappend dummy 0
        }
        set end [lindex $nets end]
        set first 0
    }
    set trail 0
    foreach seg [lreverse $segments] {
        if {[lindex $seg 0] ne "dummy"} break
        incr trail [lindex $seg 1]
    }
    set head [lindex $nets 0]
    for {set i 0} {$i < $lead} {incr i} {
        set nets [linsert $nets 0 $head]
        set gates [linsert $gates 0 $head]
        set dummy [linsert $dummy 0 1]
    }
    for {set i 0} {$i < $trail} {incr i} {
        lappend nets $end
        lappend gates $end
        lappend dummy 1
    }
    return [list $nets $gates $dummy]
}

# Place a transistor row and keep its geometry in R(name,*).
# cov is the share of each source and drain strip that carries metal1, in percent.
proc row {name kind w l cx cy segments {cov 100}} {
    global R
    set nf 0
    foreach seg $segments { incr nf [lindex $seg 1] }
    set found [row_nets $segments source]
    if {$found eq {}} { set found [row_nets $segments drain] }
    if {$found eq {}} { error "$name: the groups need a diffusion break" }
    lassign $found nets gates dummy

    lassign [place $name $kind $cx $cy [list w $w l $l nf $nf topc 1 botc 1 guard 1 \
        viasrc $cov viadrn $cov viagate 0]] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 228) / $nf}]
    if {$pitch * $nf != $x2 - $x1 - 228} { error "$name: finger pitch not found" }
    set R($name,x1) $x1
    set R($name,x2) $x2
    set R($name,cy) $cy
    set R($name,nf) $nf
    set R($name,pitch) $pitch
    set R($name,nets) $nets
    set R($name,gates) $gates
    set R($name,dummy) $dummy
    set R($name,sd) [expr {[u $w] / 2}]
    set R($name,pad) [expr {($y2 - $y1) / 2 - 125}]
    set R($name,padw) [expr {max(29, ([u $l] - 8) / 2)}]
    set R($name,interleaved) [expr {$l < 0.26 && $nf > 1}]
    set R($name,left) [expr {$cx - $nf * $pitch / 2}]
}

proc contact_x {name k} {
    global R
    return [expr {$R($name,left) + $k * $R($name,pitch)}]
}

proc finger_x {name f} {
    global R
    return [expr {$R($name,left) + $f * $R($name,pitch) + $R($name,pitch) / 2}]
}

# Give the sides of the pads of finger f: 1 top, -1 bottom
proc pad_sides {name f} {
    global R
    if {!$R($name,interleaved)} { return {1 -1} }
    return [expr {$f % 2 ? 1 : -1}]
}

# Join every contact of net inside a band (um from the row centre) with metal2,
# from contact kfrom to kto, and at least over xa_min to xb_max
proc band {name net lo hi {kfrom 0} {kto -1} {xa_min ""} {xb_max ""}} {
    global R
    if {$kto < 0} { set kto $R($name,nf) }
    set cy $R($name,cy)
    set y1 [expr {$cy + [u $lo]}]
    set y2 [expr {$cy + [u $hi]}]
    set xs {}
    for {set k $kfrom} {$k <= $kto} {incr k} {
        if {[lindex $R($name,nets) $k] eq $net} { lappend xs [contact_x $name $k] }
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 28}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 28}]
    if {$xa_min ne ""} { set xa [expr {min($xa, $xa_min)}] }
    if {$xb_max ne ""} { set xb [expr {max($xb, $xb_max)}] }
    rect metal2 [expr {$xa - 12}] $y1 [expr {$xb + 12}] $y2
    foreach x $xs {
        rect metal1 [expr {$x - 28}] [expr {$y1 - 12}] [expr {$x + 28}] [expr {$y2 + 12}]
        rect via1 [expr {$x - 28}] $y1 [expr {$x + 28}] $y2
    }
    return [list [expr {$xa - 12}] $y1 [expr {$xb + 12}] $y2]
}

# Find the contact nearest x that is not on net, where a via2 meets no via1;
# with east set, only contacts east of x count
proc free_x {name net x {kfrom 0} {kto -1} {east 0}} {
    global R
    if {$kto < 0} { set kto $R($name,nf) }
    set best ""
    for {set k $kfrom} {$k <= $kto} {incr k} {
        if {[lindex $R($name,nets) $k] eq $net} continue
        set xk [contact_x $name $k]
        if {$east && $xk < $x} continue
        if {$best eq "" || abs($xk - $x) < abs($best - $x)} { set best $xk }
    }
    return $best
}

# Draw gate bars over the pads, one per run of fingers on one gate net, on the given sides.
# Nets in tall get a second track across the whole row, joined round both ends;
# nets in thin keep to the height of the pads.
proc gate_bars {name tall {sides {1 -1}} {thin {}}} {
    global R
    set nf $R($name,nf)
    set pad $R($name,pad)
    set padw $R($name,padw)
    set sd $R($name,sd)
    set cy $R($name,cy)
    set runs {}
    set start 0
    for {set f 1} {$f <= $nf} {incr f} {
        if {$f == $nf || [lindex $R($name,gates) $f] ne [lindex $R($name,gates) $start]
            || [lindex $R($name,dummy) $f] != [lindex $R($name,dummy) $start]} {
            lappend runs [list $start [expr {$f - 1}]]
            set start $f
        }
    }
    foreach run $runs {
        lassign $run fa fb
        set net [lindex $R($name,gates) $fa]
        set dummy [lindex $R($name,dummy) $fa]
        set high [expr {!$dummy && [lsearch $tall $net] >= 0 ? 188 : 80}]
        if {[lsearch $thin $net] >= 0} { set high 46 }
        foreach side $sides {
            set xs {}
            for {set f $fa} {$f <= $fb} {incr f} {
                if {[lsearch [pad_sides $name $f] $side] >= 0} { lappend xs [finger_x $name $f] }
            }
            if {$xs eq {}} continue
            set xa [expr {[lindex $xs 0] - $padw}]
            set xb [expr {[lindex $xs end] + $padw}]
            if {$dummy} {
                # Dummy pads join the outer end strip, which carries their net
                set k [expr {$fa == 0 ? 0 : $nf}]
                set xk [contact_x $name $k]
                if {$k == 0} { set xa [expr {$xk - 23}] } else { set xb [expr {$xk + 23}] }
                rect metal1 [expr {$xk - 23}] $cy [expr {$xk + 23}] [expr {$cy + $side * $pad}]
            }
            rect metal1 $xa [expr {$cy + $side * $pad}] $xb [expr {$cy + $side * ($pad + $high)}]
            set cw [expr {max(17, $padw - 12)}]
            foreach xp $xs {
                rect mcon [expr {$xp - $cw}] [expr {$cy + $side * ($pad + 6)}] [expr {$xp + $cw}] [expr {$cy + $side * ($pad + 40)}]
            }
        }
    }
    foreach net $tall {
        set xa [expr {$R($name,x1) - 180}]
        set xb [expr {$R($name,x2) + 180}]
        foreach side {1 -1} {
            rect metal1 $xa [expr {$cy + $side * ($pad + 108)}] $xb [expr {$cy + $side * ($pad + 188)}]
        }
        rect metal1 $xa [expr {$cy - $pad - 188}] [expr {$xa + 80}] [expr {$cy + $pad + 188}]
        rect metal1 [expr {$xb - 80}] [expr {$cy - $pad - 188}] $xb [expr {$cy + $pad + 188}]
    }
}

# Contact the guard ring on one side, y in um from the row centre, up to metal top
proc tap {name side lo hi {top 1}} {
    global R
    set x [expr {$side eq "left" ? $R($name,x1) : $R($name,x2)}]
    set y1 [expr {$R($name,cy) + [u $lo]}]
    set y2 [expr {$R($name,cy) + [u $hi]}]
    rect metal1 [expr {$x - 32}] [expr {$y1 - 12}] [expr {$x + 32}] [expr {$y2 + 12}]
    rect mcon [expr {$x - 17}] $y1 [expr {$x + 17}] $y2
    if {$top > 1} { vias [expr {$x - 28}] $y1 [expr {$x + 28}] $y2 1 $top }
    return $x
}

# Drop metal3 from a point into a band, with a via2 where the band has no via1
proc drop_to {x ytop name net lo hi} {
    global R
    set xf [free_x $name $net $x]
    set y1 [expr {$R($name,cy) + [u $lo]}]
    set y2 [expr {$R($name,cy) + [u $hi]}]
    vias [expr {$xf - 28}] $y1 [expr {$xf + 28}] $y2 2 3
    rect metal3 [expr {min($x, $xf) - 60}] [expr {$y1 - 12}] [expr {max($x, $xf) + 60}] [expr {$y2 + 12}]
    rect metal3 [expr {$x - 60}] [expr {$y1 - 12}] [expr {$x + 60}] $ytop
}

# Join the GQ pads of the MQ and MQC row in metal2, one track over the pads on each side,
# and join both tracks beyond the row's right end. The outer metal1 tracks belong to VBP.
proc pad_tracks {name net} {
    global R
    set cy $R($name,cy)
    set pad $R($name,pad)
    set xj [expr {$R($name,x2) + 220}]
    foreach side {1 -1} {
        set xs {}
        for {set f 0} {$f < $R($name,nf)} {incr f} {
            if {[lindex $R($name,dummy) $f] || [lindex $R($name,gates) $f] ne $net} continue
            if {[lsearch [pad_sides $name $f] $side] >= 0} { lappend xs [finger_x $name $f] }
        }
        set y1 [expr {$cy + $side * ($pad + 12)}]
        set y2 [expr {$cy + $side * ($pad + 68)}]
        foreach x $xs {
            rect via1 [expr {$x - 28}] $y1 [expr {$x + 28}] $y2
        }
        rect metal2 [expr {[lindex $xs 0] - 40}] $y1 [expr {$xj + 60}] $y2
    }
    rect metal2 $xj [expr {$cy - $pad - 68}] [expr {$xj + 60}] [expr {$cy + $pad + 68}]
    return $xj
}

# Raise one net in metal3 from the band of a lower row into the band of an upper row,
# with a via2 on each band where it has no via1
proc column {x net lower lo1 hi1 upper lo2 hi2} {
    global R
    set xa [free_x $lower $net $x]
    set xb [free_x $upper $net $xa]
    set ya1 [expr {$R($lower,cy) + [u $lo1]}]
    set ya2 [expr {$R($lower,cy) + [u $hi1]}]
    set yb1 [expr {$R($upper,cy) + [u $lo2]}]
    set yb2 [expr {$R($upper,cy) + [u $hi2]}]
    vias [expr {$xa - 28}] $ya1 [expr {$xa + 28}] $ya2 2 3
    vias [expr {$xb - 28}] $yb1 [expr {$xb + 28}] $yb2 2 3
    rect metal3 [expr {$xa - 60}] [expr {$ya1 - 12}] [expr {$xa + 60}] [expr {$yb2 + 12}]
    rect metal3 [expr {min($xa, $xb) - 60}] [expr {$yb1 - 12}] [expr {max($xa, $xb) + 60}] [expr {$yb2 + 12}]
}

drc off
load jw_core
units internal
snap internal

# The row is drawn in groups VDD, MQ, Y, MQC, Q, MQC, Y, MQ, VDD, so each MQ drain strip is
# also an MQC source, and the counts must match
if {$mq_nf != $mqc_nf || $mq_nf % 2 || $mq_l != $mqc_l} {
    error "MQ and MQC need equal, even finger counts and one L to share their row"
}

set x [u 1.0]

# Place RD1 upright at the left edge; a resistor cell's ring lies 113 units beside its body
# and 529 units beyond its length
set rd1_cx [expr {$x + [u $rd1_w] / 2 + 113}]
set rd1_cy [expr {[u 1.9] + [u $rd1_l] / 2 + 529}]
lassign [place rd1 sky130_fd_pr__res_high_po_5p73 $rd1_cx $rd1_cy [list w $rd1_w l $rd1_l guard 1]] rd1_x1 rd1_y1 rd1_x2 rd1_y2
set x [expr {$rd1_x2 + [u $gap]}]

# Place M1, the common gate
set m1_width [expr {$m1_nf * [pitch $m1_l] + 228}]
row m1 sky130_fd_pr__nfet_01v8 $unit_w $m1_l [expr {$x + $m1_width / 2}] [u $y_low] \
    [list [list M1 $m1_nf G1 P IN]] 50
set x [expr {$R(m1,x2) + [u $gap]}]

# Place M2 and M3 in one row: M3 grouped at the centre, M2 split round it, dummies at both ends.
# M2's left group and M3 take even counts, so the strips at both M2 and M3 boundaries are VSS
# and M3's drains (X3) share no strip with M2's (X).
set n_m2_left [expr {2 * (($n_m2 + 1) / 4)}]
set n_m2_right [expr {$n_m2 - $n_m2_left}]
set nf23 [expr {$n_m2 + $n_m3 + 2 * $n_dummy}]
set w23 [expr {$nf23 * [pitch $unit_l] + 228}]
row m23 sky130_fd_pr__nfet_01v8 $unit_w $unit_l [expr {$x + $w23 / 2}] [u $y_low] \
    [list [list dummy $n_dummy] [list M2 $n_m2_left G2 X VSS] [list M3 $n_m3 G3 X3 VSS] \
         [list M2 $n_m2_right G2 X VSS] [list dummy $n_dummy]] 50
set x [expr {$R(m23,x2) + [u $gap]}]
set centre [finger_x m23 [expr {$n_dummy + $n_m2_left + $n_m3 / 2}]]

# Place MQ and MQC interleaved in one row and one n-well, right of the VDD strip to RD1's head
set vdd_x [expr {$rd1_cx - [u 1.5]}]
set segments [list [list dummy $n_dummy] [list MQ 1 GQ Y VDD]]
for {set i 1} {$i < $mq_nf / 2} {incr i} {
    lappend segments [list MQC 2 VBP Q Y] [list MQ 2 GQ Y VDD]
}
lappend segments [list MQC 2 VBP Q Y] [list MQ 1 GQ Y VDD] [list dummy $n_dummy]
set nfq [expr {$mq_nf + $mqc_nf + 2 * $n_dummy}]
set wq [expr {$nfq * [pitch $mq_l] + 228}]
set xq [expr {$vdd_x + [u 2.7]}]
row mq sky130_fd_pr__pfet_01v8 $mq_w $mq_l [expr {$xq + $wq / 2}] [u $y_top] $segments 50

# Place M7 in its own row right of MQ and MQC, and far enough right that MC, MQD and RF
# fit in the middle row left of M5, which sits under M7
set nf7 [expr {$m7_nf + 2 * $n_dummy}]
set w7 [expr {$nf7 * [pitch $m7_l] + 228}]
set mc_width [expr {$mc_nf * [pitch $mc_l] + 228}]
set mqd_width [expr {$mqd_nf * [pitch $mqd_l] + 228}]
set m5_width [expr {$m5_nf * [pitch $m5_l] + 228}]
set rf_end [expr {$R(m23,x1) + $mc_width + $mqd_width + [u $rf_l] + 2 * 529 + 3 * [u $gap]}]
set m7_x1 [expr {max($R(mq,x2) + [u $gap], $rf_end + $m5_width / 2 - $w7 / 2)}]
row m7 sky130_fd_pr__pfet_01v8 $m7_w $m7_l [expr {$m7_x1 + $w7 / 2}] [u $y_top] \
    [list [list dummy $n_dummy] [list M7 $m7_nf G7 OUTI VDD] [list dummy $n_dummy]] 50

# Place M4 at the right end of the bottom row, under M7
set nf4 [expr {$n_m4 + 2 * $n_dummy}]
set w4 [expr {$nf4 * [pitch $unit_l] + 228}]
set m4_x2 [expr {max($R(m7,x2), $R(m23,x2) + [u $gap] + $w4)}]
row m4 sky130_fd_pr__nfet_01v8 $unit_w $unit_l [expr {$m4_x2 - $w4 / 2}] [u $y_low] \
    [list [list dummy $n_dummy] [list M4 $n_m4 G4 OUTI VSS] [list dummy $n_dummy]]

# Place M5 between M4 and M7
set m5_cx [expr {($R(m7,x1) + $R(m7,x2)) / 2}]
row m5 sky130_fd_pr__nfet_01v8 $m5_w $m5_l $m5_cx [u $y_mid] [list [list M5 $m5_nf G5 VDD OUTI]]

# Place MC over the left part of the M2 and M3 row, clear of the M3 gate column
row mc sky130_fd_pr__nfet_01v8 $unit_w $mc_l [expr {$R(m23,x1) + $mc_width / 2}] [u $y_mid] \
    [list [list MC $mc_nf VBC Q X]] 50
if {$R(mc,x2) + [u 1.0] > $centre} { error "MC reaches the M3 gate column" }

# Place MQD, the tapped diode at Q, right of MC
row mqd sky130_fd_pr__nfet_01v8 $unit_w $mqd_l [expr {$R(mc,x2) + [u $gap] + $mqd_width / 2}] [u $y_mid] \
    [list [list MQD $mqd_nf QG Q VSS]] 50

# Lay RF between MQD and M5, its Q end at MQD's Q band
set rf_cy [expr {[u $y_mid] + [u 0.75]}]
set rf_cx [expr {$R(mqd,x2) + [u $gap] + [u $rf_l] / 2 + 529}]
lassign [place rf sky130_fd_pr__res_high_po_1p41 $rf_cx $rf_cy [list w $rf_w l $rf_l guard 1] 1] rf_x1 rf_y1 rf_x2 rf_y2
if {$rf_x2 + [u $gap] > $R(m5,x1)} { error "RF runs into M5" }

# Strap the gates
gate_bars m1 {G1}
gate_bars m23 {G2} {1 -1} {G3}
gate_bars m4 {G4}
gate_bars mc {VBC}
gate_bars mqd {QG}
gate_bars m5 {} {1}
gate_bars mq {VBP}
gate_bars m7 {} {1}
set gq_x [pad_tracks mq GQ]

# Join sources and drains in bands
band m1 IN 0.35 1.15
set p_band [band m1 P -1.15 -0.35]
band m23 X 0.35 1.15
band m23 VSS -1.15 -0.35 0 -1 [expr {$R(m23,x1) - 40}] [expr {$R(m23,x2) + 40}]

# Join X3, M3's drains, in a band beyond the X band, over M3's strips only.
# Metal1 covers only the middle half of each strip, so the X3 strips get metal1 up to the band.
set x3_band [band m23 X3 1.45 2.25]
foreach k [lsearch -all $R(m23,nets) X3] {
    set xk [contact_x m23 $k]
    rect metal1 [expr {$xk - 28}] [expr {$R(m23,cy) + [u 1.0]}] [expr {$xk + 28}] [expr {$R(m23,cy) + [u 1.45]}]
}
band m4 OUTI 0.35 2.25
band m4 VSS -1.15 -0.35 0 -1 [expr {$R(m4,x1) - 40}] [expr {$R(m4,x2) + 40}]
band mc Q 0.35 1.15
band mc X -1.15 -0.35
set qd_band [band mqd Q 0.35 1.15]
band mqd VSS -1.15 -0.35 0 -1 "" [expr {$R(mqd,x2) + 40}]
band m5 VDD 0.35 2.5
band m5 OUTI -2.5 -0.35
set vdd_band [band mq VDD 0.35 1.15 0 -1 [expr {$R(mq,x1) - 40}] [expr {$R(mq,x2) + 40}]]
# Y carries no current along the row, since every Y strip feeds its own MQC finger
band mq Y -0.15 0.15
band mq Q -1.15 -0.35
set vdd7_band [band m7 VDD 0.35 1.15 0 -1 [expr {$R(m7,x1) - 40}] [expr {$R(m7,x2) + 40}]]
band m7 OUTI -1.15 -0.35

# Tap the guard rings; the rows with a VSS or VDD band take them into it
foreach name {m23 m4} {
    tap $name left -1.05 -0.45 3
    tap $name right -1.05 -0.45 3
}
tap mqd right -1.05 -0.45 3
foreach name {mq m7} {
    tap $name left 0.45 1.05 2
    tap $name right 0.45 1.05 2
}
tap m1 right -0.5 0.5 3
tap mc right -0.5 0.5 3
tap m5 left -0.5 0.5 3

# Run the VSS rail along the bottom, with drops from the rows
# The rail is 3.7 um wide, so that the 9 mA of the core drop under 15 mV along it.
set rail_lo [u -2.2]
set rail_hi [u 1.5]
set rail_x2 [expr {max($R(m4,x2), $R(m7,x2)) + [u 1.0]}]
rect metal3 [u 0.3] $rail_lo $rail_x2 $rail_hi
pin VSS metal3 [u 2.0] [expr {($rail_lo + $rail_hi) / 2}]

# Double the VSS rail in metal4 and label it at both ends, where the level above feeds it
vias [u 0.6] [expr {$rail_lo + [u 0.3]}] [expr {$rail_x2 - [u 0.3]}] [expr {$rail_hi - [u 0.3]}] 3 4
rect metal4 [u 0.3] $rail_lo $rail_x2 $rail_hi
pin VSS metal4 [expr {$rail_x2 - [u 2.0]}] [expr {($rail_lo + $rail_hi) / 2}]
proc drop {x ytop ybottom} {
    rect metal3 [expr {$x - 60}] $ybottom [expr {$x + 60}] $ytop
}
foreach name {m23 m4} {
    drop $R($name,x1) [expr {$R($name,cy) - [u 0.45]}] $rail_lo
    drop $R($name,x2) [expr {$R($name,cy) - [u 0.45]}] $rail_lo
}
drop $R(m1,x2) [expr {$R(m1,cy) + [u 0.5]}] $rail_lo
drop_to $R(mc,x2) [expr {$R(mc,cy) + [u 0.5]}] m23 VSS -1.05 -0.45
drop_to $R(mqd,x2) [expr {$R(mqd,cy) - [u 0.45]}] m23 VSS -1.05 -0.45
drop_to $R(m5,x1) [expr {$R(m5,cy) + [u 0.5]}] m4 VSS -1.05 -0.45

# Tie the resistor rings to the rail: RD1 from its left side, RF from its lower side
set rd1_mid [expr {($rd1_y1 + $rd1_y2) / 2}]
rect metal1 [expr {$rd1_x1 - 32}] [expr {$rd1_mid - [u 1.0]}] [expr {$rd1_x1 + 32}] [expr {$rd1_mid + [u 1.0]}]
rect mcon [expr {$rd1_x1 - 17}] [expr {$rd1_mid - [u 0.9]}] [expr {$rd1_x1 + 17}] [expr {$rd1_mid + [u 0.9]}]
vias [expr {$rd1_x1 - 28}] [expr {$rd1_mid - [u 0.9]}] [expr {$rd1_x1 + 28}] [expr {$rd1_mid + [u 0.9]}] 1 3
drop $rd1_x1 $rd1_mid $rail_lo
set rf_tie [expr {max($R(m23,x2) + [u 1.5], $rf_x1 + [u 2.0])}]
rect metal1 [expr {$rf_tie - [u 0.5]}] [expr {$rf_y1 - 32}] [expr {$rf_tie + [u 0.5]}] [expr {$rf_y1 + 32}]
rect mcon [expr {$rf_tie - [u 0.4]}] [expr {$rf_y1 - 17}] [expr {$rf_tie + [u 0.4]}] [expr {$rf_y1 + 17}]
vias [expr {$rf_tie - [u 0.4]}] [expr {$rf_y1 - 28}] [expr {$rf_tie + [u 0.4]}] [expr {$rf_y1 + 28}] 1 3
drop $rf_tie $rf_y1 $rail_lo

# Locate the resistor heads, in the cell's own axes
set rd1_inner [expr {[u $rd1_l] / 2 + 20}]
set rd1_outer [expr {[u $rd1_l] / 2 + 380}]
set rd1_half [expr {[u $rd1_w] / 2 - 40}]
set rf_inner [expr {[u $rf_l] / 2 + 20}]
set rf_outer [expr {[u $rf_l] / 2 + 380}]
set rf_half [expr {[u $rf_w] / 2 - 40}]

# Join P: M1 drains to the foot of RD1
set fx1 [expr {$rd1_cx - $rd1_half}]
set fx2 [expr {$rd1_cx + $rd1_half}]
set fy1 [expr {$rd1_cy - $rd1_outer}]
set fy2 [expr {$rd1_cy - $rd1_inner}]
vias $fx1 $fy1 $fx2 $fy2 1 2
lassign $p_band px1 py1 px2 py2
rect metal2 [expr {$fx2 - [u 1.0]}] $py1 $px1 $py2
rect metal2 [expr {$fx2 - [u 1.0]}] $fy1 $fx2 $py2
pin P metal2 [contact_x m1 4] [expr {($py1 + $py2) / 2}]

# Run VDD over the MQ, MQC and M7 sources and down to the head of RD1
lassign $vdd_band vx1 vy1 vx2 vy2
lassign $vdd7_band v7x1 v7y1 v7x2 v7y2
rect metal3 $vdd_x $vy1 $v7x2 $vy2

# Widen the VDD rail over the pMOS rings and beyond, double it in metal4 and label it at both ends.
# The plate stops short of the upper GQ track and takes the band through straps every 4 um,
# which keeps about 3 fF off GQ.
set vdd_top [expr {$R(mq,cy) + [u 6.0]}]
set vdd_lo [expr {$R(mq,cy) + $R(mq,pad) + 200}]
rect metal3 $vdd_x $vdd_lo $v7x2 $vdd_top
for {set xs [expr {$vdd_x + [u 1.0]}]} {$xs < $v7x2 - [u 1.5]} {incr xs [u 4.0]} {
    rect metal3 [expr {$xs - 60}] $vy1 [expr {$xs + 60}] $vdd_lo
}
rect metal3 [expr {$v7x2 - 120}] $vy1 $v7x2 $vdd_lo
set vdd_m4 $vdd_lo
vias [expr {$vdd_x + [u 0.3]}] [expr {$vdd_m4 + [u 0.3]}] [expr {$v7x2 - [u 0.3]}] [expr {$vdd_top - [u 0.3]}] 3 4
rect metal4 $vdd_x $vdd_m4 $v7x2 $vdd_top
pin VDD metal4 [expr {$v7x2 - [u 2.0]}] [expr {($vdd_m4 + $vdd_top) / 2}]
foreach name {mq m7} {
    for {set k 0} {$k <= $R($name,nf)} {incr k} {
        if {[lindex $R($name,nets) $k] eq "VDD"} continue
        set xk [contact_x $name $k]
        rect via2 [expr {$xk - 28}] [expr {$vy1 + 40}] [expr {$xk + 28}] [expr {$vy2 - 40}]
    }
}
set rd1_head_y1 [expr {$rd1_cy + $rd1_inner}]
set rd1_head_y2 [expr {$rd1_cy + $rd1_outer}]
vias [expr {$vdd_x + 40}] $rd1_head_y1 [expr {$vdd_x + [u 1.2]}] $rd1_head_y2 1 3
rect metal3 $vdd_x $rd1_head_y1 [expr {$vdd_x + [u 1.2] + 52}] $vy2
pin VDD metal3 [expr {$vdd_x + [u 0.6]}] [expr {($vy1 + $vy2) / 2}]

# Join Q: RF's left head to MQD's Q band, and both Q bands of the middle row up to the MQC drains
set rf_q_x1 [expr {$rf_cx - $rf_outer}]
set rf_q_x2 [expr {$rf_cx - $rf_inner}]
lassign $qd_band qx1 qy1 qx2 qy2
vias $rf_q_x1 [expr {$rf_cy - $rf_half}] $rf_q_x2 [expr {$rf_cy + $rf_half}] 1 2
rect metal2 $qx2 [expr {min($qy1, $rf_cy - $rf_half - 12)}] [expr {$rf_q_x1 + 12}] [expr {max($qy2, $rf_cy + $rf_half + 12)}]
pin Q metal2 [expr {($R(mqd,x2) + $rf_x1) / 2}] [expr {($qy1 + $qy2) / 2}]
foreach f {0.25 0.5 0.75} {
    column [expr {$R(mc,x1) + int($f * ($R(mc,x2) - $R(mc,x1)))}] Q mc 0.35 1.15 mq -1.15 -0.35
}
column [expr {($R(mqd,x1) + $R(mqd,x2)) / 2}] Q mqd 0.35 1.15 mq -1.15 -0.35

# Bring S2 up on RF's right head
set rf_s_x1 [expr {$rf_cx + $rf_inner}]
set rf_s_x2 [expr {$rf_cx + $rf_outer}]
vias $rf_s_x1 [expr {$rf_cy - $rf_half}] $rf_s_x2 [expr {$rf_cy + $rf_half}] 1 2
pin S2 metal2 [expr {$rf_s_x2 + 6}] $rf_cy

# Raise X from the M2 and M3 row to MC
proc riser {x ybottom ytop} {
    rect metal2 [expr {$x - 50}] $ybottom [expr {$x + 50}] $ytop
}
foreach f {0.25 0.5 0.75} {
    set xr [expr {$R(mc,x1) + int($f * ($R(mc,x2) - $R(mc,x1)))}]
    riser $xr [expr {$R(m23,cy) + [u 1.0]}] [expr {$R(mc,cy) - [u 1.0]}]
}

# Join G3: one metal3 column over the centre of the row ties the top and bottom gate bars.
# The via1 of each side sits beside that side's pads; the lower one jogs in metal2.
set f_top [expr {$n_dummy + $n_m2_left + $n_m3 / 2}]
if {[lsearch [pad_sides m23 $f_top] 1] >= 0} { incr f_top }
set f_bottom [expr {$f_top + 1}]
set g3_x [finger_x m23 $f_top]
set g3_xb [finger_x m23 $f_bottom]
set g3_yt [expr {$R(m23,cy) + $R(m23,pad) + 40}]
set g3_yb [expr {$R(m23,cy) - $R(m23,pad) - 40}]
vias [expr {$g3_x - 28}] [expr {$g3_yt - 28}] [expr {$g3_x + 28}] [expr {$g3_yt + 28}] 1 3
vias [expr {$g3_xb - 28}] [expr {$g3_yb - 28}] [expr {$g3_xb + 28}] [expr {$g3_yb + 28}] 1 2
rect metal2 [expr {$g3_x - 40}] [expr {$g3_yb - 40}] [expr {$g3_xb + 40}] [expr {$g3_yb + 40}]
vias [expr {$g3_x - 28}] [expr {$g3_yb - 28}] [expr {$g3_x + 28}] [expr {$g3_yb + 28}] 2 3
rect metal3 [expr {$g3_x - 40}] [expr {$g3_yb - 40}] [expr {$g3_x + 40}] [expr {$g3_yt + 40}]
pin G3 metal3 $g3_x $R(m23,cy)

# Join OUTI: M4 to M5 in metal2, M5 to M7 in metal3
foreach dx {-2.4 0 2.4} {
    riser [expr {$m5_cx + [u $dx]}] [expr {$R(m4,cy) + [u 1.0]}] [expr {$R(m5,cy) - [u 1.0]}]
}
set xo [free_x m5 OUTI [expr {$m5_cx + [u 1.5]}]]
set xo7 [free_x m7 OUTI $xo]
vias [expr {$xo - 28}] [expr {$R(m5,cy) - [u 2.3]}] [expr {$xo + 28}] [expr {$R(m5,cy) - [u 0.6]}] 2 3
vias [expr {$xo7 - 28}] [expr {$R(m7,cy) - [u 1.05]}] [expr {$xo7 + 28}] [expr {$R(m7,cy) - [u 0.45]}] 2 3
rect metal3 [expr {$xo - 60}] [expr {$R(m5,cy) - [u 2.3] - 12}] [expr {$xo + 60}] [expr {$R(m7,cy) - [u 0.45] + 12}]
rect metal3 [expr {min($xo, $xo7) - 60}] [expr {$R(m7,cy) - [u 1.05] - 12}] [expr {max($xo, $xo7) + 60}] [expr {$R(m7,cy) - [u 0.45] + 12}]
pin OUTI metal2 $m5_cx [expr {$R(m4,cy) + [u 1.3]}]

# Take M5's drains up to the VDD rail
set xv [free_x m5 VDD [expr {$m5_cx - [u 1.5]}]]
vias [expr {$xv - 28}] [expr {$R(m5,cy) + [u 0.6]}] [expr {$xv + 28}] [expr {$R(m5,cy) + [u 2.3]}] 2 3
rect metal3 [expr {$xv - 60}] [expr {$R(m5,cy) + [u 0.6] - 12}] [expr {$xv + 60}] [expr {$R(m7,cy) + [u 1.0]}]

# Label the ports on the gate bars, tracks and bands
pin IN metal2 [contact_x m1 5] [expr {$R(m1,cy) + [u 0.75]}]
pin G1 metal1 [contact_x m1 5] [expr {$R(m1,cy) - $R(m1,pad) - 148}]
pin G2 metal1 [contact_x m23 10] [expr {$R(m23,cy) - $R(m23,pad) - 148}]
pin X metal2 [contact_x m23 10] [expr {$R(m23,cy) + [u 0.75]}]
pin X3 metal2 [contact_x m23 [lsearch $R(m23,nets) X3]] [expr {$R(m23,cy) + [u 1.85]}]
pin G4 metal1 [contact_x m4 10] [expr {$R(m4,cy) - $R(m4,pad) - 148}]
pin VBC metal1 [contact_x mc 4] [expr {$R(mc,cy) + $R(mc,pad) + 148}]
pin QG metal1 [contact_x mqd 4] [expr {$R(mqd,cy) - $R(mqd,pad) - 148}]
pin G5 metal1 [finger_x m5 4] [expr {$R(m5,cy) + $R(m5,pad) + 40}]
pin VBP metal1 [contact_x mq 10] [expr {$R(mq,cy) - $R(mq,pad) - 148}]
pin GQ metal2 [expr {$gq_x + 30}] $R(mq,cy)
pin G7 metal1 [finger_x m7 [expr {$n_dummy + 3}]] [expr {$R(m7,cy) + $R(m7,pad) + 40}]

# Write the views
select top cell
lassign [box values] bx1 by1 bx2 by2
save jw_core
writeall force
gds write jw_core.gds
puts "layout: M2 $n_m2, M3 $n_m3, M4 $n_m4, MQ and MQC $mq_nf each, M7 $m7_nf, M5 $m5_nf fingers, $n_dummy dummies at each end"
puts "layout: wrote $out_dir/jw_core.mag and $out_dir/jw_core.gds, [um [expr {$bx2 - $bx1}]] x [um [expr {$by2 - $by1}]] um"
quit -noprompt
