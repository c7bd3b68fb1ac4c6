* ============================================================================
* lerset_probes.inc  transient run and the measured nodes
* ============================================================================
* Only the nodes read by tools/lerset_meas.py are saved, into wave.dat in the run folder.
.save v(flag) v(raw1) v(raw2) v(raw3) v(event) v(xtop.vtap1) v(xtop.vtap2) v(xtop.vtap3) v(xtop.vref) v(xtop.out1) v(xtop.out2) v(xtop.out3)
.control
run
let flag = v(flag)
let raw1 = v(raw1)
let raw2 = v(raw2)
let raw3 = v(raw3)
let event = v(event)
let vtap1 = v(xtop.vtap1)
let vtap2 = v(xtop.vtap2)
let vtap3 = v(xtop.vtap3)
let vref = v(xtop.vref)
let out1 = v(xtop.out1)
let out2 = v(xtop.out2)
let out3 = v(xtop.out3)
set wr_singlescale
set wr_vecnames
wrdata wave.dat flag raw1 raw2 raw3 event vtap1 vtap2 vtap3 vref out1 out2 out3
.endc
