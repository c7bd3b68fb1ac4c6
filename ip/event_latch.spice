* event_latch: the sticky event latch of lerset_sensor, from kit standard cells, until the
* SystemVerilog logic and its flow netlist replace it (architecture, section 4).
* Ports: VCC VSS SET CLR Q
*   SET  the voted flag (FLAG); sets Q asynchronously
*   CLR  clears Q on its rising edge; set wins (Design review DR-9): a SET while CLR is held
*        high, or at its edge, is kept
*   Q    EVENT
* How: a reset flip-flop stores EVENT's complement. SET drives its active-low reset
* (RESET_B = NOT SET), which forces the flop's Q to 0, so Q_N = EVENT = 1 at once and for as
* long as SET is high, whatever CLR does. A rising CLR edge with SET low clocks in D = 1, so
* the flop's Q = 1 and EVENT = 0. A SET that falls while CLR stays high leaves EVENT = 1, since
* only an edge can clear it. The state at power-up is undefined: a CLR edge defines it
* (architecture, section 3, after VCC and IBIAS settle).
.subckt event_latch VCC VSS SET CLR Q
* SET's inverter: the reset input of the flop, active low.
XISET RSTB SET VCC VSS sg13g2_inv_1
* D tied high through the kit's tie cell (no gate straight on a rail).
XTIE DHI VCC VSS sg13g2_tiehi
* The flop; Q_N is EVENT, the flop's own Q (EVENT's complement) is unused.
XFF QINT Q CLR DHI RSTB VCC VSS sg13g2_dfrbp_1
* ---- Estimated wire loads (kit cparasitic): a cell or two of routing, SET and CLR from the
* vote and the pin.
XWSET SET VSS cparasitic c=3f
XWCLR CLR VSS cparasitic c=5f
XWRB RSTB VSS cparasitic c=2f
XWD DHI VSS cparasitic c=2f
XWQI QINT VSS cparasitic c=2f
XWQ Q VSS cparasitic c=3f
.ends event_latch
