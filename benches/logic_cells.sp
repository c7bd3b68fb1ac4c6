logic_cells: 2-of-3 vote and sticky event latch (flow netlist), set, clear and set-wins cases
* ============================================================================
* logic_cells.sp  vote and event latch in kit cells
* ============================================================================
* FLAG lags the raw flags by ~4 gate delays (t_flag_ns ~0.36 at tt, the flow's input and output
* buffers included), so the raws of the "at the edge" case start 350 ps before CLR. The skews
* FLAG - CLR at the pins are printed.

* ---- supply
VSUP VCC 0 {vdd}
.param h={vdd}

* ---- raw flags and CLR through kit inverters, each PWL the complement, 100 ps edges
* raw 1: 60-70, 100-110, 350-355 (-350 ps), 450-455 (-650 ps), 550-555 (-50 ps)
VD1 D1 0 PWL(0 {h} 60n {h} 60.1n 0 70n 0 70.1n {h} 100n {h} 100.1n 0 110n 0 110.1n {h}
+ 349.65n {h} 349.75n 0 354.65n 0 354.75n {h}
+ 449.35n {h} 449.45n 0 454.35n 0 454.45n {h}
+ 549.95n {h} 550.05n 0 554.95n 0 555.05n {h})
* raw 2: 100-110, 220-225
VD2 D2 0 PWL(0 {h} 100n {h} 100.1n 0 110n 0 110.1n {h} 220n {h} 220.1n 0 225n 0 225.1n {h})
* raw 3: 220-225, and with raw 1 at the three CLR edges
VD3 D3 0 PWL(0 {h} 220n {h} 220.1n 0 225n 0 225.1n {h}
+ 349.65n {h} 349.75n 0 354.65n 0 354.75n {h}
+ 449.35n {h} 449.45n 0 454.35n 0 454.45n {h}
+ 549.95n {h} 550.05n 0 554.95n 0 555.05n {h})
* CLR: pulses at 20, 150, 300, 350, 400, 450, 500, 550 (10 ns), held 200-260
VDC DC 0 PWL(0 {h} 20n {h} 20.1n 0 30n 0 30.1n {h}
+ 150n {h} 150.1n 0 160n 0 160.1n {h}
+ 200n {h} 200.1n 0 260n 0 260.1n {h}
+ 300n {h} 300.1n 0 310n 0 310.1n {h}
+ 350n {h} 350.1n 0 360n 0 360.1n {h}
+ 400n {h} 400.1n 0 410n 0 410.1n {h}
+ 450n {h} 450.1n 0 460n 0 460.1n {h}
+ 500n {h} 500.1n 0 510n 0 510.1n {h}
+ 550n {h} 550.1n 0 560n 0 560.1n {h})
XI1 RAW1 D1 VCC 0 sg13g2_inv_1
XI2 RAW2 D2 VCC 0 sg13g2_inv_1
XI3 RAW3 D3 VCC 0 sg13g2_inv_1
XIC CLR DC VCC 0 sg13g2_inv_1

* ---- device under test
XLOGIC VCC 0 RAW1 RAW2 RAW3 CLR FLAG EVENT lerset_logic

* ---- pin loads, 20 fF each
XLF FLAG 0 cparasitic c=20f
XLE EVENT 0 cparasitic c=20f

.tran 10p 600n 0 20p
.control
save v(vcc) v(raw2) v(flag) v(clr) v(event)
run
meas tran vcc_v find v(vcc) at=1n
let vh = vcc_v/2
* defined state, CLR at 20 ns
meas tran ev0 find v(event) at=50n
* RAW1 alone, no FLAG
meas tran f1 max v(flag) from=58n to=90n
meas tran ev1 find v(event) at=90n
* RAW1 and RAW2 set EVENT
meas tran f2 max v(flag) from=98n to=115n
meas tran tr2 when v(raw2)=$&vh rise=1 from=95n to=115n
meas tran tf2 when v(flag)=$&vh rise=1 from=95n to=115n
meas tran ev2 find v(event) at=130n
* CLR with FLAG low clears
meas tran ev3 find v(event) at=180n
* FLAG inside a held CLR
meas tran ev4 find v(event) at=250n
meas tran ev5 find v(event) at=280n
* FLAG at, before and after CLR's edge
meas tran ev6 find v(event) at=330n
meas tran ev7 find v(event) at=380n
meas tran tc7 when v(clr)=$&vh rise=1 from=345n to=356n
meas tran tf7 when v(flag)=$&vh rise=1 from=345n to=356n
meas tran ev8 find v(event) at=430n
meas tran ev9 find v(event) at=480n
meas tran tc9 when v(clr)=$&vh rise=1 from=445n to=456n
meas tran tf9 when v(flag)=$&vh rise=1 from=445n to=456n
meas tran ev10 find v(event) at=530n
meas tran ev11 find v(event) at=580n
meas tran tc11 when v(clr)=$&vh rise=1 from=545n to=556n
meas tran tf11 when v(flag)=$&vh rise=1 from=545n to=556n
let ev_init_frac = ev0/vcc_v
let flag_one_frac = f1/vcc_v
let ev_one_frac = ev1/vcc_v
let flag_two_frac = f2/vcc_v
let t_flag_ns = (tf2 - tr2)*1e9
let ev_after_set_frac = ev2/vcc_v
let ev_after_clr_frac = ev3/vcc_v
let ev_hold_in_clr_frac = ev4/vcc_v
let ev_hold_after_clr_frac = ev5/vcc_v
let ev_clr2_frac = ev6/vcc_v
let ev_edge_frac = ev7/vcc_v
let edge_skew_ps = (tf7 - tc7)*1e12
let ev_clr3_frac = ev8/vcc_v
let ev_edge_early_frac = ev9/vcc_v
let early_skew_ps = (tf9 - tc9)*1e12
let ev_clr4_frac = ev10/vcc_v
let ev_edge_late_frac = ev11/vcc_v
let late_skew_ps = (tf11 - tc11)*1e12
print ev_init_frac flag_one_frac ev_one_frac flag_two_frac t_flag_ns ev_after_set_frac ev_after_clr_frac
print ev_hold_in_clr_frac ev_hold_after_clr_frac ev_clr2_frac ev_edge_frac edge_skew_ps ev_clr3_frac
print ev_edge_early_frac early_skew_ps ev_clr4_frac ev_edge_late_frac late_skew_ps
.endc
.end
