MEITRA live trim: one part trimmed in one transient (meitra.trim_bench drives it through ngspice -p)
* meitra.trim_bench puts the kit's models ($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST) in front of this deck and
* `.param vdd=1.2` and `.param tcode=16` after it, sources it in `ngspice -p` and runs the tester procedure
* (specification section 7) on this one transient: the macro wakes from zero at code 16 and 1.2 V (VDD, EN and the
* trim pins ramp in 50 us); at 2.7 ms the reading at code 16 (the mean of the period means of V(VREF) over the 25 whole
* 5 us clock periods that end there) gives the code; the trim pins' sources step to it and V_ref is read again at
* 1.2 V, then VDD steps to 1.08 V and to 1.32 V, each reading 1.8 ms after its change. A change is an `alter` of the
* sources below at a stop between clock pulses: a 1 us edge from 1 us after the stop. The names VDD, VEN, VT4..VT0
* and VCLK, their pwl ramps and CLK's pulse are the ones meitra.trim_bench alters (it keeps their corner lists); the
* trim pins' and CLK's high level is the supply's, as EN's.
* This deck runs no analysis: meitra.trim_bench sends `stop when time > T`, `tran 10n 8.1m 0 0.5u`, then `delete all`,
* the `alter` lines, the next stop and `resume` (meitra.live), and `wrdata` for each reading. The vectors saved are
* the ones its readings check: V(VREF), the supply and the trim pins.
* VREF loaded by 10 pA, at the temperature the header sets (the corner's). The macro is transistor level but for its
* sequencer.
* Solver as in the steady bench (its header; record docs/records/tolerance.txt): trapezoidal integration at reltol 1e-4
* from signoff/meitra.toml, TMAX 0.5 us, and `set xtrtol=10` before tran (without it the co-simulated sequencer's
* XSPICE elements would lower trtol to 1 for the whole circuit).
.include $ROOT/cells/net_ctat.spice
.include $ROOT/cells/net_ptat.spice
.include $ROOT/cells/net_ref.spice
.include $ROOT/cells/meitra.spice
.include $ROOT/benches/seq_cosim.inc
.param vdd=1.2 tcode=16
VDD vdd 0 pwl(0 0 50u {vdd})
VCLK clk0 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
* Breakpoint guard (no signal): ngspice 45's pulse source can lose the breakpoint of its rise's end when
* (time - TD) / PER rounds just below a whole number at a rise's start, and the step then runs over the edge
* (design notes "ngspice's pulse source skips clock edges"). VBRK's corners fall on CLK's, its own period starting
* at CLK's fall end, so CLK's rise start, rise end and fall start are breakpoints whatever CLK's source computes.
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
RCLK clk0 clk 10k
VEN en0 0 pwl(0 0 50u {vdd})
REN en0 en 10k
VT4 t40 0 pwl(0 0 50u {vdd*(floor(tcode/16) - 2*floor(tcode/32))})
RT4 t40 t4 10k
VT3 t30 0 pwl(0 0 50u {vdd*(floor(tcode/8) - 2*floor(tcode/16))})
RT3 t30 t3 10k
VT2 t20 0 pwl(0 0 50u {vdd*(floor(tcode/4) - 2*floor(tcode/8))})
RT2 t20 t2 10k
VT1 t10 0 pwl(0 0 50u {vdd*(floor(tcode/2) - 2*floor(tcode/4))})
RT1 t10 t1 10k
VT0 t00 0 pwl(0 0 50u {vdd*(tcode - 2*floor(tcode/2))})
RT0 t00 t0 10k
XDUT vdd 0 en clk t4 t3 t2 t1 t0 vref ready meitra
ILOAD vref 0 10p
.control
set xtrtol=10
save v(vref) v(vdd) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
