# ============================================================================
# comparator.tcl  comparator layout, Magic batch script
# ============================================================================
# Run from the project's root with the kit's magicrc (make layout).

# ---- device units of ip/comparator.spice
# model, finger w and l, fingers, gate net, the nets of the source and drain strips from left
# to right, and options. Each unit is a kit device on its own diffusion. Own options: turn
# (gate and strips swap channels), gate K (the gate's stub over finger K), tie J (the gate
# joined to strip J on Metal1, no gate stub), join (the gate joined to the unit on its left on
# Metal1), jog {J D} (strip J taken out past the gate into the gate's channel, D um aside);
# the rest go to the generator.
set unit(A)   {nmos 7.25 0.7  2  INP {T D1 T}}
set unit(B)   {nmos 7.25 0.7  2  INN {T D2 T}}
set unit(ND)  {nmos 7.25 0.7  1  VSS {VSS VSS}               {turn 1 tie 0}}
set unit(MT)  {nmos 2    1    12 VBN {VSS T VSS T VSS T VSS T VSS T VSS T VSS}}
set unit(MS1) {nmos 8    1    2  VBN {VSS G1 VSS}}
set unit(MS2) {nmos 8    1    2  VBN {VSS G2 VSS}}
set unit(S1)  {nmos 8    1    1  D1  {G1 VCC}}
set unit(S2)  {nmos 8    1    1  D2  {VCC G2}}
set unit(M7)  {nmos 2    1    4  Y   {VSS Y VSS Y VSS}       {tie 3}}
set unit(M8)  {nmos 2    1    4  Y   {VSS X VSS X VSS}       {join 1}}
set unit(M10) {nmos 1.2  0.3  1  X   {VSS Z}                 {turn 1 jog {1 0.6}}}
set unit(M12) {nmos 1    0.13 1  Z   {VSS OUT}               {turn 1}}
set unit(KX)  {nmos 0.15 0.13 1  U   {X VSS}}
set unit(MU1) {nmos 2    1    1  VBN {U VSS}}
set unit(MU3) {nmos 0.3  0.13 1  U   {VSS UB}}
set unit(M3)  {pmos 1.5  0.6  5  G1  {VCC D1 VCC D1 VCC D1}}
set unit(M4)  {pmos 1.5  0.6  5  G2  {D2 VCC D2 VCC D2 VCC}  {gate 4}}
set unit(M5)  {pmos 1.53 0.6  9  G1  {VCC X VCC X VCC X VCC X VCC X}}
set unit(M6)  {pmos 1.5  0.6  10 G2  {VCC Y VCC Y VCC Y VCC Y VCC Y VCC} {gate 9}}
set unit(M9)  {pmos 1.5  0.6  2  G2  {VCC Z VCC}}
set unit(M11) {pmos 2    0.13 1  Z   {VCC OUT}               {turn 1}}
set unit(KZ)  {pmos 0.15 0.13 1  UB  {Z VCC}}
set unit(MU4) {pmos 0.6  0.13 1  U   {VCC UB}}
# the generator's full-length gate contact on the 10 um gate comes too close to the strips
set unit(MU2) {pmos 0.15 10   1  VSS {VCC U}                 {polycov 20}}

# ---- floorplan, bottom to top
# Channels of tracks, listed bottom to top, alternate with rows. A row lists its units (a
# number is extra space in um), whether it is flipped, and the x of its left edge. A row's
# units send their strips to the channel below and their gates to the one above, the other
# way round when flipped or turned. A track marked * lies over a tie, which the strips of its
# net in the row beside it join on Metal1; one marked = is Metal2, which no other stub may
# cross; nets joined by / share one track end to end. Complementary nets (D1 and D2, G1 and
# G2) never run side by side, and neither does X beside Z or Z beside OUT, whose coupling the
# gain multiplies.
# The tail's two rows face each other across T. The input pair is four units a side in ABAB
# over BABA rows that face each other across the drains' channel. The upper row sits half a
# unit (1.63 um) to the right, so that no drain meets a strip of the other row and D1's stubs
# keep clear of D2's; the centroids stay common. The mirror row faces the output stage's NMOS
# row across one channel that holds X, Y and Z on Metal2.
set plan {
    {VBN}
    {{MT} 1 2.29}
    {VSS* T VSS*}
    {{MT} 0 2.29}
    {INN VBN INP VSS*}
    {{ND 0.4 A 0.4 B 0.4 A 0.4 B 0.4 ND} 1 1.855}
    {D1 T D2}
    {{ND 0.4 B 0.4 A 0.4 B 0.4 A 0.4 ND} 0 3.485}
    {VSS* INN D2/D1/U INP VBN}
    {{MS2 S2 1.1 S1 MS1 MU1 0.47 MU3} 1 4.87}
    {VSS* G2/G1/U D2/D1/UB VCC*}
    {{M4 M3} 0 4.9}
    {G1 VCC* G2 UB OUT}
    {{M6 M5 3.2 M9 M11 KZ} 1 0}
    {VCC* Y/X/Z= VSS*}
    {{M7 M8 2.68 KX M10 0.36 M12} 0 4.28}
    {VSS* OUT U VCC*}
    {{MU2 MU4} 1 6.71}
    {U UB VCC*}
}

# ---- spines, Metal4 columns that join each net's tracks across channels
# Local ones stand over a unit's gate (g) or strip, the rest side by side right of the rows.
set local  {T {MT 3} D1 {S1 g} D2 {S2 g} G1 {M3 g} G2 {M4 g}}
set spines {VSS INP INN VBN U UB OUT VCC}
set ports  {VCC VSS INP INN VBN OUT}
set wide   {VCC VSS}

# ---- sizes
set pitch  0.9
set narrow 0.6
set spitch 1.0
set gap(nmos) 0.4
set gap(pmos) 0.0

# ---- helpers
source layout/lib/draw.tcl

# via1 onto a device's Metal1, with pads that stay within the kit's strip pitch; the Metal1
# pad reaches out by `reach` (down if negative) to make up the least area on the smallest strips
proc via1 {x y {reach 0}} {
    set y0 [expr {$y - 0.105 + min($reach, 0)}]
    set y1 [expr {$y + 0.105 + max($reach, 0)}]
    rect metal1 [expr {$x-0.145}] $y0 [expr {$x+0.145}] $y1
    crect metal2 $x $y 0.29 0.2
    crect via1 $x $y 0.2 0.2
}

# the nets of a channel's track entry, and its kind: a tie (*), a Metal2 track (=) or Metal3
proc track_nets {name} {
    return [split [string trimright $name *=] /]
}

proc track_kind {name} {
    switch -- [string index $name end] {
        * {return tie}
        = {return metal2}
        default {return metal3}
    }
}

# ---- start
drc off
units microns
load comparator

# ============================================================================
# device rows
# ============================================================================
# Each unit is placed by its lower left corner. The offsets below are those of the kit's
# generator: strips start 0.25 um above the cell's edge (0.38 um in the n-well, 0.175 um for
# an NMOS under 0.3 um) and end 0.44 um inside the gate's edge, and the gate contact's bar
# lies 0.07 to 0.23 um inside that edge. Each strip and the gate take a via1 and a Metal2
# stub, recorded as {net x y side} for the channel it enters: side 1 rises into the channel
# above, -1 falls into the one below. A strip whose net has the tie next to the row joins it on
# Metal1 instead.
set y 0.0
set count 0
set nplan [llength $plan]
set xmax -1e9
for {set k 0} {$k < $nplan} {incr k} {
    set item [lindex $plan $k]
    if {$k % 2 == 0} {
        foreach name $item {
            set h [expr {[track_kind $name] eq "metal3" ? $pitch : $narrow}]
            lappend ytrack($k) [expr {$y + $h / 2}]
            set y [expr {$y + $h}]
        }
        set y [expr {$y + 0.2}]
        continue
    }
    lassign $item names flip_row x

    set xa $x
    set top $y
    set last {}
    foreach name $names {
        if {[string is double -strict $name]} {
            set x [expr {$x + $name}]
            continue
        }
        lassign $unit($name) model w l nf gate strips options
        set own [dict create turn 0 gate 0 tie -1 join 0 jog {-1 0}]
        set generator {}
        foreach {key value} $options {
            if {[dict exists $own $key]} {dict set own $key $value} else {lappend generator $key $value}
        }
        set flip [expr {$flip_row != [dict get $own turn]}]
        set cell X$name\_[incr count]
        at $x $y
        magic::gencell sg13g2::sg13_lv_$model $cell w $w l $l nf $nf \
            guard 0 topc [expr {!$flip}] botc $flip conn_gates [expr {$nf > 1}] \
            viasrc 0 viadrn 0 viagate 0 {*}$generator
        select cell $cell
        lassign [box values] x0 y0 x1 y1
        set top [expr {max($top, $y1)}]
        set kind($k) $model

        set off [expr {$model eq "pmos" ? 0.31 : 0.0}]
        set p [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
        set sb [expr {$model eq "pmos" ? 0.38 : ($w < 0.3 ? 0.175 : 0.25)}]
        set xs0 [expr {$x0 + $off + 0.15}]
        set gc [expr {$xs0 + $p / 2}]
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$xs0 + $j * $p}]
            set net [lindex $strips $j]
            set stubx($name,$j) $sx
            lassign [dict get $own jog] jog aside
            if {$j == $jog} {
                # the via sits just inside the strip's end by the gate contact, and a Metal2
                # jog away from the gate keeps the stub clear of the gate's pad
                set side [expr {$flip ? -1 : 1}]
                set vy [expr {$flip ? $y0 + 0.6 : $y1 - 0.6}]
                set jx [expr {$sx + ($sx > $gc ? $aside : -$aside)}]
                via1 $sx $vy
                rect metal2 [expr {min($sx, $jx) - 0.1}] [expr {$vy-0.1}] [expr {max($sx, $jx) + 0.1}] [expr {$vy+0.1}]
                lappend stubs([expr {$k + $side}]) [list $net $jx $vy $side]
            } elseif {!$flip} {
                if {[lindex $plan [expr {$k-1}] end] eq "$net*"} {
                    lappend ties([expr {$k-1}]) [list $sx [expr {$y0 + $sb}]]
                    continue
                }
                set sy [expr {$y0 + $sb + 0.035}]
                via1 $sx $sy -0.15
                lappend stubs([expr {$k-1}]) [list $net $sx [expr {$sy + 0.1}] -1]
            } else {
                if {[lindex $plan [expr {$k+1}] 0] eq "$net*"} {
                    lappend ties([expr {$k+1}]) [list $sx [expr {$y1 - $sb}]]
                    continue
                }
                set sy [expr {$y1 - $sb - 0.035}]
                via1 $sx $sy 0.15
                lappend stubs([expr {$k+1}]) [list $net $sx [expr {$sy - 0.1}] 1]
            }
        }

        # the gate contact's bar, and where the strips end below it
        if {!$flip} {
            set bar [list [expr {$y1 - 0.23}] [expr {$y1 - 0.07}]]
            set end [expr {$y1 - 0.44}]
        } else {
            set bar [list [expr {$y0 + 0.07}] [expr {$y0 + 0.23}]]
            set end [expr {$y0 + 0.44}]
        }
        lassign $bar b0 b1
        set gx [expr {$xs0 + ([dict get $own gate] + 0.5) * $p}]
        set stubx($name,g) $gx
        set tie [dict get $own tie]
        if {$tie >= 0} {
            set sx [expr {$xs0 + $tie * $p}]
            rect metal1 [expr {$sx-0.13}] [expr {min($end, $b0)}] [expr {$sx+0.13}] [expr {max($end, $b1)}]
            rect metal1 [expr {min($sx, $xs0 + $p/2) - 0.13}] $b0 [expr {max($sx, $xs0 + $p/2) + 0.13}] $b1
        } elseif {[dict get $own join]} {
            lassign $last lx lb0 lb1
            rect metal1 $lx [expr {min($b0, $lb0)}] $xs0 [expr {max($b1, $lb1)}]
        } elseif {!$flip} {
            set gy [expr {$y1 - 0.15}]
            via1 $gx $gy 0.15
            lappend stubs([expr {$k+1}]) [list $gate $gx [expr {$gy - 0.1}] 1]
        } else {
            set gy [expr {$y0 + 0.15}]
            via1 $gx $gy -0.15
            lappend stubs([expr {$k-1}]) [list $gate $gx [expr {$gy + 0.1}] -1]
        }
        set last [list [expr {$xs0 + $nf * $p}] $b0 $b1]
        set x [expr {$x1 + $gap($model)}]
    }
    set extent($k) [list $xa [expr {$x - $gap($model)}]]
    set xmax [expr {max($xmax, $x - $gap($model))}]
    set bottom($k) $y
    set rowtop($k) $top
    set y [expr {$top + 0.2}]
}
set ytop [expr {$y - 0.2}]

# ============================================================================
# channels
# ============================================================================
# A stub from the row below lands on the lowest track of its net, one from the row above on
# the highest. Stubs of two nets from both rows that meet in x must not overlap: the script
# stops there.
for {set k 0} {$k < $nplan} {incr k 2} {
    set names [lindex $plan $k]
    set ys $ytrack($k)
    set rows_here {}
    foreach r [list [expr {$k-1}] [expr {$k+1}]] {
        if {[info exists extent($r)]} {lappend rows_here $r}
    }
    set tied {}
    foreach name $names yt $ys {
        if {[track_kind $name] eq "tie"} {lappend tied $yt}
    }

    set metal2($k) {}
    foreach name $names yt $ys {
        if {[track_kind $name] eq "metal2"} {lappend metal2($k) $yt}
    }
    set placed {}
    set runs($k) {}
    if {![info exists stubs($k)]} {set stubs($k) {}}
    foreach stub $stubs($k) {
        lassign $stub net sx sy side
        set found {}
        foreach name $names yt $ys {
            if {$net in [track_nets $name]} {lappend found $yt}
        }
        if {$found eq ""} {error "channel $k has no track for $net"}
        set yt [expr {$side > 0 ? [lindex $found 0] : [lindex $found end]}]
        set joined 0
        foreach other $placed {
            lassign $other onet ox oyt oside
            if {$oside == $side || abs($ox - $sx) >= 0.41} continue
            if {$onet eq $net && $oyt == $yt} {
                # one net from both sides, a little apart: joined on the track, under one via
                rect metal2 [expr {min($ox, $sx) - 0.1}] [expr {$yt-0.15}] [expr {max($ox, $sx) + 0.1}] [expr {$yt+0.15}]
                set joined 1
                continue
            }
            set ylow [expr {$side > 0 ? $yt : $oyt}]
            set yhigh [expr {$side > 0 ? $oyt : $yt}]
            if {$yhigh - $ylow < 0.51} {lappend clashes "channel $k: $net at $sx and $onet at $ox"}
        }
        lappend placed [list $net $sx $yt $side]
        set reach [list [expr {min($sy, $yt-0.15)}] [expr {max($sy, $yt+0.15)}]]
        lappend runs($k) [list $net $sx {*}$reach]
        rect metal2 [expr {$sx-0.1}] [lindex $reach 0] [expr {$sx+0.1}] [lindex $reach 1]
        if {$joined} continue
        lappend span($net,$yt) $sx
        if {$yt in $metal2($k)} continue
        crect via2 $sx $yt 0.2 0.2
        if {$yt in $tied} {
            crect via1 $sx $yt 0.2 0.2
            set landed($yt) 1
        }
    }

    # strips of a tie's net that face it join it on Metal1
    if {[info exists ties($k)]} {
        foreach strip $ties($k) {
            lassign $strip sx ye
            set yt [expr {$ye < [lindex $ys 0] ? [lindex $ys 0] : [lindex $ys end]}]
            rect metal1 [expr {$sx-0.13}] [expr {min($ye, $yt-0.15)}] [expr {$sx+0.13}] [expr {max($ye, $yt+0.15)}]
        }
    }

    # the ties: p+ to VSS beside an NMOS row, n+ to VCC in a PMOS row's well
    foreach name $names yt $ys {
        if {[track_kind $name] ne "tie"} continue
        set net [track_nets $name]
        set want [expr {$net eq "VSS" ? "nmos" : "pmos"}]
        set tx {}
        foreach r $rows_here {if {$kind($r) eq $want} {lappend tx {*}$extent($r)}}
        set xa [expr {[tcl::mathfunc::min {*}$tx] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$tx] + 0.3}]
        lappend span($net,$yt) $xa $xb
        set tieat($yt) [list $net $xa $xb]
        set diff [expr {$net eq "VSS" ? "psd" : "nsd"}]
        rect $diff $xa [expr {$yt-0.18}] $xb [expr {$yt+0.18}]
        rect metal1 $xa [expr {$yt-0.15}] $xb [expr {$yt+0.15}]
        rect [expr {$net eq "VSS" ? "psc" : "nsc"}] [expr {$xa+0.1}] [expr {$yt-0.08}] [expr {$xb-0.1}] [expr {$yt+0.08}]
        if {$net eq "VCC"} {
            foreach r $rows_here {
                if {$kind($r) ne "pmos"} continue
                set ya [expr {min($yt - 0.6, $bottom($r))}]
                set yb [expr {max($yt + 0.6, $rowtop($r))}]
                rect nwell [expr {$xa-0.3}] $ya [expr {$xb+0.3}] $yb
            }
        }
    }
    foreach name $names yt $ys {
        foreach net [track_nets $name] {
            if {$net ne "-" && ![info exists span($net,$yt)]} {error "channel $k: nothing reaches $net"}
        }
    }
}

if {[info exists clashes]} {error "stubs meet: [join $clashes {; }]"}

# ============================================================================
# tracks and spines
# ============================================================================
foreach key [array names span] {
    lassign [split $key ,] net yt
    lappend rungs($net) $yt
}
for {set k 0} {$k < $nplan} {incr k 2} {
    foreach yt $metal2($k) {set layer($yt) metal2}
}

# local spines over their units; the rest right of the rows, the supplies 1 um wide
foreach {net at} $local {
    lassign $at name index
    set spine($net) $stubx($name,$index)
    set swidth($net) 0.3
}
set xs [expr {$xmax + 1.5}]
set first 1
foreach net $spines {
    set sw [expr {$net in $wide ? 1.0 : 0.3}]
    if {!$first} {set xs [expr {$xs + $last / 2 + $spitch - 0.3 + $sw / 2}]}
    set spine($net) $xs
    set swidth($net) $sw
    set last $sw
    set first 0
}
foreach net [array names rungs] {
    if {[llength [lsort -unique $rungs($net)]] > 1 && ![info exists spine($net)]} {
        error "$net lies in more than one channel and has no spine"
    }
}

# every track runs from its first stub to its last and to its net's spine
foreach key [array names span] {
    lassign [split $key ,] net yt
    set xs [expr {[info exists spine($net)] ? $spine($net) : [lindex $span($key) 0]}]
    set xa [expr {min([tcl::mathfunc::min {*}$span($key)], $xs) - 0.25}]
    set xb [expr {max([tcl::mathfunc::max {*}$span($key)], $xs) + 0.25}]
    # a tie that every strip joins on Metal1 needs Metal3 only at its spine
    if {[info exists tieat($yt)] && ![info exists landed($yt)]} {
        set xa [expr {$xs - 0.25}]
        set xb [expr {$xs + 0.25}]
    }
    # a short track still makes up Metal3's least area
    if {$xb - $xa < 0.8} {
        set xa [expr {($xa + $xb) / 2 - 0.4}]
        set xb [expr {$xa + 0.8}]
    }
    lappend shared($yt) [list $xa $xb $net]
    set metal [expr {[info exists layer($yt)] ? "metal2" : "metal3"}]
    rect $metal $xa [expr {$yt-0.1}] $xb [expr {$yt+0.1}]
    if {[info exists spine($net)]} {
        if {$metal eq "metal2"} {error "$net has a spine and a Metal2 track"}
        crect via3 $xs $yt 0.2 0.2
        # a tie's Metal1 runs on to its spine, where it meets its track
        if {[info exists tieat($yt)]} {
            lassign $tieat($yt) tnet t0 t1
            rect metal1 [expr {min($t0, $xs-0.15)}] [expr {$yt-0.15}] [expr {max($t1, $xs+0.15)}] [expr {$yt+0.15}]
            crect via1 $xs $yt 0.2 0.2
            crect metal2 $xs $yt 0.4 0.4
            crect via2 $xs $yt 0.2 0.2
        }
    } else {
        box [g [expr {$xa+0.05}]]um [g [expr {$yt-0.1}]]um [g [expr {$xa+0.25}]]um [g [expr {$yt+0.1}]]um
        label $net c $metal
    }
    # no other net's stub may cross a Metal2 track
    if {$metal eq "metal2"} {
        for {set k 0} {$k < $nplan} {incr k 2} {
            foreach run $runs($k) {
                lassign $run rnet rx r0 r1
                if {$rnet ne $net && $rx > $xa - 0.41 && $rx < $xb + 0.41 && $r0 < $yt + 0.31 && $r1 > $yt - 0.31} {
                    error "a stub of $rnet at $rx crosses the Metal2 track of $net"
                }
            }
        }
    }
}
foreach yt [array names shared] {
    set order [lsort -real -index 0 $shared($yt)]
    for {set i 1} {$i < [llength $order]} {incr i} {
        lassign [lindex $order [expr {$i-1}]] a0 a1 anet
        lassign [lindex $order $i] b0 b1 bnet
        if {$b0 - $a1 < 0.3} {error "$anet and $bnet overlap on their shared track at y $yt"}
    }
}

# ---- XCU over the top row, on the U spine
# The top plate reaches U on TopMetal1, down past the plate's edge; the bottom plate reaches
# the VCC spine on a Metal5 arm along its lower rim.
set cs 5.0
set cx $spine(U)
set cy [expr {$ytop - $cs / 2 - 0.6}]
at [expr {$cx - $cs/2 - 0.6}] [expr {$cy - $cs/2 - 0.6}]
magic::gencell sg13g2::cap_cmim XCU w $cs l $cs wmax 75 lmax 75
set yarm [expr {$cy - $cs/2 - 0.2}]
rect metal5 $cx [expr {$yarm-0.4}] [expr {$spine(VCC)+0.5}] [expr {$yarm+0.4}]
crect via4 $spine(VCC) $yarm 0.2 0.2
set yv [expr {$cy - $cs/2 - 1.6}]
rect metal6 [expr {$cx-0.82}] [expr {$yv-0.82}] [expr {$cx+0.82}] [expr {$cy-$cs/2+1.0}]
crect metal5 $cx $yv 0.8 0.8
crect via5 $cx $yv 0.62 0.62
crect via4 $cx $yv 0.2 0.2
lappend rungs(U) $yv

# The supplies run the block's height, the inputs from its bottom edge and OUT to its top edge,
# every other spine from its first track to its last. Spines that meet stop the script.
foreach net [array names spine] {
    set sw $swidth($net)
    set xs $spine($net)
    set ya [expr {[tcl::mathfunc::min {*}$rungs($net)] - 0.25}]
    set yb [expr {[tcl::mathfunc::max {*}$rungs($net)] + 0.25}]
    if {$net in {VCC VSS INP INN VBN}} {set ya 0.0}
    if {$net in {VCC VSS OUT}} {set yb $ytop}
    set column($net) [list [expr {$xs-$sw/2}] $ya [expr {$xs+$sw/2}] $yb]
    rect metal4 {*}$column($net)
    set yl [expr {$net eq "OUT" || $net in $wide ? $yb - 0.4 : $ya + 0.4}]
    box [g [expr {$xs-0.1}]]um [g [expr {$yl-0.1}]]um [g [expr {$xs+0.1}]]um [g [expr {$yl+0.1}]]um
    label $net c metal4
    set index [lsearch $ports $net]
    if {$index >= 0} {port make [expr {$index + 1}]}
}
set nets [lsort [array names column]]
foreach a $nets {
    foreach b $nets {
        if {[string compare $a $b] >= 0} continue
        lassign $column($a) ax0 ay0 ax1 ay1
        lassign $column($b) bx0 by0 bx1 by1
        if {$ax0 < $bx1 + 0.21 && $bx0 < $ax1 + 0.21 && $ay0 < $by1 && $by0 < $ay1} {
            error "the spines of $a and $b meet"
        }
    }
}

# ---- write
select top cell
puts "comparator size: [box values]"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
