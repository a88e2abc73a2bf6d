MEITRA supply_step: ringing of V_ref after a 50 mV supply step
* What it measures (specification, section 4): supply_step.ring_count. The supply steps by 50 mV from the corner's value
* toward the middle of the range (down at tt and fast, up at slow) and back, with 1 us edges, each level held 1.05 ms
* (the post needs 1 ms after each edge's midpoint; with levels of exactly 1 ms the second fell 0.5 us short).
* After each edge the period means (mean over one whole 5 us clock period) of V(VREF) are compared with their final value
* (the last whole period before the next edge, or the end); ring_count is the number of sign changes of that difference
* within 1 ms of the edge, between excursions larger than both 10 % of the first excursion and 20 uV; the figure is the
* larger of the two edges (meitra.post supply_step, which also prints ring_up and ring_down).
* How: VDD (with EN) ramps to the corner's supply in 50 us, the macro wakes, the first edge comes at 2.7 ms (after READY),
* the second at 3.75 ms, and the run ends at 4.8 ms. CLK, EN and TRIM through 10 kOhm as in the steady bench; VREF loaded
* by 2 pF and 10 pA. The macro is transistor level but for its sequencer (benches/seq_cosim.inc).
* Solver as in the steady bench (its header; record docs/records/tolerance.txt): trapezoidal integration at reltol 1e-4
* from signoff/meitra.toml, and `set xtrtol=10` before tran (without it the co-simulated sequencer's XSPICE elements
* would lower trtol to 1 for the whole circuit).
.include ../cells/net_ctat.spice
.include ../cells/net_ptat.spice
.include ../cells/net_ref.spice
.include ../cells/meitra.spice
.include seq_cosim.inc
.param vdd=1.2
.param vstep={vdd < 1.19 ? 0.05 : -0.05}
VDD vdd 0 pwl(0 0 50u {vdd} 2.7m {vdd} 2.701m {vdd+vstep} 3.75m {vdd+vstep} 3.751m {vdd} 4.8m {vdd})
VCLK clk0 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
* Breakpoint guard (no signal): ngspice 45's pulse source can lose the breakpoint of its rise's end when
* (time - TD) / PER rounds just below a whole number at a rise's start, and the step then runs over the edge
* (design notes "ngspice's pulse source skips clock edges"). VBRK's corners fall on CLK's, its own period starting
* at CLK's fall end, so CLK's rise start, rise end and fall start are breakpoints whatever CLK's source computes:
* its rise (4.945 us) ends at CLK's rise start, its 5 ns high at CLK's rise end, its 45 ns fall at CLK's fall start.
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
RCLK clk0 clk 10k
VEN en0 0 pwl(0 0 50u {vdd})
REN en0 en 10k
VT4 t40 0 pwl(0 0 50u {vdd})
RT4 t40 t4 10k
VT3 t30 0 0
RT3 t30 t3 10k
VT2 t20 0 0
RT2 t20 t2 10k
VT1 t10 0 0
RT1 t10 t1 10k
VT0 t00 0 0
RT0 t00 t0 10k
XDUT vdd 0 en clk t4 t3 t2 t1 t0 vref ready meitra
CLOAD vref 0 2p
ILOAD vref 0 10p
.control
set xtrtol=10
save v(vref) v(vdd)
tran 10n 4.8m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vref) v(vdd)
.endc
