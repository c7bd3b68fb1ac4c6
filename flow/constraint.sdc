# ============================================================================
# constraint.sdc  timing of lerset_logic
# ============================================================================
current_design lerset_logic

# ---- CLR clocks the sticky latch
# CLR is a slow clear from the host. 20 ns, the strike-flag budget, is far shorter than any
# clear cadence, so the latch's own checks are met with room.
create_clock -name clr -period 20.0 [get_ports CLR]

# ---- raw flags to FLAG, at the pin and at the latch
# The raw flags are asynchronous to CLR, so the vote is bounded port to port. 1 ns is a tenth
# of the 10 ns strike-flag budget (the comparators take ~2.4 ns of it). The 0.05 ns floor
# keeps at least one gate between a comparator and the pin.
set raw_ports [get_ports {RAW1 RAW2 RAW3}]
set_max_delay 1.0  -from $raw_ports -to [get_ports FLAG]
set_min_delay 0.05 -from $raw_ports -to [get_ports FLAG]
set_max_delay 1.0  -from $raw_ports -to [all_registers -async_pins]
set_min_delay 0.05 -from $raw_ports -to [all_registers -async_pins]

# ---- pins
# Each input comes from a kit inverter (the comparators' output stage); 20 fF on each output.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.020 [all_outputs]

# ---- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
