MEITRA record: EN off after READY for toff (10 us, 100 us, 1 ms), then on again (design review R7)
* Run by `make macro-records` (signoff sim benches/records.toml en_cycle, --at toff=10e-6, 100e-6 and 1e-3), not a row.
* What it runs: the whole macro as the steady bench (VDD and EN ramp in 50 us, code 16, VREF loaded by 2 pF and 10 pA,
* CLK 0 -> VDD, 5 ns edges, 50 ns high every 5 us, through 10 kOhm; the sequencer as its RTL, benches/seq_cosim.inc).
* At t_a, after READY, EN falls (5 ns) for toff and rises again; the run ends t_wake after EN's return.
* Printed: core_ok_off_v and ready_off_v, CORE_OK's and READY's highest value over the second half of EN's low time
* (both fell when near 0); ready_rise_ms, READY's rise through VDD/2 after EN's return, from that return (R7: the
* sequencer qualifies CORE_OK again); vref_before_mv, the mean of V(VREF) over the 25 periods before t_a;
* vref_after_mv, its mean over the last 25 periods; wake_err_mv = vref_after_mv - vref_before_mv.
.include ../../cells/net_ctat.spice
.include ../../cells/net_ptat.spice
.include ../../cells/net_ref.spice
.include ../../cells/meitra.spice
.include ../seq_cosim.inc
.param vdd=1.2 toff=100e-6 t_a=2.7m t_wake=2.7m
.csparam t_end={t_a + toff + t_wake}
.csparam ta={t_a}
.csparam t_b={t_a - 125u}
.csparam t_off1={t_a + toff/2}
.csparam t_on={t_a + toff}
.csparam t_d={t_a + toff + t_wake - 125u}
.csparam half={vdd/2}
VDD vdd 0 pwl(0 0 50u {vdd})
VCLK clk0 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
* Breakpoint guard (no signal): ngspice 45's pulse source can lose the breakpoint of its rise's end when
* (time - TD) / PER rounds just below a whole number at a rise's start, and the step then runs over the edge
* (design notes "ngspice's pulse source skips clock edges"). VBRK's corners fall on CLK's, its own period starting
* at CLK's fall end, so CLK's rise start, rise end and fall start are breakpoints whatever CLK's source computes:
* its rise (4.945 us) ends at CLK's rise start, its 5 ns high at CLK's rise end, its 45 ns fall at CLK's fall start.
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
RCLK clk0 clk 10k
VEN en0 0 pwl(0 0 50u {vdd} {t_a} {vdd} {t_a + 5n} 0 {t_a + toff} 0 {t_a + toff + 5n} {vdd})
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
save v(vref) v(ready) v(en) v(xdut.core_ok)
tran 10n $&t_end 0 0.5u
meas tran vref_before avg v(vref) from=$&t_b to=$&ta
meas tran core_ok_off_v max v(xdut.core_ok) from=$&t_off1 to=$&t_on
meas tran ready_off_v max v(ready) from=$&t_off1 to=$&t_on
meas tran ready_rise trig at=$&t_on targ v(ready) val=$&half rise=last
meas tran vref_after avg v(vref) from=$&t_d to=$&t_end
let vref_before_mv = vref_before*1000
let vref_after_mv = vref_after*1000
let wake_err_mv = (vref_after - vref_before)*1000
let ready_rise_ms = ready_rise*1000
print vref_before_mv vref_after_mv wake_err_mv ready_rise_ms
.endc
