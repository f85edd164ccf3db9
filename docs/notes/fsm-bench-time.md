# Calibration FSM bench: both decision modes would have doubled its time on Icarus

Seen: fsm_bench with the fine decision mode (design review R15) in rtl/cal_fsm.sv and both
modes over the offset sweep (4,854 searches instead of 2,427). The bench took 255.5 CPU-seconds
before (the sweep 240 of them: 38 rounds of 64 FSMs over 24,716 cycles on Icarus); the new
FSM costs 1.3-1.5 times as much a cycle (64 FSMs over 25,000 cycles in plain Icarus: 7.5-9.5 s
against 5.7-6.2 s, a loaded machine), so the sweep alone would take about 600 CPU-seconds, and
the bench runs twice in CI (its row and the planted fault fsm_tie_as_overshoot).

Cause: Icarus interprets every FSM's clocked block at each edge, 3-4 us a FSM and cycle. The
FSM is three quarters of it (the same harness with a one-line FSM: 1.6 s of 6.1 s); each
statement of the block costs about 0.15 us a cycle. Writing the combinational terms as local
variables inside the block instead of continuous assignments made it slower (8.7 s).

Fix: the sweep runs on Verilator (`--timing -Wall`, the same harness and RTL, both lint-clean;
make on one job): 0.1 s for 64 FSMs over 25,000 cycles, its build about 30 CPU-seconds. The
reset test and the special batch stay on Icarus, whose four-valued logic shows an unknown
output. The whole bench, both modes: 139.9 CPU-seconds (its run of this change, scratch
folder), against 255.5 before with one mode; no case was dropped, the sweep keeps its 0.05 mV
steps at LSB 0.7, 0.8 and 0.9 mV.
