* vote: 2-of-3 majority of the three raw flags, from kit standard cells, until the OpenROAD
* flow's netlist of the SystemVerilog logic replaces it (architecture, section 4).
* Ports (architecture, section 3): VCC VSS A B C Y
*   Y = NAND3(NAND(A,B), NAND(B,C), NAND(A,C)) = AB + BC + AC
* Two gate levels, no inverter: the shortest kit-cell majority; every input sees two NAND2
* inputs (~4 fF), so a comparator output drives it easily.
.subckt vote VCC VSS A B C Y
XNAB NAB A B VCC VSS sg13g2_nand2_1
XNBC NBC B C VCC VSS sg13g2_nand2_1
XNAC NAC A C VCC VSS sg13g2_nand2_1
XNY  Y NAB NBC NAC VCC VSS sg13g2_nand3_1
* ---- Estimated wire loads (kit cparasitic): inputs run from the comparators (~50 um),
* internal nets are a cell or two long.
XWA A VSS cparasitic c=5f
XWB B VSS cparasitic c=5f
XWC C VSS cparasitic c=5f
XWNAB NAB VSS cparasitic c=2f
XWNBC NBC VSS cparasitic c=2f
XWNAC NAC VSS cparasitic c=2f
XWY Y VSS cparasitic c=5f
.ends vote
