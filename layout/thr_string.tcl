# ============================================================================
# thr_string.tcl  thr_string layout, Magic batch script
# ============================================================================
# Run from the project's root with the kit's magicrc (make layout).

# ---- device sizes of ip/thr_string.spice, um
# rppd as {w l}, cap_cmim as its side
set size(RS)   {24  0.85}
set size(RI)   {0.5 48}
set size(RR)   {2   7.96}
set size(CT)   63.2
set size(CR)   16.3
set size(CSB)  36.5

# ---- floorplan
# Three lanes, one a comparator, each a translated copy of the first: C_T with its four
# isolation resistors beside it, C_R, R_R, the mux and the select buffers under it. The tap
# bus runs over the lanes to the string column on the right, and the channel of supply, V_L
# and select tracks runs under them, so that no select line comes near a tap.
set lane_pitch 74.0
set ports {VCC VSS VREF SBOT VL TH0 TH1 VTAP1 VTAP2 VTAP3}

# tap bus, H10 on top as on the string
set taps {H10 H11 H12 H13}
set tap_y(H10) 69.0
set tap_y(H11) 68.0
set tap_y(H12) 67.0
set tap_y(H13) 66.0

# channel
set channel {VCC VSS VL TH0 TH1}
set track_y(VCC) -19.5
set track_y(VSS) -21.0
set track_y(VL)  -22.5
set track_y(TH0) -24.0
set track_y(TH1) -25.5

# mux: its tracks over the transistors, the select lines under them
set mux_y(VTAP) -2.0
set mux_y(NA)   -2.65
set mux_y(NB)   -3.3
set mux_y(P10)  -3.95
set mux_y(P11)  -4.6
set mux_y(P12)  -5.25
set mux_y(P13)  -5.9
set select_y(S0)  -11.3
set select_y(S0B) -11.9
set select_y(S1)  -12.5
set select_y(S1B) -13.1
# bottom of every active area in the row
set yb -10.5

# each transmission gate as {name, left strap, right strap, PMOS gate, NMOS gate}
set gates {
    {A0 P10 NA   S0  S0B}
    {A1 P11 NA   S0B S0}
    {B0 P12 NB   S0  S0B}
    {B1 P13 NB   S0B S0}
    {V0 NA  VTAP S1  S1B}
    {V1 NB  VTAP S1B S1}
}
set device_pitch 1.4

# ---- helpers
source layout/lib/draw.tcl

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

# a bare via where both metals already cover it
proc via {n x y} {
    crect via$n $x $y 0.2 0.2
}

# a vertical line on metal n from y0 to y1
proc vline {n x y0 y1 {w 0.4}} {
    rect metal$n [expr {$x-$w/2}] [expr {min($y0,$y1)-0.25}] [expr {$x+$w/2}] [expr {max($y0,$y1)+0.25}]
}

# a vertical line on metal3 or metal5 down to a Metal4 channel track, with the via onto it
proc drop {n x y0 name {w 0.4}} {
    global track_y span
    lappend span($name) $x
    set yt $track_y($name)
    vline $n $x $y0 $yt $w
    if {$n == 3} {cut 3 $x $yt} else {cut 4 $x $yt}
}

# TopVia1 at x y: a 0.8 um Metal5 pad, and TopMetal1 from there to y1
proc topvia {x y y1 {w 2.0}} {
    crect metal5 $x $y 0.8 0.8
    crect via5 $x $y 0.62 0.62
    rect metal6 [expr {$x-$w/2}] [expr {min($y,$y1)-0.82}] [expr {$x+$w/2}] [expr {max($y,$y1)+0.82}]
}

# rppd with its body centred on cx cy
proc resistor {name size cx cy} {
    lassign $size w l
    # Magic places the cell by its poly, 0.43 um past the body at each end
    at [expr {$cx - $w/2}] [expr {$cy - $l/2 - 0.43}]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
}

# cap_cmim centred on cx cy
proc capacitor {name s cx cy} {
    at [expr {$cx - $s/2 - 0.6}] [expr {$cy - $s/2 - 0.6}]
    magic::gencell sg13g2::cap_cmim $name w $s l $s wmax 75 lmax 75
}

proc label_port {name layer x y} {
    global ports
    crect $layer $x $y 0.4 0.4
    box [g [expr {$x-0.2}]]um [g [expr {$y-0.2}]]um [g [expr {$x+0.2}]]um [g [expr {$y+0.2}]]um
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# ---- start
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
drc off
load thr_string

# ============================================================================
# lanes
# ============================================================================
set iso_l [lindex $size(RI) 1]
set rr_l [lindex $size(RR) 1]
set ct_side [expr {$size(CT) + 1.2}]
set cr_side [expr {$size(CR) + 1.2}]

for {set k 1} {$k <= 3} {incr k} {
    set lx [expr {($k - 1) * $lane_pitch}]

    # ---- C_T, C_R and R_R
    # C_R hangs under C_T, their bottom plates one Metal5 plate (VR_k). The 0.2 um gap keeps
    # the two top plates 1.64 um apart (TM1.b).
    capacitor XCT_$k $size(CT) [expr {$lx + $ct_side/2}] [expr {$ct_side/2}]
    capacitor XCR_$k $size(CR) [expr {$lx + $cr_side/2}] [expr {-$cr_side/2 - 0.2}]
    rect metal5 $lx -0.3 [expr {$lx + $cr_side}] 0.1
    set xv [expr {$lx + $cr_side/2}]
    topvia $xv -18.8 [expr {-$cr_side + 1.3}]
    drop 5 $xv -18.8 VL 0.8

    set xr [expr {$lx + 20.0}]
    set rr_top -1.3
    resistor XRR_$k $size(RR) $xr [expr {$rr_top - $rr_l/2}]
    set yt [expr {$rr_top + 0.24}]
    set yl [expr {$rr_top - $rr_l - 0.24}]
    stack $xr $yt 2 5
    rect metal5 [expr {$xr-0.4}] [expr {$yt-0.25}] [expr {$xr+0.4}] 0.5
    stack $xr $yl 2 5
    drop 5 $xr $yl VL 0.8

    # ---- isolation resistors
    # Bodies 62 down to 14 um: the tap ends sit right under the bus, the mux ends come down
    # beside C_T to the mux's own tracks.
    set i 0
    foreach tap $taps {
        set xi [expr {$lx + 66.0 + 1.8 * $i}]
        resistor XRI[string range $tap 1 end]_$k $size(RI) $xi [expr {62.0 - $iso_l/2}]
        set ytop [expr {62.0 + 0.24}]
        set ybot [expr {62.0 - $iso_l - 0.24}]
        cut 2 $xi $ytop
        vline 3 $xi $ytop $tap_y($tap)
        cut 3 $xi $tap_y($tap)
        lappend tap_span($tap) $xi
        set p P[string range $tap 1 end]
        cut 2 $xi $ybot
        vline 3 $xi $ybot $mux_y($p)
        crect metal2 $xi $mux_y($p) 0.5 0.3
        via 2 $xi $mux_y($p)
        set mux_span($p) [list $xi]
        incr i
    }

    # ---- mux
    # Six PMOS then six NMOS, gate contacts at the bottom. Each device's source and drain
    # straps run up on Metal1 to the Metal2 track of their net.
    set x0 [expr {$lx + 45.0}]
    set mux_span(VTAP) [list [expr {$lx + 43.5}]]
    foreach net {NA NB} {set mux_span($net) {}}
    set i 0
    foreach type {pmos nmos} {
        foreach gate $gates {
            lassign $gate name left right pgate ngate
            if {$type eq "pmos"} {
                set cx [expr {$x0 + 1.2 + $device_pitch * $i}]
                at [expr {$cx - 0.715}] [expr {$yb - 0.37}]
                magic::gencell sg13g2::sg13_lv_pmos XMP${name}_$k w 4 l 0.13 nf 1 topc 0 botc 1
                set top [expr {$yb + 3.93}]
                set sel $pgate
            } else {
                set cx [expr {$x0 + 1.2 + $device_pitch * ($i - 1) + 2.4}]
                at [expr {$cx - 0.405}] [expr {$yb - 0.37}]
                magic::gencell sg13g2::sg13_lv_nmos XMN${name}_$k w 1 l 0.13 nf 1 topc 0 botc 1
                set top [expr {$yb + 0.93}]
                set sel $ngate
            }
            foreach side {-1 1} net [list $left $right] {
                set xs [expr {$cx + 0.255 * $side}]
                rect metal1 [expr {$xs-0.13}] [expr {$top-0.1}] [expr {$xs+0.13}] [expr {$mux_y($net)+0.15}]
                via 1 $xs $mux_y($net)
                lappend mux_span($net) $xs
            }
            # gate down to its select line
            rect metal2 [expr {$cx-0.1}] [expr {$select_y($sel)-0.15}] [expr {$cx+0.1}] [expr {$yb-0.22}]
            via 2 $cx $select_y($sel)
            lappend select_span($sel) $cx
            incr i
        }
    }
    set pmos_right [expr {$x0 + 1.2 + $device_pitch * 5 + 0.715}]
    set nmos_right [expr {$cx + 0.405}]

    # PMOS well and its tie on the left, joined on Metal1 to the buffers' VDD rail
    rect nwell [expr {$x0 - 0.7}] [expr {$yb - 0.4}] [expr {$pmos_right + 0.1}] [expr {$yb + 4.4}]
    rect nsd [expr {$x0 - 0.3}] $yb [expr {$x0 + 0.3}] [expr {$yb + 4.0}]
    rect nsc [expr {$x0 - 0.15}] [expr {$yb + 0.15}] [expr {$x0 + 0.15}] [expr {$yb + 3.85}]
    rect metal1 [expr {$x0 - 0.15}] -14.44 [expr {$x0 + 0.15}] [expr {$yb + 3.85}]
    rect metal1 [expr {$x0 - 0.15}] -14.44 [expr {$x0 + 1.1}] -14.0

    # substrate tie right of the NMOS
    set xt [expr {$nmos_right + 0.8}]
    rect psd [expr {$xt - 0.3}] $yb [expr {$xt + 0.3}] [expr {$yb + 1.0}]
    rect psc [expr {$xt - 0.15}] [expr {$yb + 0.15}] [expr {$xt + 0.15}] [expr {$yb + 0.85}]
    rect metal1 [expr {$xt - 0.15}] [expr {$yb + 0.1}] [expr {$xt + 0.15}] [expr {$yb + 0.9}]
    stack $xt [expr {$yb + 0.5}] 1 3
    drop 3 $xt [expr {$yb + 0.5}] VSS

    # ---- select buffers
    # TH0 -> S0B -> S0 and TH1 -> S1B -> S1, abutted on one row
    set buffers {{IS0B S0B TH0} {IS0 S0 S0B} {IS1B S1B TH1} {IS1 S1 S1B}}
    set yc -18.0
    set j 0
    foreach buffer $buffers {
        lassign $buffer name out in
        set bx [expr {$x0 + 1.0 + 1.44 * $j}]
        at $bx $yc
        getcell sg13g2_inv_1 child 0 0
        # output up to its select line
        set xy [expr {$bx + 0.97}]
        via 1 $xy [expr {$yc + 2.9}]
        rect metal2 [expr {$xy-0.1}] [expr {$yc + 2.75}] [expr {$xy+0.1}] [expr {$select_y($out)+0.15}]
        via 2 $xy $select_y($out)
        lappend select_span($out) $xy
        # input from TH0 or TH1 in the channel, or from the buffer before it on Metal1
        set xa [expr {$bx + 0.4675}]
        if {[string match TH* $in]} {
            crect metal2 $xa [expr {$yc + 1.685}] 0.4 0.4
            via 1 $xa [expr {$yc + 1.685}]
            cut 2 $xa [expr {$yc + 1.685}]
            drop 3 $xa [expr {$yc + 1.685}] $in
        } else {
            rect metal1 [expr {$bx - 0.585}] [expr {$yc + 1.52}] [expr {$bx + 0.46}] [expr {$yc + 1.85}]
        }
        incr j
    }
    set bx_end [expr {$x0 + 1.0 + 1.44 * $j}]
    stack $x0 -14.22 1 3
    drop 3 $x0 -14.22 VCC
    rect metal1 [expr {$bx_end - 0.1}] [expr {$yc - 0.22}] [expr {$bx_end + 0.8}] [expr {$yc + 0.22}]
    stack [expr {$bx_end + 0.5}] $yc 1 3
    drop 3 [expr {$bx_end + 0.5}] $yc VSS

    # ---- select lines and mux tracks
    foreach net [array names select_span] {
        set xa [expr {[tcl::mathfunc::min {*}$select_span($net)] - 0.15}]
        set xb [expr {[tcl::mathfunc::max {*}$select_span($net)] + 0.15}]
        rect metal3 $xa [expr {$select_y($net)-0.15}] $xb [expr {$select_y($net)+0.15}]
    }
    array unset select_span
    foreach net [array names mux_span] {
        set xa [expr {[tcl::mathfunc::min {*}$mux_span($net)] - 0.15}]
        set xb [expr {[tcl::mathfunc::max {*}$mux_span($net)] + 0.15}]
        rect metal2 $xa [expr {$mux_y($net)-0.15}] $xb [expr {$mux_y($net)+0.15}]
    }
    array unset mux_span

    # ---- VTAP up to C_T's top plate
    set xv [expr {$lx + 43.5}]
    stack $xv $mux_y(VTAP) 2 5
    topvia $xv $mux_y(VTAP) 1.6
    label_port VTAP$k metal5 $xv [expr {$mux_y(VTAP) - 0.6}]
}

# ============================================================================
# string column
# ============================================================================
# C_SB under the string. VSS comes up on a Metal3 spine at its left, for the dummy input.
set lanes_right [expr {2 * $lane_pitch + 71.85}]
set x_spine [expr {$lanes_right + 1.55}]
set csb_side [expr {$size(CSB) + 1.2}]
set csb_left [expr {$x_spine + 2.0}]
set column_right [expr {$csb_left + $csb_side}]

# ---- string: 26 units and a dummy at each end, 2 um apart
# Each unit's bottom terminal and the next one's top terminal are one Metal1/Metal2 plate, so
# the taps are those plates. The dummies are covered in Metal2, which shorts them to VREF and
# SBOT.
set rs_w [lindex $size(RS) 0]
set pitch 2.0
set xs [expr {$column_right - $rs_w/2 - 0.2}]
set ys0 68.2
set nodes [list VREF]
for {set n 1} {$n <= 25} {incr n} {lappend nodes H$n}
lappend nodes SBOT
for {set j 0} {$j <= 27} {incr j} {
    set yj [expr {$ys0 - $pitch * $j}]
    if {$j == 0 || $j == 27} {
        resistor XRD[expr {$j ? 2 : 1}] $size(RS) $xs $yj
        rect metal2 [expr {$xs-$rs_w/2+0.07}] [expr {$yj-0.85}] [expr {$xs+$rs_w/2-0.07}] [expr {$yj+0.85}]
    } else {
        resistor XR$j $size(RS) $xs $yj
    }
    if {$j < 27} {
        set yp [expr {$yj - $pitch/2}]
        rect metal1 [expr {$xs-$rs_w/2+0.02}] [expr {$yj-1.48}] [expr {$xs+$rs_w/2-0.02}] [expr {$yj-0.52}]
        rect metal2 [expr {$xs-$rs_w/2+0.07}] [expr {$yj-1.52}] [expr {$xs+$rs_w/2-0.07}] [expr {$yj-0.48}]
        set plate_y([lindex $nodes $j]) $yp
    }
}

# ---- taps up to the bus
set i 0
foreach tap [lreverse $taps] {
    set xt [expr {$xs - $rs_w/2 + 0.5 + 1.0 * $i}]
    via 2 $xt $plate_y($tap)
    crect metal3 $xt $plate_y($tap) 0.5 0.5
    vline 3 $xt $plate_y($tap) $tap_y($tap)
    cut 3 $xt $tap_y($tap)
    lappend tap_span($tap) $xt
    incr i
}
# Each track starts over the first C_T, so that every C_T has the bus alike above it.
foreach tap $taps {
    set xa 0.0
    set xb [expr {[tcl::mathfunc::max {*}$tap_span($tap)] + 0.25}]
    rect metal4 $xa [expr {$tap_y($tap)-0.25}] $xb [expr {$tap_y($tap)+0.25}]
}

# ---- C_SB: SBOT on its bottom plate, VREF on TopMetal1 over the string's right end
set csb_cx [expr {$csb_left + $csb_side/2}]
set csb_cy [expr {$plate_y(SBOT) - 1.0 - 1.7 - $csb_side/2}]
capacitor XCSB $size(CSB) $csb_cx $csb_cy
set xb [expr {$xs + 2.0}]
stack $xb $plate_y(SBOT) 2 5
rect metal5 [expr {$xb-0.4}] [expr {$csb_cy + $csb_side/2 - 1.0}] [expr {$xb+0.4}] [expr {$plate_y(SBOT)+0.25}]
label_port SBOT metal5 $xb [expr {$plate_y(SBOT) - 1.0}]
set xr [expr {$xs + $rs_w/2 - 3.0}]
stack $xr $plate_y(VREF) 2 5
topvia $xr $plate_y(VREF) [expr {$csb_cy + $csb_side/2 - 2.0}]
label_port VREF metal5 $xr [expr {$plate_y(VREF) - 0.6}]

# ---- dummy comparator input on VREF, left of the string's top
set xm [expr {$csb_left + 8.0}]
set ym [expr {$ys0 - 1.0}]
at [expr {$xm - 1.59}] [expr {$ym - 0.92}]
magic::gencell sg13g2::sg13_lv_nmos XMDUM w 1.1 l 2.5 nf 1
# gate over the device to the top dummy's plate, clear of the drain and source
rect metal2 [expr {$xm-0.3}] [expr {$ym+0.625}] [expr {$xm+0.3}] [expr {$ym+1.6}]
rect metal2 [expr {$xm-0.3}] [expr {$ym+1.3}] [expr {$xs-$rs_w/2+0.5}] [expr {$ym+1.6}]
# drain and source to VSS, with a substrate tie beside them
set xt [expr {$xm - 4.0}]
rect psd [expr {$xt - 0.3}] [expr {$ym - 0.9}] [expr {$xt + 0.3}] [expr {$ym + 0.9}]
rect psc [expr {$xt - 0.15}] [expr {$ym - 0.75}] [expr {$xt + 0.15}] [expr {$ym + 0.75}]
rect metal1 [expr {$xt - 0.15}] [expr {$ym - 0.8}] [expr {$xt + 0.15}] [expr {$ym + 0.8}]
via 1 $xt $ym
rect metal2 [expr {$x_spine - 0.25}] [expr {$ym - 0.15}] [expr {$xm + 1.54}] [expr {$ym + 0.15}]
via 2 $x_spine $ym
vline 3 $x_spine $ym $track_y(VSS) 0.8
cut 3 $x_spine $track_y(VSS)
lappend span(VSS) $x_spine

# ============================================================================
# channel tracks and ports
# ============================================================================
foreach name $channel {
    set y $track_y($name)
    set xa -2.0
    set xb [expr {[tcl::mathfunc::max {*}$span($name)] + 0.25}]
    rect metal4 $xa [expr {$y-0.25}] $xb [expr {$y+0.25}]
    label_port $name metal4 [expr {$xa + 0.5}] $y
}

# ---- write
select top cell
puts "thr_string size: [box values]"
file mkdir build/layout
gds write build/layout/thr_string.gds
quit -noprompt
