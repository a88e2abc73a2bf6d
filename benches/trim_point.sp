MEITRA trim point: V_ref at one trim code and one supply (run by meitra.trim_bench for each mismatch sample)
* meitra.trim_bench puts the kit's models ($SIGNOFF_HEADER) and the cells ($SIGNOFF_NETLIST) in front of this deck and
* .param vdd and tcode after it; it measures at code 16 and 1.2 V, chooses the code from the step table, and verifies
* at 1.08, 1.2 and 1.32 V (the tester procedure, specification section 7).
* What it prints: vref_mv, the mean of V(VREF) over the last 25 whole 5 us clock periods (the mean of the period means)
* of a 2.7 ms run that wakes from zero (VDD and EN ramp in 50 us), VREF loaded by 10 pA, at the temperature the
* header or the command bench sets (meitra.trim_bench: the corner's; meitra.tempco_bench: 27 C, then 0 to 70 C).
* The trim pins come from tcode's bits, through 10 kOhm each. The macro is transistor level but for its sequencer.
* Solver as in the steady bench (its header; record docs/records/tolerance.txt): trapezoidal integration at reltol 1e-4
* from signoff/meitra.toml, and `set xtrtol=10` before tran (without it the co-simulated sequencer's XSPICE elements
* would lower trtol to 1 for the whole circuit).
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
* at CLK's fall end, so CLK's rise start, rise end and fall start are breakpoints whatever CLK's source computes:
* its rise (4.945 us) ends at CLK's rise start, its 5 ns high at CLK's rise end, its 45 ns fall at CLK's fall start.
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
save v(vref)
tran 10n 2.7m 0 0.5u
meas tran vref_avg avg v(vref) from=2.575m to=2.7m
let vref_mv = vref_avg*1000
print vref_mv
.endc
