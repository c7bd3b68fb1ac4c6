# ============================================================================
# cmp_bias.tcl  cmp_bias layout, Magic batch script
# ============================================================================
# Run from the project's root with the kit's magicrc (make layout).

# ---- floorplan, um
# The two VBN holds sit at the bottom, the NMOS row above them on its VSS rail, then the
# Metal3 channel and the PMOS row under its VCC rail, with the filter right of the PMOS row.
set hold     70
set y_vss    73.6
set y_nt     76.5
set pitch    1.0
set tracks   {S SB VBN ICMP M F}
set y_pb     [expr {$y_nt + 1.2 + [llength $tracks] * $pitch}]
set row      12
set y_vcc    [expr {$y_pb + $row + 1.5}]
set x_well0  0.7
set ports    {VCC VSS ICMP VBN}

# ---- helpers
source layout/lib/draw.tcl

proc track_y {name} {
    global tracks pitch y_nt
    return [expr {$y_nt + 1.2 + $pitch * [lsearch $tracks $name]}]
}

# a 0.2 um cut of via1..via4 centred on x y, with pads of the given size on both metals
proc cut {n x y {pad 0.5}} {
    crect metal$n $x $y $pad $pad
    crect metal[expr {$n + 1}] $x $y $pad $pad
    crect via$n $x $y 0.2 0.2
}

proc stack {x y lo hi {pad 0.5}} {
    for {set n $lo} {$n < $hi} {incr n} {cut $n $x $y $pad}
}

# a Metal2 line from y0 to the track of its net, with the via onto the Metal3 track
# Each track is drawn later over the span of its drops.
proc drop {x y0 name} {
    global span
    lappend span($name) $x
    set yt [track_y $name]
    rect metal2 [expr {$x-0.1}] [expr {min($y0,$yt)-0.15}] [expr {$x+0.1}] [expr {max($y0,$yt)+0.15}]
    cut 2 $x $yt 0.3
}

# a Metal4 line from a stack at x y0 down to its track
proc drop4 {x y0 name} {
    global span
    lappend span($name) $x
    set yt [track_y $name]
    rect metal4 [expr {$x-0.2}] [expr {min($y0,$yt)-0.25}] [expr {$x+0.2}] [expr {max($y0,$yt)+0.25}]
    cut 3 $x $yt
}

# One generated cell for each kind of device, placed by its origin. A MOS's origin lies
# 0.095 um off the active's centre, towards its gate contacts.
proc device {type args} {
    global made
    set key [list $type {*}$args]
    if {[info exists made($key)]} {return $made($key)}
    set before [cellname list children cmp_bias]
    at 0 0
    magic::gencell sg13g2::$type NEW {*}$args
    foreach c [cellname list children cmp_bias] {
        if {[lsearch $before $c] < 0} {set made($key) $c}
    }
    select cell NEW
    delete
    return $made($key)
}

proc place {cell x y {turn ""}} {
    at $x $y
    if {$turn eq ""} {getcell $cell child 0 0} else {getcell $cell $turn child 0 0}
}

# ---- start
gds readonly true
drc off
load cmp_bias

# ============================================================================
# MOS rows
# ============================================================================
# Every MOS takes its gate contacts on the channel side, and each source or drain strip runs
# on Metal2 to the VCC or VSS rail or down to its track. strip and gate give the x of
# diffusion k and of finger k (from 0) of a device of nf fingers centred on x.
proc strip {x l nf k} {return [expr {$x + ($k - $nf/2.0) * ($l + 0.38)}]}
proc gate  {x l nf k} {return [expr {$x + ($k + 0.5 - $nf/2.0) * ($l + 0.38)}]}

proc pmos {x w l nf} {
    global y_pb
    set cell [device sg13_lv_pmos w $w l $l nf $nf topc 0 botc 1 conn_gates 0 viagate 0]
    place $cell $x [expr {$y_pb + $w/2.0 - 0.095}]
}

proc nmos {x w l nf} {
    global y_nt
    set cell [device sg13_lv_nmos w $w l $l nf $nf topc 1 botc 0 conn_gates 0 viagate 0]
    place $cell $x [expr {$y_nt - $w/2.0 + 0.095}]
}

# strip of a PMOS up to VCC, or of an NMOS down to VSS
proc p_up {x w} {
    global y_pb y_vcc
    rect metal2 [expr {$x-0.1}] [expr {$y_pb + $w - 0.2}] [expr {$x+0.1}] $y_vcc
}
proc n_down {x w} {
    global y_nt y_vss
    rect metal2 [expr {$x-0.1}] $y_vss [expr {$x+0.1}] [expr {$y_nt - $w + 0.2}]
}

# gate contacts joined on Metal1 from finger x0 to x1, and a via down to the track at xv
proc p_gate {x0 x1 xv name} {
    global y_pb
    rect metal1 [expr {$x0-0.44}] [expr {$y_pb-0.30}] [expr {$x1+0.44}] [expr {$y_pb-0.14}]
    cut 1 $xv [expr {$y_pb-0.35}] 0.4
    drop $xv [expr {$y_pb-0.35}] $name
}
proc n_gate {x0 x1 xv name} {
    global y_nt
    rect metal1 [expr {$x0-0.44}] [expr {$y_nt+0.14}] [expr {$x1+0.44}] [expr {$y_nt+0.30}]
    cut 1 $xv [expr {$y_nt+0.35}] 0.4
    drop $xv [expr {$y_nt+0.35}] $name
}

# ---- PMOS row: XMPB half, XMP0/XMP1, XMPB half
# The mirror is three diffusions of two 8 um / 1 um fingers: an end dummy and an XMP0
# finger, XMP1's two, then an XMP0 finger and an end dummy. Each mirror finger has its drain
# at a diffusion's end and its source on a strip shared with its neighbour, so all four see
# the same edges. Mirror drains A B B A, A = XMP0 (ICMP), B = XMP1 (VBN).
set drains {ICMP VBN VBN ICMP}
lassign $drains d0 d1 d2 d3
set half   [expr {2 * 0.69 + 0.15}]
set m_step [expr {2 * $half + 0.6}]
set b_step [expr {2 * $half + 0.8}]
set x_m [expr {$x_well0 + 1.0 + $half + $b_step + $m_step}]
foreach c {-1 0 1} nets [list "VCC VCC $d0" "$d1 VCC $d2" "$d3 VCC VCC"] {
    set xc [expr {$x_m + $c * $m_step}]
    pmos $xc 8 1 2
    foreach k {0 1 2} net $nets {
        set x [strip $xc 1 2 $k]
        if {$net eq "VCC"} {p_up $x 8} else {drop $x [expr {$y_pb+0.2}] $net}
    }
}
p_gate [gate [expr {$x_m - $m_step}] 1 2 1] [gate [expr {$x_m + $m_step}] 1 2 0] \
    [gate $x_m 1 2 0] ICMP

# end dummies: gate contact on Metal1 to the outer strip
foreach {c k side} {-1 0 1 1 2 -1} {
    set x [strip [expr {$x_m + $c * $m_step}] 1 2 $k]
    set xg [expr {$x + $side * 0.69}]
    rect metal1 [expr {min($x - $side*0.15, $xg)}] [expr {$y_pb-0.30}] \
        [expr {max($x - $side*0.15, $xg)}] [expr {$y_pb+0.2}]
}

# XMPB, 48 um / 1 um, in two halves of two 12 um fingers, one each side of the mirror, with
# the gate via on the outer finger. Wider fingers leave the model's range: a PMOS finger's
# current falls behind w from ~14 um.
foreach c {-1 1} outer {0 1} {
    set xc [expr {$x_m + $c * ($m_step + $b_step)}]
    pmos $xc 12 1 2
    p_up [strip $xc 1 2 0] 12
    drop [strip $xc 1 2 1] [expr {$y_pb+0.2}] M
    p_up [strip $xc 1 2 2] 12
    p_gate [gate $xc 1 2 0] [gate $xc 1 2 1] [gate $xc 1 2 $outer] ICMP
}
set x_end [expr {$x_m + $m_step + $b_step + $half}]

# ---- XMPS, the sense's 5/8 copy of the mirror, gate on the filtered ICMP
# one 10 um finger, within 1 % of 5/8 of the mirror's 8 um fingers
set x_ps [expr {$x_end + 0.8 + 0.84}]
pmos $x_ps 10 1 1
drop [strip $x_ps 1 1 0] [expr {$y_pb+0.2}] S
p_up [strip $x_ps 1 1 1] 10
p_gate $x_ps $x_ps $x_ps F

# ---- XMIP and XMSW
# The short devices' strips sit 0.51 um apart, so their gates leave sideways to a via 1 um off.
proc p_side_gate {x name} {
    global y_pb
    rect metal1 [expr {$x-0.13}] [expr {$y_pb-0.30}] [expr {$x+1.0}] [expr {$y_pb-0.14}]
    cut 1 [expr {$x+1.0}] [expr {$y_pb-0.35}] 0.4
    drop [expr {$x+1.0}] [expr {$y_pb-0.35}] $name
}
set x_ip [expr {$x_ps + 0.84 + 0.8 + 0.405}]
pmos $x_ip 0.6 0.13 1
drop [strip $x_ip 0.13 1 0] [expr {$y_pb+0.2}] SB
p_up [strip $x_ip 0.13 1 1] 0.6
p_side_gate $x_ip S

set x_sw [expr {$x_ip + 2.4}]
pmos $x_sw 4 0.13 1
drop [strip $x_sw 0.13 1 0] [expr {$y_pb+0.2}] VBN
drop [strip $x_sw 0.13 1 1] [expr {$y_pb+0.2}] M
p_side_gate $x_sw SB
set x_pend [expr {$x_sw + 0.405}]

# ---- NMOS row: XMN0 and XMNS
# Single fingers of 2 um / 1 um, all facing one way, A B A B A B A: A = XMN0 (4, the diode),
# B = XMNS (3, the sense). Both centroids fall on the middle unit. The row sits right of the
# PMOS row, so that no drop from above meets one from below on the lower tracks.
set units {A B A B A B A}
set upitch 2.1
set x_n [expr {$x_pend + 3.0}]
set i 0
foreach u $units {
    set x [expr {$x_n + $i * $upitch}]
    nmos $x 2 1 1
    n_down [strip $x 1 1 1] 2
    drop [strip $x 1 1 0] [expr {$y_nt-0.2}] [expr {$u eq "A" ? "VBN" : "S"}]
    incr i
}
n_gate $x_n [expr {$x_n + 6 * $upitch}] [expr {$x_n + 3 * $upitch}] VBN

# ---- XMIN
set x_in [expr {$x_n + [llength $units] * $upitch + 0.3}]
nmos $x_in 0.3 0.13 1
# the generator's strips at 0.3 um fall under M1.d's 0.09 um^2, so they run on down
foreach k {0 1} {
    set x [strip $x_in 0.13 1 $k]
    rect metal1 [expr {$x-0.15}] [expr {$y_nt-0.7}] [expr {$x+0.15}] [expr {$y_nt-0.1}]
}
drop [strip $x_in 0.13 1 0] [expr {$y_nt-0.2}] SB
n_down [strip $x_in 0.13 1 1] 0.3
rect metal1 [expr {$x_in-0.13}] [expr {$y_nt+0.14}] [expr {$x_in+1.0}] [expr {$y_nt+0.30}]
cut 1 [expr {$x_in+1.0}] [expr {$y_nt+0.35}] 0.4
drop [expr {$x_in+1.0}] [expr {$y_nt+0.35}] S

# ---- wells and ties
# The n-well spans the PMOS row, tied along the VCC rail. The p+ tie under the VSS rail runs
# the whole width, so every N+ area lies within ~3 um of it (LU.b asks 20 um).
set x_right [expr {2 * ($hold + 1.2)}]
set x_well1 [expr {$x_pend + 0.5}]
rect nwell $x_well0 [expr {$y_pb-0.4}] $x_well1 [expr {$y_vcc+0.6}]
rect nsd [expr {$x_well0+0.5}] [expr {$y_vcc-0.2}] [expr {$x_well1-0.5}] [expr {$y_vcc+0.2}]
rect nsc [expr {$x_well0+0.6}] [expr {$y_vcc-0.08}] [expr {$x_well1-0.6}] [expr {$y_vcc+0.08}]
rect metal1 [expr {$x_well0+0.5}] [expr {$y_vcc-0.2}] [expr {$x_well1-0.5}] [expr {$y_vcc+0.2}]
rect via1 [expr {$x_well0+0.6}] [expr {$y_vcc-0.1}] [expr {$x_well1-0.6}] [expr {$y_vcc+0.1}]
rect metal2 [expr {$x_well0+0.5}] [expr {$y_vcc-0.3}] [expr {$x_well1-0.5}] [expr {$y_vcc+0.3}]

rect psd 0.5 [expr {$y_vss-0.2}] [expr {$x_right-0.5}] [expr {$y_vss+0.2}]
rect psc 0.6 [expr {$y_vss-0.08}] [expr {$x_right-0.6}] [expr {$y_vss+0.08}]
rect metal1 0.5 [expr {$y_vss-0.2}] [expr {$x_right-0.5}] [expr {$y_vss+0.2}]
rect via1 0.6 [expr {$y_vss-0.1}] [expr {$x_right-0.6}] [expr {$y_vss+0.1}]
rect metal2 0.0 [expr {$y_vss-0.3}] $x_right [expr {$y_vss+0.3}]

# ============================================================================
# VBN hold: 2 x 70 um MIM, bottom plates on VSS
# ============================================================================
set cap_pitch [expr {$hold + 1.2}]
set y_hold [expr {$cap_pitch / 2}]
set hold_cell [device cap_cmim w $hold l $hold wmax 75 lmax 75]
foreach c {0 1} {
    place $hold_cell [expr {$cap_pitch * ($c + 0.5)}] $y_hold
}
# The bottom plates abut, and TopMetal1 fills the whole gap between the top plates, whose
# 1.6 um would break TM1.b.
set t [expr {$hold/2.0 - 0.2}]
rect metal6 [expr {$cap_pitch/2}] [expr {$y_hold-$t}] [expr {$cap_pitch*1.5}] [expr {$y_hold+$t}]

# bottom plates up to the VSS rail at four points
foreach x {8 60 90 135} {
    rect metal5 [expr {$x-0.5}] [expr {$cap_pitch-1.0}] [expr {$x+0.5}] [expr {$y_vss+0.4}]
    stack $x $y_vss 2 5
}

# top plate up on TopMetal1 to the VBN track
set x_vbn $x_m
set y_t [track_y VBN]
lappend span(VBN) $x_vbn
rect metal6 [expr {$x_vbn-0.82}] [expr {$y_hold}] [expr {$x_vbn+0.82}] [expr {$y_t+0.82}]
crect metal5 $x_vbn $y_t 0.8 0.8
crect via5 $x_vbn $y_t 0.62 0.62
stack $x_vbn $y_t 3 5

# ============================================================================
# filter: XCF and XRF
# ============================================================================
# XCF, 6 um MIM: bottom plate on a Metal5 tab up to the VCC rail, top plate down on
# TopMetal1 to the F track
set x_cf [expr {$x_pend + 6.4}]
set y_cf [expr {$y_pb + 3.9}]
place [device cap_cmim w 6 l 6 wmax 75 lmax 75] $x_cf $y_cf
set x_tab [expr {$x_cf - 4.6}]
rect metal5 [expr {$x_tab-0.4}] [expr {$y_cf-0.4}] [expr {$x_cf-3.0}] [expr {$y_cf+0.4}]
rect metal5 [expr {$x_tab-0.4}] [expr {$y_cf-0.4}] [expr {$x_tab+0.4}] [expr {$y_vcc+0.4}]
stack $x_tab $y_vcc 2 5
rect metal2 [expr {$x_well1-1.0}] [expr {$y_vcc-0.3}] [expr {$x_tab+0.25}] [expr {$y_vcc+0.3}]
set y_t [track_y F]
lappend span(F) $x_cf
rect metal6 [expr {$x_cf-0.82}] [expr {$y_t-0.82}] [expr {$x_cf+0.82}] [expr {$y_cf}]
crect metal5 $x_cf $y_t 0.8 0.8
crect via5 $x_cf $y_t 0.62 0.62
stack $x_cf $y_t 3 5

# XRF, 192 um of rppd in four 48 um bars in series, turned to lie along x. The chain's two
# ends are the left heads of the lowest bar (ICMP) and of the highest (F).
set seg 48
set x_head [expr {$x_cf + 6.0}]
set x_res [expr {$x_head + $seg/2.0 + 0.24}]
set x_tail [expr {$x_head + $seg + 0.48}]
set res_cell [device rppd w 0.5 l $seg bar 0 guard 0]
set bars {}
foreach dy {0.5 2.5 4.5 6.5} {
    set y [expr {$y_pb + $dy}]
    place $res_cell $x_res $y 90
    lappend bars $y
}
lassign $bars y1 y2 y3 y4
rect metal2 [expr {$x_tail-0.18}] $y1 [expr {$x_tail+0.18}] $y2
rect metal2 [expr {$x_head-0.18}] $y2 [expr {$x_head+0.18}] $y3
rect metal2 [expr {$x_tail-0.18}] $y3 [expr {$x_tail+0.18}] $y4
foreach {y x name} [list $y1 [expr {$x_head-2.0}] ICMP $y4 [expr {$x_head-1.0}] F] {
    rect metal2 [expr {$x-0.25}] [expr {$y-0.18}] $x_head [expr {$y+0.18}]
    stack $x $y 2 4
    drop4 $x $y $name
}

# ============================================================================
# channel tracks, ports and inner net labels
# ============================================================================
foreach name $tracks {
    set y [track_y $name]
    set xa [expr {[tcl::mathfunc::min {*}$span($name)] - 0.5}]
    set xb [expr {[tcl::mathfunc::max {*}$span($name)] + 0.5}]
    rect metal3 $xa [expr {$y-0.2}] $xb [expr {$y+0.2}]
    box [g $xa]um [g [expr {$y-0.2}]]um [g [expr {$xa+0.4}]]um [g [expr {$y+0.2}]]um
    label $name c metal3
    set index [lsearch $ports $name]
    if {$index >= 0} {port make [expr {$index + 1}]}
}
foreach {name y} [list VCC $y_vcc VSS $y_vss] {
    set xa [expr {$name eq "VCC" ? $x_well0 + 0.5 : 0.0}]
    box [g $xa]um [g [expr {$y-0.3}]]um [g [expr {$xa+0.6}]]um [g [expr {$y+0.3}]]um
    label $name c metal2
    port make [expr {[lsearch $ports $name] + 1}]
}

# ---- write
select top cell
puts "cmp_bias size: [box values]"
file mkdir build/layout
gds write build/layout/cmp_bias.gds
quit -noprompt
