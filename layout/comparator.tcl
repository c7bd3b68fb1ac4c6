# ============================================================================
# comparator.tcl  comparator layout, Magic batch script
# ============================================================================
# Run from the project's root with the kit's magicrc (make layout).

# ---- device units of ip/comparator.spice
# model, finger w and l, fingers, gate net, the nets of the source and drain strips from left
# to right, and any other generator options. Each unit is a kit device on its own diffusion:
# the input pair in two-finger units, every other device whole.
set unit(A)   {nmos 2.9  0.7  2  INP {T D1 T}}
set unit(B)   {nmos 2.9  0.7  2  INN {T D2 T}}
set unit(ND)  {nmos 2.9  0.7  2  VSS {VSS VSS VSS}}
set unit(MT)  {nmos 2    1    9  VBN {VSS T VSS T VSS T VSS T VSS T}}
set unit(MU1) {nmos 2    1    1  VBN {U VSS}}
set unit(S1)  {nmos 2    1    4  D1  {G1 VCC G1 VCC G1}}
set unit(S2)  {nmos 2    1    4  D2  {G2 VCC G2 VCC G2}}
set unit(K1)  {nmos 2    1    8  VBN {VSS G1 VSS G1 VSS G1 VSS G1 VSS}}
set unit(K2)  {nmos 2    1    8  VBN {VSS G2 VSS G2 VSS G2 VSS G2 VSS}}
set unit(M7)  {nmos 2    1.5  3  Y   {VSS Y VSS Y}}
set unit(M8)  {nmos 2    1.5  3  Y   {VSS X VSS X}}
set unit(M10) {nmos 0.8  0.3  1  X   {VSS Z}}
set unit(M12) {nmos 1    0.13 1  Z   {VSS OUT}}
set unit(MU3) {nmos 0.3  0.13 1  U   {VSS UB}}
set unit(KX)  {nmos 0.15 0.13 1  U   {VSS X}}
set unit(M3)  {pmos 1    0.6  5  G1  {VCC D1 VCC D1 VCC D1}}
set unit(M4)  {pmos 1    0.6  5  G2  {VCC D2 VCC D2 VCC D2}}
set unit(M5)  {pmos 1    0.6  9  G1  {VCC X VCC X VCC X VCC X VCC X}}
set unit(M6)  {pmos 1    0.6  10 G2  {VCC Y VCC Y VCC Y VCC Y VCC Y VCC}}
set unit(M9)  {pmos 1    0.6  2  G2  {VCC Z VCC}}
set unit(M11) {pmos 2    0.13 1  Z   {VCC OUT}}
set unit(MU4) {pmos 0.6  0.13 1  U   {VCC UB}}
set unit(KZ)  {pmos 0.15 0.13 1  UB  {VCC Z}}
# the generator's full-length gate contact on the 10 um gate comes too close to the strips
set unit(MU2) {pmos 0.15 10   1  VSS {VCC U} {polycov 20}}

# ---- floorplan, bottom to top
# Channels of Metal3 tracks, listed bottom to top, alternate with rows of units. A row's units
# send their source and drain strips to the channel below and their gates to the one above,
# or the other way round in a flipped row or for a unit in `turned`. A track marked * lies
# over the tie of its row, "-" leaves a track's place empty, and a track that no strip reaches
# is a shield across its rows. Complementary nets (D1 and D2, G1 and G2) never run side by
# side, and neither does X beside Z or Z beside OUT, whose coupling the gain multiplies.
# X and Z set the comparator's speed: the output stage's NMOS row is flipped to face the
# PMOS row across one channel, so that X needs one track and Z two.
set plan {
    {VSS* T}
    {{MT MT} 0}
    {VBN - VSS* D2 T D1}
    {{ND A B A B A B A B A B ND} 0}
    {INP VSS INN - VSS* D1 T D2}
    {{ND B A B A B A B A B A ND} 0}
    {INN VSS INP - VSS* G2 VCC G1}
    {{K1 S1 S2 K2} 0}
    {D1 VBN D2 - UB U VCC*}
    {{M3 M4 MU4 MU2} 0}
    {G1 VSS G2 - U VBN Y - Z OUT}
    {{M7 M8 M10 KX M12 MU3 MU1} 1}
    {VSS* UB U Z - X - Y VCC*}
    {{M6 M5 M9 KZ M11} 0}
    {G1 VCC G2 UB OUT}
}
# M10's gate and M12's join X and Z in the shared channel, and M11's joins Z there too
set turned {M10 M12 M11}

# ---- spines, Metal4 columns that join each net's tracks across channels
set spines {VSS INP T INN D1 G1 VBN Z U UB OUT Y G2 D2 VCC}
set ports  {VCC VSS INP INN VBN OUT}
set wide   {VCC VSS}

# ---- sizes
set pitch  0.9
set spitch 1.0
set xc     0.0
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

# ---- start
drc off
units microns
load comparator

# ============================================================================
# device rows
# ============================================================================
# Each unit is placed by its lower left corner. The offsets below are those of the kit's
# generator: strips start 0.25 um above the cell's edge (0.38 um in the n-well, 0.175 um for
# an NMOS under 0.3 um), and the gate contact's centre is 0.15 um inside the other edge. Each
# strip and the gate take a via1 and a Metal2 stub, recorded as {net x y side} for the
# channel it enters: side 1 rises into the channel above, -1 falls into the one below.
set y 0.0
set count 0
set nplan [llength $plan]
for {set k 0} {$k < $nplan} {incr k} {
    set item [lindex $plan $k]
    if {$k % 2 == 0} {
        set n 0
        foreach net $item {lappend ytrack($k) [expr {$y + $pitch * ([incr n] - 0.5)}]}
        set y [expr {$y + $pitch * [llength $item] + 0.2}]
        continue
    }
    lassign $item names flip_row

    # width, for centring on xc
    set width 0.0
    foreach name $names {
        lassign $unit($name) model w l nf
        set p [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
        set width [expr {$width + $nf * $p + 0.3 + ($model eq "pmos" ? 0.62 : 0) + $gap($model)}]
    }
    set kind($k) $model
    set x [expr {$xc - ($width - $gap($model)) / 2.0}]
    set xa $x
    set top $y

    foreach name $names {
        lassign $unit($name) model w l nf gate strips options
        set flip [expr {$flip_row != ([lsearch $turned $name] >= 0)}]
        at $x $y
        magic::gencell sg13g2::sg13_lv_$model X$name\_[incr count] w $w l $l nf $nf \
            guard 0 topc [expr {!$flip}] botc $flip conn_gates [expr {$nf > 1}] \
            viasrc 0 viadrn 0 viagate 0 {*}$options
        select cell X$name\_$count
        lassign [box values] x0 y0 x1 y1
        set top [expr {max($top, $y1)}]

        set off [expr {$model eq "pmos" ? 0.31 : 0.0}]
        set p [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
        set sb [expr {$model eq "pmos" ? 0.38 : ($w < 0.3 ? 0.175 : 0.25)}]
        set gx [expr {$x0 + $off + 0.15 + $p / 2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$x0 + $off + 0.15 + $j * $p}]
            if {!$flip} {
                set sy [expr {$y0 + $sb + 0.035}]
                via1 $sx $sy -0.15
                lappend stubs([expr {$k-1}]) [list [lindex $strips $j] $sx [expr {$sy + 0.1}] -1]
            } else {
                set sy [expr {$y1 - $sb - 0.035}]
                via1 $sx $sy 0.15
                lappend stubs([expr {$k+1}]) [list [lindex $strips $j] $sx [expr {$sy - 0.1}] 1]
            }
        }
        if {!$flip} {
            set gy [expr {$y1 - 0.15}]
            via1 $gx $gy 0.15
            lappend stubs([expr {$k+1}]) [list $gate $gx [expr {$gy - 0.1}] 1]
        } else {
            set gy [expr {$y0 + 0.15}]
            via1 $gx $gy -0.15
            lappend stubs([expr {$k-1}]) [list $gate $gx [expr {$gy + 0.1}] -1]
        }
        set x [expr {$x1 + $gap($model)}]
    }
    set extent($k) [list $xa [expr {$x - $gap($model)}]]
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
    set nets [lindex $plan $k]
    set ys $ytrack($k)
    set rows_here {}
    foreach r [list [expr {$k-1}] [expr {$k+1}]] {
        if {[info exists extent($r)]} {lappend rows_here $r}
    }

    set placed {}
    if {![info exists stubs($k)]} {set stubs($k) {}}
    foreach stub $stubs($k) {
        lassign $stub net sx sy side
        set found {}
        foreach name $nets yt $ys {
            if {[string trimright $name *] eq $net} {lappend found $yt}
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
        rect metal2 [expr {$sx-0.1}] [expr {min($sy, $yt-0.15)}] [expr {$sx+0.1}] [expr {max($sy, $yt+0.15)}]
        if {$joined} continue
        crect via2 $sx $yt 0.2 0.2
        lappend span($net,$yt) $sx
        set tie [lsearch -exact $nets $net*]
        if {$tie >= 0 && $yt == [lindex $ys $tie]} {
            crect via1 $sx $yt 0.2 0.2
        }
    }

    # shields and ties span their rows
    set xs_rows {}
    foreach r $rows_here {lappend xs_rows {*}$extent($r)}
    foreach name $nets yt $ys {
        set net [string trimright $name *]
        if {$net eq "-"} continue
        if {![info exists span($net,$yt)]} {lappend span($net,$yt) {*}$xs_rows}
        if {$name eq $net} continue

        # the tie: p+ to VSS beside its NMOS row, n+ to VCC in its PMOS row's well
        set want [expr {$net eq "VSS" ? "nmos" : "pmos"}]
        set tx {}
        foreach r $rows_here {if {$kind($r) eq $want} {lappend tx {*}$extent($r)}}
        set xa [expr {[tcl::mathfunc::min {*}$tx] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$tx] + 0.3}]
        lappend span($net,$yt) $xa $xb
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
}

if {[info exists clashes]} {error "stubs meet: [join $clashes {; }]"}

# ============================================================================
# tracks and spines
# ============================================================================
# a net on tracks in more than one channel, a port, or U (it reaches XCU) takes a spine
foreach key [array names span] {
    lassign [split $key ,] net yt
    lappend rungs($net) $yt
}
set needed {}
foreach net $spines {
    if {[llength $rungs($net)] > 1 || $net in $ports || $net eq "U"} {lappend needed $net}
}

# spine columns in the middle of the block, the supplies 1 um wide at its sides
set xs 0.0
array unset swidth
foreach net $needed {
    set sw [expr {$net in $wide ? 1.0 : 0.3}]
    if {[array size swidth] > 0} {set xs [expr {$xs + $last / 2 + $spitch - 0.3 + $sw / 2}]}
    set spine($net) $xs
    set swidth($net) $sw
    set last $sw
}
foreach net $needed {set spine($net) [expr {$spine($net) - $xs / 2.0 + $xc}]}

# every track runs from its first stub to its last and to its net's spine
foreach key [array names span] {
    lassign [split $key ,] net yt
    set xs [expr {[info exists spine($net)] ? $spine($net) : [lindex $span($key) 0]}]
    set xa [expr {min([tcl::mathfunc::min {*}$span($key)], $xs) - 0.25}]
    set xb [expr {max([tcl::mathfunc::max {*}$span($key)], $xs) + 0.25}]
    rect metal3 $xa [expr {$yt-0.1}] $xb [expr {$yt+0.1}]
    if {[info exists spine($net)]} {
        crect via3 $xs $yt 0.2 0.2
    } else {
        box [g [expr {$xa+0.05}]]um [g [expr {$yt-0.1}]]um [g [expr {$xa+0.25}]]um [g [expr {$yt+0.1}]]um
        label $net c metal3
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
# every other spine from its first track to its last.
foreach net $needed {
    set sw $swidth($net)
    set xs $spine($net)
    set ya [expr {[tcl::mathfunc::min {*}$rungs($net)] - 0.25}]
    set yb [expr {[tcl::mathfunc::max {*}$rungs($net)] + 0.25}]
    if {[lsearch {VCC VSS INP INN VBN} $net] >= 0} {set ya 0.0}
    if {[lsearch {VCC VSS OUT} $net] >= 0} {set yb $ytop}
    rect metal4 [expr {$xs-$sw/2}] $ya [expr {$xs+$sw/2}] $yb
    set yl [expr {$net eq "OUT" || $net in $wide ? $yb - 0.4 : $ya + 0.4}]
    box [g [expr {$xs-0.1}]]um [g [expr {$yl-0.1}]]um [g [expr {$xs+0.1}]]um [g [expr {$yl+0.1}]]um
    label $net c metal4
    set index [lsearch $ports $net]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

# ---- write
select top cell
puts "comparator size: [box values]"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
