Cases from the second review of the plan
========================================

Cases raised by reading the plan and the specification, each checked here with the shortest
simulation that shows it. Figures come from the ``signoff run`` of the landing that resolved
them (schematic netlists).

1. A strike on the comparator-bias HBTs (ICMP)
-----------------------------------------------

The four ICMP units in the detector core bias all three comparators through one PMOS diode, so
a charge drawn from their collectors would move every comparator at once, and the vote can't
help. Fixed: cmp_bias holds ICMP with 10 pF to VCC (a 0.3 pC strike then moves the PMOS gate by
about 30 mV) and VBN with 3 pF. Kept as the project's bench icmp_strike, which draws 0.3 pC
from the ICMP collectors under the tone, with rows icmp_strike_raw (no raw flag: peak at most
2.1e-4 of VDD over the three corners) and icmp_strike_late (a later 30 mV LNA strike still
raises the vote).

2. The strike and offset rows on the extracted core
----------------------------------------------------

The specification asks for the strike row and the offset rows on the extracted detector core,
while the project's configuration judges schematics until the core is drawn. Not built yet: the
core has no layout. The rule is written into the pending entry det_core_layout: once det_core is
drawn, the strike and offset benches behind the locked rows run on its extracted netlist, built
in the same CI run, and fail where it is missing.
