MEITRA steady: V_ref, ripple and supply current of the whole macro
* What it measures (specification, section 4):
*   steady.vref_mv   the period mean of V(VREF) (mean over one whole 5 us clock period), averaged over the last 25
*                    periods of the run, code 16, VREF loaded by a 10 pA sink and no load capacitance;
*   steady.ripple_mv the largest peak-to-peak excursion of V(VREF) within one period, over those periods;
*   steady.idd_na    the mean current into VDD over those periods, from the transient, EN high, trim pins static;
*                    the clock and enable sources' own currents are not counted (they feed the pins through their
*                    source impedances), everything inside the macro is.
* The macro runs at transistor level (core, OTA, networks, trim ladder, start-up, clock driver) but for its sequencer,
* which runs as its RTL in Icarus (benches/seq_cosim.inc says why). VDD ramps from 0 V to the corner's supply in 50 us and EN follows it (so the run starts
* from the all-zero state, with no DC operating point of a self-biased circuit to find); the macro wakes by itself
* and runs 2.7 ms: READY rises at ~1.5 ms (the sequencer's 2 + 8 + 180 + 100 cycles after CORE_OK), the measured window is the last
* 25 periods (2.575 to 2.7 ms), with the logic's clock stopped.
* Inputs: CLK 0 -> VDD, 5 ns edges, 50 ns high every 5 us, through 10 kOhm; EN and TRIM4..0 through 10 kOhm each.
* The clock driver's share of steady.idd_na is not simulated here: a replica of the clock driver on its own supply
*   (44 MOS, ~17 % of this run's CPU; design notes, R14) gave it until commit 6f93ac3; the clkdrv record gives it
*   with the macro's loads, READY high and BOOST low as in this window: idd_ready_na in docs/records/clkdrv.txt.
*   steady.vgp_ripple_mv  max - min of V(VGP), the mirrors' gate line, over the same 25 periods: an upper bound of its
*                    peak-to-peak excursion within one period (design review R12; architecture: <= 2 mV);
*   steady.points_per_period  accepted transient time points in those 25 periods / 25 (the simulation-cost record,
*                    design review R14); points_rise, points_high, points_fall, points_low split them by phase after
*                    CLK's rising edge: 0 to 10 ns, 10 to 50 ns, 50 to 100 ns (CLK's fall), 100 ns to 5 us.
* The figures are computed by meitra.post (period mean by trapezoidal integration over each whole period).
* Solver: signoff/meitra.toml's method=trap reltol=1e-4, TMAX 0.5 us, and `set xtrtol=10` before tran: with any XSPICE
* element (the co-simulated sequencer) ngspice would lower trtol to 1 for the whole circuit. Record
* docs/records/tolerance.txt (this bench at tt against gear, reltol 1e-5, TMAX 0.1 us, trtol 1, with the breakpoint guard
* below): V_ref -0.008 mV, ripple -0.2 %, idd -0.02 % at 96 points a period, the cheapest setting that met the criterion
* (gear xtrtol 7 and 10, trap xtrtol 7 met it at 104 to 132 points; gear and trap at xtrtol 14 missed V_ref by 0.051 and
* 0.056 mV); supply_step at slow ran through on it (design notes, R14).
.include ../cells/net_ctat.spice
.include ../cells/net_ptat.spice
.include ../cells/net_ref.spice
.include ../cells/meitra.spice
.include seq_cosim.inc
.param vdd=1.2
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
VT4 t40 0 {vdd}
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
save v(vref) i(vdd) v(en) v(ready) v(xdut.boost) v(xdut.core_ok) v(xdut.vh) v(xdut.vgp)
tran 10n 2.7m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata steady.dat v(vref) i(vdd)
meas tran vgp_hi max v(xdut.vgp) from=2.575m to=2.7m
meas tran vgp_lo min v(xdut.vgp) from=2.575m to=2.7m
let vgp_ripple_mv = (vgp_hi - vgp_lo)*1000
let in_window = (time ge 2.575m) * (time lt 2.7m)
let points_per_period = mean(in_window)*length(in_window)/25
* where those points sit, by phase after CLK's rising edge (2.5 us + k x 5 us; CLK falls from 50 to 55 ns)
let phase = time - 2.5u - 5u*floor((time - 2.5u)/5u)
let points_rise = mean(in_window*(phase lt 10n))*length(in_window)/25
let points_high = mean(in_window*(phase ge 10n)*(phase lt 50n))*length(in_window)/25
let points_fall = mean(in_window*(phase ge 50n)*(phase lt 100n))*length(in_window)/25
let points_low = mean(in_window*(phase ge 100n))*length(in_window)/25
print vgp_ripple_mv points_per_period points_rise points_high points_fall points_low
wrdata steady_wake.dat v(vref) v(ready) v(xdut.boost) v(xdut.core_ok) v(xdut.vh) v(xdut.vgp)
.endc
