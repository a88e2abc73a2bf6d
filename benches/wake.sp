MEITRA wake: settling of V_ref after enable or power-up
* What it measures (specification, section 4): wake.settle_ms. VDD ramps from 0 V to the corner's supply in `ramp`
* seconds; EN rises at `en_at` seconds (0: EN follows the supply). The wake starts at the later of the supply crossing
* 1.08 V and EN rising; settle_ms is the time from that start until the period mean (mean over one whole 5 us clock
* period) of V(VREF) last leaves the band of +-1 % around its final value. The run lasts 4 ms past the start (1 ms
* past the limit); the final value is the mean of the period means over its last 0.2 ms, and the run gives no figure
* unless every period mean of its last 0.5 ms lies within +-0.05 % of that final value (settled). Also printed: pre_err_pct, the period mean's error at BOOST's fall
* (the precharge's release), and ready_ms, READY's rise after the start (meitra.post wake).
* VREF loaded by 2 pF and 10 pA; CLK (0 -> corner's supply, 5 ns edges, 50 ns high every 5 us) through 10 kOhm; EN
* through 10 kOhm; code 16. The macro is transistor level but for its sequencer (benches/seq_cosim.inc).
* ramp = 10 us runs with a 0.2 us maximum step: at 0.5 us ngspice stopped on Q1 during so fast a ramp (design notes).
* Solver as in the steady bench (its header; record docs/records/tolerance.txt): trapezoidal integration at reltol 1e-4
* from signoff/meitra.toml, and `set xtrtol=10` before tran (without it the co-simulated sequencer's XSPICE elements
* would lower trtol to 1 for the whole circuit).
.include ../cells/net_ctat.spice
.include ../cells/net_ptat.spice
.include ../cells/net_ref.spice
.include ../cells/meitra.spice
.include seq_cosim.inc
.param vdd=1.2 ramp=1e-5 en_at=0
.param t_start={max(ramp*1.08/vdd, en_at)}
.param t_end={t_start + 4.05e-3}
.csparam tend={t_end}
.csparam rampv={ramp}
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VCLK clk0 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
* Breakpoint guard (no signal): ngspice 45's pulse source can lose the breakpoint of its rise's end when
* (time - TD) / PER rounds just below a whole number at a rise's start, and the step then runs over the edge
* (design notes "ngspice's pulse source skips clock edges"). VBRK's corners fall on CLK's, its own period starting
* at CLK's fall end, so CLK's rise start, rise end and fall start are breakpoints whatever CLK's source computes:
* its rise (4.945 us) ends at CLK's rise start, its 5 ns high at CLK's rise end, its 45 ns fall at CLK's fall start.
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
RCLK clk0 clk 10k
VEN en0 0 pwl(0 0 {en_at > 0 ? en_at : ramp} {en_at > 0 ? 0 : vdd} {en_at > 0 ? en_at + 5n : ramp + 5n} {vdd})
REN en0 en 10k
VT4 t40 0 pwl(0 0 {ramp} {vdd})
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
save v(vref) v(vdd) v(en) v(xdut.boost) v(ready)
if rampv < 1e-4
  tran 10n $&tend 0 0.2u
else
  tran 10n $&tend 0 0.5u
end
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vref) v(vdd) v(en) v(xdut.boost) v(ready)
.endc
