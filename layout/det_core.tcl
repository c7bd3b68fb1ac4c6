# ============================================================================
# det_core.tcl  det_core layout, Magic batch script
# ============================================================================
# Run from the project's root with the kit's magicrc (make layout).

# ---- device sizes of ip/det_core.spice, um
# rppd and rsil as {w l}, cap_cmim as its side or {w l}; RC and CC also stand for the load
# halves and dummies, RT for the rsil in series with each output half, RCR for a reference
# half. The halves' widths are written 2.0 and 7.0 because expr halves an integer to one.
set size(RL)    {4   4.5}
set size(RS)    {1   8.24}
set size(RB)    {1   50}
set size(RBR)   {1   32}
set size(RBX)   {1   42}
set size(RC)    {2.0 12.56}
set size(RT)    {0.5 33.4}
set size(RCR)   {2.0 16.19}
set size(CVL)   70
set size(CBB)   70
set size(CST)   70
set size(CS)    27.1
set size(CC)    {7.0 18.9}
set size(CCR)   {7.0 18.9}
set size(CRB)   39

# ---- bypass plates (top, bottom)
set plates(CVL) {VL VCC}
set plates(CBB) {IBIAS VSS}
set plates(CST) {BB VSS}

# ---- floorplan
# HBT sites at the kit cell's own pitch (6.7 x 7.11). The channel of Metal4 tracks runs under
# the array and the bypass block, and the resistors and small capacitors hang below it.
set px 6.7
set py 7.11
# VSS tracks shield X, VREF and each output from the next track
set pitch 2.5
set tracks {VSS VL IBIAS VCC VSS X VSS VREF VSS OUT1 VSS OUT2 VSS OUT3 VSS SBOT ICMP B1 B2 B3 BR BB}
set ports  {VCC VSS X IBIAS VREF OUT1 OUT2 OUT3 SBOT ICMP VL}

# Columns of the 15 x 7 inner array, mirrored about the middle one. Each group sits in mirrored
# column pairs over all rows, and the middle column in rows mirrored about the middle row, so
# each centroid is the array's centre.
set columns {R Q 1 2 3 Q R C R Q 3 2 1 Q R}
set rows 7
set net(R) {SBOT BR}
set net(Q) {IBIAS IBIAS}
set net(1) {OUT1 B1}
set net(2) {OUT2 B2}
set net(3) {OUT3 B3}
set net(C) {ICMP IBIAS}
# the middle column holds the 4 ICMP units, mirrored about the middle row, and the
# reference's 29th to 31st units in the three rows about the array's centre
set sink_rows {0 1 5 6}
set centre_rows {2 3 4}
# the centre units' collector and base lines sit this far outside the ICMP and IBIAS lines
set jog 1.2

# ---- helpers
source layout/lib/draw.tcl

proc track_y {name} {
    global tracks pitch
    return [expr {-$pitch * (1 + [lsearch $tracks $name])}]
}

# a 0.2 um cut of via1..via4 centred on x y, with 0.5 um pads on the metals it joins
proc cut {n x y} {
    if {$n > 1} {crect metal$n $x $y 0.5 0.5}
    crect metal[expr {$n + 1}] $x $y 0.5 0.5
    crect via$n $x $y 0.2 0.2
}

# vias from metal lo up to metal hi at one point
proc stack {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} {cut $n $x $y}
}

# a vertical line on metal n from y0 to the track of its net, with the via onto the track
# Each signal track is drawn later over the span of its drops.
proc drop {n x y0 name {w 0.4}} {
    global span
    lappend span($name) $x
    set yt [track_y $name]
    rect metal$n [expr {$x-$w/2}] [expr {min($y0,$yt)-0.25}] [expr {$x+$w/2}] [expr {max($y0,$yt)+0.25}]
    if {$n == 3} {cut 3 $x $yt} else {cut 4 $x $yt}
}

# ---- start
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
drc off
load det_core

# ============================================================================
# HBT array: 17 x 9 sites, the outer ring dummies
# ============================================================================
set ncol [expr {[llength $columns] + 2}]
set nrow [expr {$rows + 2}]
set ya [expr {5.0 + 3.33}]
set array_right [expr {$ncol * $px}]

for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow} {incr j} {
        set cx [expr {$px * $i + 3.35}]
        set cy [expr {$ya + $py * $j}]
        at $cx $cy
        getcell npn13G2 child 0 0

        # ring contacted to VSS on both sides, onto the row's Metal2 strap
        foreach side {-1 1} {
            set xr [expr {$cx + $side * 2.9}]
            crect psc $xr [expr {$cy+0.2}] 0.16 5.4
            crect metal1 $xr [expr {$cy+0.2}] 0.3 5.4
            crect via1 $xr $cy 0.2 0.2
        }

        set k [expr {$i - 1}]
        set r [expr {$j - 1}]
        set group [lindex $columns $k]
        set active [expr {$k >= 0 && $k < $ncol - 2 && $r >= 0 && $r < $rows}]
        set centre [expr {$active && $group eq "C" && [lsearch $centre_rows $r] >= 0}]
        if {$active && $group eq "C" && [lsearch $sink_rows $r] < 0 && !$centre} {set active 0}
        if {!$active} {
            # dummy: collector and base shorted to the emitter
            crect metal1 $cx [expr {$cy+0.875}] 0.6 0.35
            crect metal1 $cx [expr {$cy-0.875}] 0.6 0.35
            continue
        }

        # collector up to the column's Metal3 line at cx - 0.6, base to cx + 0.6
        # The Metal2 landings stay 0.25 um off the emitter's wide Metal2. The centre units'
        # landings run out by jog to their own lines, under the ICMP and IBIAS lines.
        set shift [expr {$centre ? $jog : 0}]
        foreach {side yv y2 h2} {-1 1.13 1.15 0.26  1 -1.14 -1.155 0.25} {
            set xv [expr {$cx + $side * 0.6}]
            set xl [expr {$xv + $side * $shift}]
            crect metal1 $xv [expr {$cy+$yv}] 0.4 0.2
            rect metal2 [expr {min($xv,$xl)-0.35}] [expr {$cy+$y2-$h2/2}] \
                [expr {max($xv,$xl)+0.35}] [expr {$cy+$y2+$h2/2}]
            crect via1 $xv [expr {$cy+$yv}] 0.2 0.2
            crect via2 $xl [expr {$cy+$yv}] 0.2 0.2
        }
    }
}

# emitters and ring ties: one Metal2 strap a row, Metal3 to the VSS track at both ends
set ytop [expr {$ya + $py * ($nrow - 1)}]
for {set j 0} {$j < $nrow} {incr j} {
    set cy [expr {$ya + $py * $j}]
    rect metal2 0 [expr {$cy-0.4}] $array_right [expr {$cy+0.4}]
    foreach i [list 0 [expr {$ncol - 1}]] {
        set cx [expr {$px * $i + 3.35}]
        crect via2 $cx $cy 0.2 0.2
    }
}
set yshield [expr {-$pitch * (1 + [lindex [lsearch -all $tracks VSS] end])}]
foreach i [list 0 [expr {$ncol - 1}]] {
    set cx [expr {$px * $i + 3.35}]
    rect metal3 [expr {$cx-0.2}] [expr {$yshield-0.25}] [expr {$cx+0.2}] [expr {$ytop+0.25}]
    foreach t [lsearch -all $tracks VSS] {cut 3 $cx [expr {-$pitch * (1 + $t)}]}
}

# column lines down to the collector and base tracks
set y0 [expr {$ya + $py * $rows + 1.3}]
for {set k 0} {$k < $ncol - 2} {incr k} {
    set cx [expr {$px * ($k + 1) + 3.35}]
    lassign $net([lindex $columns $k]) cnet bnet
    drop 3 [expr {$cx - 0.6}] $y0 $cnet
    drop 3 [expr {$cx + 0.6}] $y0 $bnet
}

# the centre units' lines, from the top one's landings down past the others
set cx [expr {$px * ($ncol / 2) + 3.35}]
set cy [expr {$ya + $py * ([lindex $centre_rows end] + 1)}]
lassign $net(R) cnet bnet
drop 3 [expr {$cx - 0.6 - $jog}] [expr {$cy + 1.13}] $cnet
drop 3 [expr {$cx + 0.6 + $jog}] [expr {$cy - 1.14}] $bnet

# ============================================================================
# C_VL, C_BB and C_ST: 2 x 10 block right of the array
# ============================================================================
set block {CVL CVL CVL CVL CBB CBB CST CST CST CST}
set count(CVL) 0
set count(CBB) 0
set count(CST) 0
set cpitch [expr {max($size(CVL), $size(CBB)) + 2.0}]
set bx [expr {$array_right + 10.0 + $cpitch/2}]
set by [expr {8.0 + $cpitch/2}]
set ncap [llength $block]
for {set c 0} {$c < $ncap} {incr c} {
    set kind [lindex $block $c]
    set s $size($kind)
    set cx [expr {$bx + $c * $cpitch}]
    for {set r 0} {$r < 2} {incr r} {
        set cy [expr {$by + $r * $cpitch}]
        at [expr {$cx - $s/2 - 0.6}] [expr {$cy - $s/2 - 0.6}]
        magic::gencell sg13g2::cap_cmim X$kind[incr count($kind)] w $s l $s wmax 75 lmax 75
    }

    # plates of a column joined over the gap, and to the next column of the same kind
    set e [expr {$s/2 + 0.6}]
    set t [expr {$s/2 - 0.2}]
    set same [expr {$c < $ncap - 1 && [lindex $block [expr {$c+1}]] eq $kind}]
    rect metal5 [expr {$cx-$e}] [expr {$by-$e}] [expr {$cx+$e}] [expr {$by+$cpitch+$e}]
    rect metal6 [expr {$cx-$t}] [expr {$by+$t-1}] [expr {$cx+$t}] [expr {$by+$cpitch-$t+1}]
    if {$same} {
        rect metal5 [expr {$cx+$e-1}] [expr {$by-$e}] [expr {$cx+$cpitch-$e+1}] [expr {$by+$cpitch+$e}]
        rect metal6 [expr {$cx+$t-1}] [expr {$by-$t}] [expr {$cx+$cpitch-$t+1}] [expr {$by+$cpitch+$t}]
    }

    # one drop a column for each plate: the top through TopVia1, both down to Metal3
    lassign $plates($kind) top bottom
    set xt [expr {$cx - $s/4}]
    rect metal6 [expr {$xt-1}] 3.0 [expr {$xt+1}] [expr {$by-$t+1}]
    crect metal5 $xt 4.0 0.8 0.8
    crect via5 $xt 4.0 0.62 0.62
    stack $xt 4.0 3 5
    drop 3 $xt 4.0 $top
    set xv [expr {$cx + $s/4}]
    rect metal5 [expr {$xv-0.5}] 4.0 [expr {$xv+0.5}] [expr {$by-$s/2}]
    stack $xv 4.5 3 5
    drop 3 $xv 4.5 $bottom
}
set x1 [expr {$bx + ($ncap - 1) * $cpitch + $cpitch/2}]

# ============================================================================
# resistors and small capacitors, one row under the channel
# ============================================================================
set ytop_row [expr {[track_y [lindex $tracks end]] - 6.0}]
set x 2.0

# rppd: top terminal and bottom terminal each up on Metal5, or the top only up to Metal3 for
# an internal net; returns the top terminal's place
proc resistor {name size top bottom} {
    global x ytop_row
    lassign $size w l
    set cx [expr {$x + $w/2 + 0.2}]
    set cy [expr {$ytop_row - $l/2 - 0.61}]
    # Magic places the cell by its poly, 0.43 um past the body at each end
    at [expr {$cx - $w/2}] [expr {$cy - $l/2 - 0.43}]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    set yt [expr {$cy + $l/2 + 0.24}]
    set yb [expr {$cy - $l/2 - 0.24}]
    if {$top eq ""} {
        stack $cx $yt 2 3
    } else {
        stack $cx $yt 2 5
        drop 5 $cx $yt $top
    }
    set xr [expr {$cx + $w/2 + 1.0}]
    rect metal2 $cx [expr {$yb-0.185}] [expr {$xr+0.25}] [expr {$yb+0.185}]
    stack $xr $yb 2 5
    drop 5 $xr $yb $bottom
    set x [expr {$xr + 3.0}]
    return [list $cx $yt]
}

# cap_cmim: bottom plate straight up on Metal5, top plate up on TopMetal1 then Metal5
proc capacitor {name s top bottom} {
    global x ytop_row
    set cx [expr {$x + $s/2 + 0.6}]
    set cy [expr {$ytop_row - 2.0 - $s/2 - 0.6}]
    at [expr {$cx - $s/2 - 0.6}] [expr {$cy - $s/2 - 0.6}]
    magic::gencell sg13g2::cap_cmim $name w $s l $s wmax 75 lmax 75
    set xt [expr {$cx + $s/4}]
    set yv [expr {$ytop_row + 0.5}]
    rect metal6 [expr {$xt-0.82}] [expr {$cy+$s/2-1.0}] [expr {$xt+0.82}] [expr {$yv+0.82}]
    crect metal5 $xt $yv 0.8 0.8
    crect via5 $xt $yv 0.62 0.62
    drop 5 $xt $yv $top 0.8
    set xb [expr {$cx - $s/4}]
    drop 5 $xb [expr {$cy+$s/2}] $bottom 0.8
    set x [expr {$cx + $s/2 + 0.6 + 4.0}]
}

# base resistors and C_S first, right under the array, so that the base nets' Metal4 tracks
# stay short: their wiring loads X through C_S and caps the step-up
resistor XRS  $size(RS)  IBIAS BB
resistor XRB1 $size(RB)  BB B1
resistor XRB2 $size(RB)  BB B2
resistor XRB3 $size(RB)  BB B3

# the reference's R_B and R_BX joined at their top ends on Metal3, so BRX needs no track
lassign [resistor XRBR $size(RBR) {} BB] xjoin yjoin
set xend_join [lindex [resistor XRBX $size(RBX) {} BR] 0]
rect metal3 $xjoin [expr {$yjoin-0.25}] $xend_join [expr {$yjoin+0.25}]
box [g [expr {$xjoin+0.5}]]um [g [expr {$yjoin-0.2}]]um [g [expr {$xjoin+1.3}]]um [g [expr {$yjoin+0.2}]]um
label BRX c metal3

capacitor XCS1  $size(CS)  X  B1
capacitor XCS2  $size(CS)  X  B2
capacitor XCS3  $size(CS)  X  B3

# ---- collector loads in common centroid
# R_C and C_C halves in two rows mirrored about one centre xc, each resistor under its own
# capacitor: D 3 2 1 R R | R R 1 2 3 D in each. Each output's track runs from its first array
# column out to its outer half, ~0.13 fF/um, so the block sits right after C_S and path 1,
# whose columns start furthest left, takes the inner halves.
set loads {D 3 2 1 R R R R 1 2 3 D}
set load_net(1) OUT1
set load_net(2) OUT2
set load_net(3) OUT3
set load_net(R) VREF
set half(1) {A B}
set half(2) {A B}
set half(3) {A B}
set half(R) {1 2 3 4}
# End dummies with both terminals on VL: LVS drops them as shorted, and their parasitics land
# on V_L's 59 pF. Each outer half then has a half, not an open edge, beside it.
set load_net(D) VL
set half(D) {1 2}

# One half: the capacitor under the channel, its bottom plate up on Metal5 at the outer edge,
# and the resistor below it, its top end on that plate and its bottom end on a TopMetal1 lane
# that also takes the top plate up at the inner edge. Separate drops for the resistor, beside
# the capacitor's, added ~7 fF a half from the output to VL. An output half's rsil lies
# below its rppd, and then its bottom end takes the lane.
proc load_half {suffix cx csize rsize net side {tsize {}}} {
    global ytop_row
    lassign $csize w l
    set cy [expr {$ytop_row - 2.0 - $l/2 - 0.6}]
    at [expr {$cx - $w/2 - 0.6}] [expr {$cy - $l/2 - 0.6}]
    magic::gencell sg13g2::cap_cmim XCC$suffix w $w l $l wmax 75 lmax 75
    drop 5 [expr {$cx - $side * ($w/2 - 0.2)}] [expr {$cy + $l/2}] $net

    lassign $rsize rw rl
    set plate [expr {$cy - $l/2 - 0.6}]
    set ry [expr {$plate - 2.0 - $rl/2 - 0.43}]
    at [expr {$cx - $rw/2}] [expr {$ry - $rl/2 - 0.43}]
    magic::gencell sg13g2::rppd XRC$suffix w $rw l $rl bar 0 guard 0
    set yt [expr {$ry + $rl/2 + 0.24}]
    set yb [expr {$ry - $rl/2 - 0.24}]
    stack $cx $yt 2 5
    rect metal5 [expr {$cx-0.25}] [expr {$yt-0.25}] [expr {$cx+0.25}] [expr {$plate+0.3}]

    # an output half's rsil 2 um below its rppd, joined on Metal2; its bottom end takes VL
    if {$tsize ne ""} {
        lassign $tsize tw tl
        set tt [expr {$yb - 2.0}]
        set ty [expr {$tt - $tl/2 - 0.2}]
        at [expr {$cx - $tw/2}] [expr {$ty - $tl/2 - 0.35}]
        magic::gencell sg13g2::rsil XRT$suffix w $tw l $tl bar 0 guard 0
        rect metal2 [expr {$cx-0.18}] [expr {$tt-0.145}] [expr {$cx+0.18}] [expr {$yb+0.185}]
        set yb [expr {$ty - $tl/2 - 0.2}]
    }

    set xt [expr {$cx + $side * ($w/2 - 1.1)}]
    set xs [expr {$xt + $side * 0.25}]
    rect metal2 [expr {min($cx, $xs)}] [expr {$yb-0.185}] [expr {max($cx, $xs)}] [expr {$yb+0.185}]
    stack $xt $yb 2 5
    crect metal5 $xt $yb 0.8 0.8
    crect via5 $xt $yb 0.62 0.62
    set yv [expr {$ytop_row + 0.5}]
    rect metal6 [expr {$xt-0.82}] [expr {$yb-0.82}] [expr {$xt+0.82}] [expr {$yv+0.82}]
    crect metal5 $xt $yv 0.8 0.8
    crect via5 $xt $yv 0.62 0.62
    drop 5 $xt $yv VL 0.8
}

lassign $size(CC) cw
set lpitch [expr {$cw + 2.8}]
set nload [llength $loads]
set mid [expr {($nload - 1) / 2.0}]
set xc [expr {$x + $mid * $lpitch + $cw/2 + 0.6}]

# the right half is the left one mirrored
array unset seen
for {set i 0} {$i < $nload} {incr i} {
    set group [lindex $loads $i]
    set suffix $group[lindex $half($group) [incr seen($group)]-1]
    set key [expr {$group eq "R" ? "R" : ""}]
    set side [expr {$i < $mid ? 1 : -1}]
    set tsize [expr {$group in {1 2 3} ? $size(RT) : ""}]
    load_half $suffix [expr {$xc + ($i - $mid) * $lpitch}] $size(CC$key) $size(RC$key) \
        $load_net($group) $side $tsize
}
set x [expr {$xc + $mid * $lpitch + $cw/2 + 0.6 + 4.0}]

# C_RB past the loads: BR holds 2.3 pF, so its longer track adds nothing of note
capacitor XCRB  $size(CRB) BR VSS
resistor XRL  $size(RL)  VCC   VL

# ============================================================================
# channel tracks, ports and inner net labels
# ============================================================================
# VSS runs the whole channel, every other track from its first drop to its last
set xend [expr {max($x, $x1) + 2.0}]
set n 0
foreach name $tracks {
    set y [expr {-$pitch * [incr n]}]
    if {$name eq "VSS"} {
        set xa -2.0
        set xb $xend
    } else {
        set xa [expr {[tcl::mathfunc::min {*}$span($name)] - 2.0}]
        set xb [expr {[tcl::mathfunc::max {*}$span($name)] + 1.0}]
    }
    rect metal4 $xa [expr {$y-0.5}] $xb [expr {$y+0.5}]
    if {[info exists labelled($name)]} continue
    set labelled($name) 1
    box [g [expr {$xa+0.1}]]um [g [expr {$y-0.4}]]um [g [expr {$xa+0.9}]]um [g [expr {$y+0.4}]]um
    label $name c metal4
    set index [lsearch $ports $name]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

# ---- write
select top cell
puts "det_core size: [box values]"
file mkdir build/layout
gds write build/layout/det_core.gds
quit -noprompt
