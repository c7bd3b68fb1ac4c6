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
set unit(MT)  {nmos 2    1    8  VBN {VSS T VSS T VSS T VSS T VSS}}
set unit(MU1) {nmos 2    1    1  VBN {U VSS}}
set unit(S1)  {nmos 2    1    4  D1  {G1 VCC G1 VCC G1}}
set unit(S2)  {nmos 2    1    4  D2  {G2 VCC G2 VCC G2}}
set unit(K1)  {nmos 2    1    4  VBN {VSS G1 VSS G1 VSS}}
set unit(K2)  {nmos 2    1    4  VBN {VSS G2 VSS G2 VSS}}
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

# ---- rows, bottom to top
# units; source and drain tracks below the row, nearest first, the last one on the tie; gate
# tracks above the row, nearest first. A track that no unit of its row reaches is a shield
# across the row, and "-" leaves a track's place empty. X and Z set the comparator's speed: they keep to the two rows of the output
# stage, and neither runs beside its own inverted copy (X beside Z, Z beside OUT), whose
# coupling the gain multiplies. Nor do D1 and D2 or G1 and G2 run side by side.
set rows {
    {{MT MT}
     {T VSS} {VBN}}
    {{ND A B A B A B A B A B ND}
     {D1 T D2 VSS} {INP VSS INN}}
    {{ND B A B A B A B A B A ND}
     {D2 T D1 VSS} {INN VSS INP}}
    {{K1 S1 S2 K2}
     {G1 VCC G2 VSS} {D1 VBN D2}}
    {{M7 M8 M10 KX M12 MU3 MU1}
     {X - Y OUT UB U VSS} {Y Z VSS U VBN}}
    {{M6 M5 M9 KZ M11}
     {X - Z Y VCC} {G1 VCC G2 UB OUT}}
    {{M3 M4 MU4 MU2}
     {D1 UB D2 U VCC} {G1 VCC G2 U VSS}}
}

# Upside down, with the gate contact below: M10's gate joins X and M11's joins Z on the tracks
# that already carry them, so that neither net needs a third track.
set flipped {M10 M11}

# ---- spines, Metal4 columns that join each net's tracks
set spines {VSS INP T INN D1 G1 X VBN Z U UB OUT Y G2 D2 VCC}
set ports  {VCC VSS INP INN VBN OUT}
set wide   {VCC VSS}

# ---- floorplan
set pitch  0.9
set spitch 1.0
set xc     0.0

# ---- helpers
proc g {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

proc crect {layer x y w h} {
    rect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
}

proc at {x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
}

# via1 onto a device's Metal1, with pads that stay within the kit's strip pitch; the Metal1
# pad reaches out by `reach` (down if negative) to make up the least area on the smallest strips
proc via1 {x y {reach 0}} {
    set y0 [expr {$y - 0.105 + min($reach, 0)}]
    set y1 [expr {$y + 0.105 + max($reach, 0)}]
    rect metal1 [expr {$x-0.145}] $y0 [expr {$x+0.145}] $y1
    crect metal2 $x $y 0.29 0.2
    crect via1 $x $y 0.2 0.2
}

# One channel of Metal3 tracks: each stub lands on the last track of its net, through the tie
# too if that is the one; a track that no stub reaches spans the row as a shield.
proc tracks {nets yts stubs xa xb {ytie ""}} {
    global span
    foreach net $nets yt $yts {set track($net) $yt}
    foreach stub $stubs {
        lassign $stub net sx sy
        set yt $track($net)
        rect metal2 [expr {$sx-0.1}] [expr {min($sy, $yt-0.15)}] [expr {$sx+0.1}] [expr {max($sy, $yt+0.15)}]
        crect via2 $sx $yt 0.2 0.2
        if {$yt == $ytie} {crect via1 $sx $yt 0.2 0.2}
        lappend span($net,$yt) $sx
    }
    foreach net $nets yt $yts {
        if {$net ne "-" && ![info exists span($net,$yt)]} {lappend span($net,$yt) $xa $xb}
    }
}

# ---- start
drc off
units microns
load comparator

# ============================================================================
# device rows
# ============================================================================
# Each unit is placed by its lower left corner. Its source and drain strips take a via at
# their lower end and a Metal2 stub down to the row's tracks; the gate contact on top takes
# one up. The offsets below are those of the kit's generator with the gate contact on top.
set gap(nmos) 0.4
set gap(pmos) 0.0
set y 0.0
set count 0

foreach row $rows {
    lassign $row names sd_tracks gate_tracks

    # width, for centring on xc
    set width 0.0
    foreach name $names {
        lassign $unit($name) model w l nf
        set p [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
        set width [expr {$width + $nf * $p + 0.3 + ($model eq "pmos" ? 0.62 : 0) + $gap($model)}]
    }
    set x [expr {$xc - ($width - $gap($model)) / 2.0}]
    set xa $x

    # the row sits above its source and drain tracks
    set ytie [expr {$y + 0.5}]
    set yrow [expr {$ytie + $pitch * [llength $sd_tracks] + 0.2}]
    set top $yrow
    set stubs_sd {}
    set stubs_gate {}

    foreach name $names {
        lassign $unit($name) model w l nf gate strips options
        at $x $yrow
        set flip [expr {[lsearch $flipped $name] >= 0}]
        magic::gencell sg13g2::sg13_lv_$model X$name\_[incr count] w $w l $l nf $nf \
            guard 0 topc [expr {!$flip}] botc $flip conn_gates [expr {$nf > 1}] \
            viasrc 0 viadrn 0 viagate 0 {*}$options
        select cell X$name\_$count
        lassign [box values] x0 y0 x1 y1
        set top [expr {max($top, $y1)}]

        set off [expr {$model eq "pmos" ? 0.31 : 0.0}]
        set p [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
        # strips start 0.25 um up (0.38 in the n-well); an NMOS under 0.3 um has its own
        set sb [expr {$model eq "pmos" ? 0.38 : ($w < 0.3 ? 0.175 : 0.25)}]
        set gx [expr {$x0 + $off + 0.15 + $p / 2.0}]
        if {!$flip} {
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$x0 + $off + 0.15 + $k * $p}]
                set sy [expr {$y0 + $sb + 0.035}]
                via1 $sx $sy -0.15
                lappend stubs_sd [list [lindex $strips $k] $sx [expr {$sy + 0.1}]]
            }
            set gy [expr {$y1 - 0.15}]
            via1 $gx $gy 0.15
            lappend stubs_gate [list $gate $gx [expr {$gy - 0.1}]]
        } else {
            # the same device upside down: gate to the lower tracks, strips to the upper ones
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$x0 + $off + 0.15 + $k * $p}]
                set sy [expr {$y1 - $sb - 0.035}]
                via1 $sx $sy 0.15
                lappend stubs_gate [list [lindex $strips $k] $sx [expr {$sy - 0.1}]]
            }
            set gy [expr {$y0 + 0.15}]
            via1 $gx $gy -0.15
            lappend stubs_sd [list $gate $gx [expr {$gy + 0.1}]]
        }
        set x [expr {$x1 + $gap($model)}]
    }
    set xb [expr {$x - $gap($model)}]

    # ---- source and drain tracks, the last one over the substrate or well tie
    set yts {}
    set n 0
    foreach net $sd_tracks {
        incr n
        lappend yts [expr {$n == [llength $sd_tracks] ? $ytie : $yrow - 0.2 - $pitch * ($n - 0.5)}]
    }
    tracks $sd_tracks $yts $stubs_sd $xa $xb $ytie
    if {$model eq "nmos"} {
        rect psd [expr {$xa-0.3}] [expr {$ytie-0.18}] [expr {$xb+0.3}] [expr {$ytie+0.18}]
        set contact psc
    } else {
        rect nwell [expr {$xa-0.6}] [expr {$ytie-0.6}] [expr {$xb+0.6}] $top
        rect nsd [expr {$xa-0.3}] [expr {$ytie-0.18}] [expr {$xb+0.3}] [expr {$ytie+0.18}]
        set contact nsc
    }
    rect metal1 [expr {$xa-0.3}] [expr {$ytie-0.15}] [expr {$xb+0.3}] [expr {$ytie+0.15}]
    rect $contact [expr {$xa-0.2}] [expr {$ytie-0.08}] [expr {$xb+0.2}] [expr {$ytie+0.08}]
    lappend span([lindex $sd_tracks end],$ytie) [expr {$xa-0.3}] [expr {$xb+0.3}]

    # ---- gate tracks
    set yts {}
    set n 0
    foreach net $gate_tracks {lappend yts [expr {$top + 0.2 + $pitch * ([incr n] - 0.5)}]}
    tracks $gate_tracks $yts $stubs_gate $xa $xb
    set y [expr {$top + 0.2 + $pitch * [llength $gate_tracks] + 0.3}]
    lappend extent $xa $xb
}
set ytop $y

# ============================================================================
# tracks and spines
# ============================================================================
set xmin [tcl::mathfunc::min {*}$extent]
set xmax [tcl::mathfunc::max {*}$extent]

# spine columns in the middle of the block, the supplies 1 um wide at its sides
set xs 0.0
foreach net $spines {
    set sw [expr {[lsearch $wide $net] >= 0 ? 1.0 : 0.3}]
    if {[info exists swidth]} {set xs [expr {$xs + $last / 2 + $spitch - 0.3 + $sw / 2}]}
    set spine($net) $xs
    set swidth($net) $sw
    set last $sw
}
foreach net $spines {set spine($net) [expr {$spine($net) - $xs / 2.0 + $xc}]}

# every track runs from its first stub to its last and to its net's spine
foreach key [array names span] {
    lassign [split $key ,] net yt
    set xs $spine($net)
    set xa [expr {min([tcl::mathfunc::min {*}$span($key)], $xs) - 0.25}]
    set xb [expr {max([tcl::mathfunc::max {*}$span($key)], $xs) + 0.25}]
    rect metal3 $xa [expr {$yt-0.15}] $xb [expr {$yt+0.15}]
    crect via3 $xs $yt 0.2 0.2
    lappend rungs($net) $yt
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
foreach net $spines {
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
