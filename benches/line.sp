MEITRA line: line sensitivity of V_ref over the supply range
* What it measures (specification, section 4): line.line_pct_per_v = (max - min) / (mean x 0.24 V) x 100 of the period
* mean of V(VREF) at supplies 1.08, 1.2 and 1.32 V, at the corner's process and temperature, code 16; also each level's
* period mean (vref_mv_1p08, vref_mv_1p2, vref_mv_1p32).
* How: one run. VDD (with EN) ramps to 1.08 V in 50 us and the macro wakes; at 2.7 ms, after READY, VDD steps to 1.2 V
* (1 us edge), at 4.5 ms to 1.32 V, and the run ends at 6.3 ms. Each level's figure is the mean of the period means
* (mean over one whole 5 us clock period) of the last 25 whole periods of its plateau (meitra.post line_steps).
* Plateau length: a 120 mV step with 1 us edges moves V_ref by ~30 mV at first (the loop and the output's slow pole,
* tau ~0.15 / 0.2 / 0.3 ms at fast / tt / slow), and it comes back with that tau. The former plateaus of 0.8 ms (steps
* 1.2 -> 1.08 -> 1.32 V) ended 1 to 3 mV short of their final values (CI run of 05f0ff0, every corner: V_ref still
* moving 0.3 to 4 mV per 0.1 ms in the measured window; design notes), so that figure measured the settling, not the
* line. 1.8 ms is six tau at slow (~0.1 mV left of a 30 mV step) and nine at tt.
* Inputs: CLK 0 -> 1.2 V (the bench's clock source does not follow the supply), 5 ns edges, 50 ns high every 5 us,
* through 10 kOhm; EN follows VDD through 10 kOhm; TRIM4..0 = 10000 through 10 kOhm each. VREF: 10 pA sink.
* The macro is transistor level but for its sequencer (benches/seq_cosim.inc).
* Solver as in the steady bench (its header; record docs/records/tolerance.txt): trapezoidal integration at reltol 1e-4
* from signoff/meitra.toml, and `set xtrtol=10` before tran (without it the co-simulated sequencer's XSPICE elements
* would lower trtol to 1 for the whole circuit).
.include ../cells/net_ctat.spice
.include ../cells/net_ptat.spice
.include ../cells/net_ref.spice
.include ../cells/meitra.spice
.include seq_cosim.inc
.param vdd=1.2
VDD vdd 0 pwl(0 0 50u 1.08 2.7m 1.08 2.701m 1.2 4.5m 1.2 4.501m 1.32 6.3m 1.32)
VCLK clk0 0 pulse(0 1.2 2.5u 5n 5n 45n 5u)
* Breakpoint guard (no signal): ngspice 45's pulse source can lose the breakpoint of its rise's end when
* (time - TD) / PER rounds just below a whole number at a rise's start, and the step then runs over the edge
* (design notes "ngspice's pulse source skips clock edges"). VBRK's corners fall on CLK's, its own period starting
* at CLK's fall end, so CLK's rise start, rise end and fall start are breakpoints whatever CLK's source computes:
* its rise (4.945 us) ends at CLK's rise start, its 5 ns high at CLK's rise end, its 45 ns fall at CLK's fall start.
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
RCLK clk0 clk 10k
VEN en0 0 pwl(0 0 50u 1.08 2.7m 1.08 2.701m 1.2 4.5m 1.2 4.501m 1.32 6.3m 1.32)
REN en0 en 10k
VT4 t40 0 pwl(0 0 50u 1.08 2.7m 1.08 2.701m 1.2 4.5m 1.2 4.501m 1.32 6.3m 1.32)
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
ILOAD vref 0 10p
.control
set xtrtol=10
save v(vref) v(vdd) v(ready)
tran 10n 6.3m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vref) v(vdd) v(ready)
.endc
