MEITRA record: CLK stopped high or low for 1 ms after READY, then running again (design review R9)
* Run by `make macro-records` (signoff sim benches/records.toml stuck_clock, --at stuck=0 and stuck=1), not a row.
* What it runs: the whole macro as the steady bench (VDD and EN ramp in 50 us, code 16, VREF loaded by 2 pF and 10 pA,
* CLK 0 -> VDD, 5 ns edges, 50 ns high every 5 us, through 10 kOhm; the sequencer as its RTL, benches/seq_cosim.inc).
* At t_a, after READY, mid-period, CLK stops at 0 V (stuck = 0) or rises to VDD in 5 ns and stays (stuck = 1), for
* 1 ms; then it runs again, and the run ends 0.5 ms later.
* Printed (mV, V): vref_before_mv, the mean of V(VREF) over the 25 periods before t_a; vref_stop_lo_mv and
* vref_stop_hi_mv, its extremes during the stop and the 0.5 ms after it; vref_after_mv, its mean over the last 25
* periods; recover_err_mv = vref_after_mv - vref_before_mv; ready_min_v, READY's lowest value from t_a to the end
* (READY stays high when it is near VDD); vh_stop_drop_mv, VH at t_a less VH at the stop's end.
.include ../../cells/net_ctat.spice
.include ../../cells/net_ptat.spice
.include ../../cells/net_ref.spice
.include ../../cells/meitra.spice
.include ../seq_cosim.inc
.param vdd=1.2 stuck=0 t_a=2.7m
.csparam t_end={t_a + 1.5m}
.csparam ta={t_a}
.csparam t_b={t_a - 125u}
.csparam t_c={t_a + 1m}
.csparam t_d={t_a + 1.5m - 125u}
VDD vdd 0 pwl(0 0 50u {vdd})
VP p 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
* Breakpoint guard (no signal) for VP, as in benches/steady.sp (design notes "ngspice's pulse source skips clock
* edges"): VBRK's corners fall on VP's, so VP's rise end and fall start are breakpoints whatever VP computes.
VBRK clkbrk 0 pulse(0 0 2.555u 4.945u 45n 5n 5u)
VG g 0 pwl(0 1 {t_a} 1 {t_a + 5n} 0 {t_a + 1m} 0 {t_a + 1m + 5n} 1)
BCLK clk0 0 V = v(g)*v(p) + (1 - v(g))*{stuck*vdd}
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
save v(vref) v(ready) v(xdut.vh) v(clk)
tran 10n $&t_end 0 0.5u
meas tran vref_before avg v(vref) from=$&t_b to=$&ta
meas tran vref_stop_lo min v(vref) from=$&ta to=$&t_end
meas tran vref_stop_hi max v(vref) from=$&ta to=$&t_end
meas tran vref_after avg v(vref) from=$&t_d to=$&t_end
meas tran ready_min_v min v(ready) from=$&ta to=$&t_end
meas tran vh_a find v(xdut.vh) at=$&ta
meas tran vh_b find v(xdut.vh) at=$&t_c
let vref_before_mv = vref_before*1000
let vref_stop_lo_mv = vref_stop_lo*1000
let vref_stop_hi_mv = vref_stop_hi*1000
let vref_after_mv = vref_after*1000
let recover_err_mv = (vref_after - vref_before)*1000
let vh_stop_drop_mv = (vh_a - vh_b)*1000
print vref_before_mv vref_stop_lo_mv vref_stop_hi_mv vref_after_mv recover_err_mv vh_stop_drop_mv
.endc
