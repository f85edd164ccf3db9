# cal_fsm: timing constraints of the calibration logic as the modulator drives and loads it.
# Units are those of sg13g2_stdcell's Liberty: ns and pF.
current_design cal_fsm

# CLK: the modulator's clock, fs = 1.024 MHz (architecture section 1). Its rising edge starts
# P2 (comparator); the FSM samples BS on its falling edge.
set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]

# Drivers. CLK, START, FINE and RST_N come from the chip's logic on DVDD: sg13g2_buf_4. BS and RDY
# come from lsdn's output inverter (lv, 0.5/1.0 um, ip/lsdn.sp); the nearest cell is
# sg13g2_inv_1 (0.74/1.12 um), a little stronger: its faster edge arrives earlier, the side
# that hold sees, and setup has hundreds of ns to spare.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk start fine rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {bs rdy}]

# Loads. Each output drives one lsup up-shifter: 7.0 fF (IN low) to 11.8 fF (IN high) at its
# IN (ngspice .ac of ip/lsup.sp at tt, 1 MHz, run when this file was written), plus about
# 20 fF of wire to the analog block (an estimate, as in benches/clkgen.sp): 40 fF. FAIL and OVL
# drive the chip's logic instead, taken as the same load.
set_load 0.04 [all_outputs]

# BS: the comparator's decision (SR latch, then lsdn) is valid 50 ns after CLK rises
# (architecture section 4) and holds until the next decision; 0 ns is its earliest change
# (CLK's own rising edge, before clkgen, the comparator and lsdn have moved), the side that
# hold sees. The FSM samples it on CLK's falling edge, half a period after that edge.
set_input_delay -clock clk -max 50 [get_ports bs]
set_input_delay -clock clk -min 0 [get_ports bs]

# START, FINE and RST_N: from the chip's logic, launched by CLK's rising edge (START and FINE
# are synchronous to CLK, rtl/cal_fsm.sv); a budget of 20 % of the period for the chip's side
# (max), 0 ns (min).
# RST_N asserts asynchronously; its release, taken here as launched by the same edge, is timed
# as recovery and removal at the FSM's flops, which all take CLK's falling edge.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {start fine rst_n}]
set_input_delay -clock clk -min 0 [get_ports {start fine rst_n}]

# RDY: the bias block's flag through lsdn, asynchronous to CLK; the FSM takes it through two
# flops. It keeps a bound rather than a clocked check: at most 10 ns (about 1 % of the period)
# from the pin to the first flop, whatever the clock tree's latency; no hold check (any
# arrival is legal at a synchroniser).
set_input_delay -clock clk 0 [get_ports rdy]
set_max_delay 10 -ignore_clock_latency -from [get_ports rdy]
set_false_path -hold -from [get_ports rdy]

# TRIM, CAL, RSTI, DONE: each drives an lsup (worst delay 2.1 ns, ss_hot, ip/lsup.sp) whose
# output moves the trim units' plates, the input short or the integrators' resets; these act
# from the next P2, which begins after CLK rises. Each output settles at its up-shifter 5 ns
# before CLK rises (2.1 ns and margin): output delay 5 ns (max); 0 ns (min), no hold demand
# beyond the edge itself. FAIL and OVL go to the chip's logic on DVDD; they are held to the
# same bounds.
set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
