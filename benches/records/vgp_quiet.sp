* The analog part from zero: VGP's ripple, VH, its current and its cost (record for design review R12, R14, R16)
* cells: core ota dcr_unit trim_ladder startup net_ctat net_ptat net_ref
* What it runs: the analog part of the macro (core, ota, net_ctat, net_ptat, net_ref at code 16, startup) wired as in
* cells/meitra.spice, with the top's estimated wire loads on its analog and clock nets, and no clock driver or
* sequencer: CKD/CKD_B come from pulse sources (5 ns edges, 50 ns high every 5 us) through 1 kOhm, the boost clocks
* CKX/CKX_B sit idle (low/high) through 1 kOhm, BOOST is low through 10 kOhm, EN follows VDD. VDD ramps from 0 V to
* the corner's supply in tramp (50 us; 10 us for the start-up check), so the run starts from the all-zero state.
* Solver as the sign-off's (method=gear reltol=1e-4), `tran 10n tstop 0 tmax` with tmax 0.5 us.
* Printed, over the last 20 clock periods of the run:
*   vgp_ripple_mv      the largest peak-to-peak excursion of V(VGP) within one period;
*   vh_mean_mv         the mean of V(VH);
*   idd_na             the mean current into VDD (the clock and input sources' currents are not counted);
*   points_per_period  the transient's time points in those periods / 20;
* and core_ok_at_us, the time of CORE_OK's last rise through VDD/2, with core_ok_min_v, the lowest CORE_OK from 10 us
* after that rise (and after the ramp) to the end (CORE_OK stays high when it is near VDD). xs_ripple_mv is the sense
* node's ripple, as vgp_ripple_mv; tran_end_us is the run's last time point (a run that stops early is measured over
* the 20 periods before its stop, and is no record); failed_meas counts ripple windows whose measure failed. The
* analysis CPU time is the log's "Total analysis time" (rusage time).
* Runs: scripts/run_record.sh benches/records/vgp_quiet.sp tt|slow|fast; the start-up check adds
* ".param tramp=10u tstop=1m". The deck takes the cells named above, whatever their version: for the first cut's
* figures, the same deck ran on copies of that cut's cells.
.param tramp=50u tstop=2.5m tmax=0.5u
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam vddc={vdd}
.csparam trampc={tramp}
.options method=gear reltol=1e-4
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VEN en0 0 pwl(0 0 {tramp} {vdd})
REN en0 en 10k
VCK ck0 0 pulse(0 {vdd} 2.5u 5n 5n 45n 5u)
RCK ck0 ckd 1k
VCKB ckb0 0 pulse({vdd} 0 2.5u 5n 5n 45n 5u)
RCKB ckb0 ckdb 1k
VCKX ckx0 0 0
RCKX ckx0 ckx 1k
VCKXB ckxb0 0 pwl(0 0 {tramp} {vdd})
RCKXB ckxb0 ckxb 1k
VBST bst0 0 0
RBST bst0 boost 10k
VT4 t40 0 pwl(0 0 {tramp} {vdd})
RT4 t40 t4 10k
VT0 t00 0 0
RT0 t00 t0 10k
XCORE vdd 0 vgp a b e2 vh d1 x tail nb core
XOTA vdd 0 vgp nb d1 x tail ckd ckdb ota
XCT b ckd ckdb 0 net_ctat
XPT e2 ckd ckdb 0 net_ptat
XREF vh vref vgp boost ckd ckdb ckx ckxb t4 t0 t0 t0 t0 vdd 0 net_ref
XSU vdd 0 vgp en ckd ckdb core_ok x startup
ILOAD vref 0 10p
* Estimated wire loads, as in cells/meitra.spice.
XWCKD ckd 0 cparasitic c=25f
XWCKDB ckdb 0 cparasitic c=20f
XWCKX ckx 0 cparasitic c=10f
XWCKXB ckxb 0 cparasitic c=8f
XWVGP vgp 0 cparasitic c=50f
XWA a 0 cparasitic c=20f
XWB b 0 cparasitic c=30f
XWE2 e2 0 cparasitic c=30f
XWVH vh 0 cparasitic c=30f
XWVREF vref 0 cparasitic c=20f
.control
save v(vgp) v(vh) v(core_ok) v(x) v(b) v(a) v(xsu.xs) i(vdd)
tran 10n $&tstop 0 $&tmax
rusage time
let per = 5u
let t1 = time[length(time)-1]
let tran_end_us = t1*1e6
let t0 = t1 - 20*per
* ripple: the largest peak-to-peak within one period, each period from the clock's rising edge (2.5 us + k x 5 us)
let k0 = floor((t0 - 2.5u)/per + 0.5)
let vgp_ripple_mv = -1
let xs_ripple_mv = -1
let bad = 0
let k = 0
while k < 20
  let ta = 2.5u + (k0 + k)*per
  let tb = ta + per
  if tb > t1
    let tb = t1
  end
  let rpp = -1
  meas tran rpp pp v(vgp) from=$&ta to=$&tb
  if rpp < 0
    let bad = bad + 1
  end
  if rpp*1000 > vgp_ripple_mv
    let vgp_ripple_mv = rpp*1000
  end
  let rpq = -1
  meas tran rpq pp v(xsu.xs) from=$&ta to=$&tb
  if rpq < 0
    let bad = bad + 1
  end
  if rpq*1000 > xs_ripple_mv
    let xs_ripple_mv = rpq*1000
  end
  let k = k + 1
end
let vhm = -1
meas tran vhm avg v(vh) from=$&t0 to=$&t1
let vh_mean_mv = vhm*1000
let ia = 1
meas tran ia avg i(vdd) from=$&t0 to=$&t1
let idd_na = -ia*1e9
let inwin = time ge t0
let points_per_period = mean(inwin)*length(inwin)/20
let vth = vddc/2
let tok = -1
meas tran tok when v(core_ok)=$&vth rise=last
let core_ok_at_us = tok*1e6
let tchk = tok + 10u
if tchk < trampc + 10u
  let tchk = trampc + 10u
end
let okmin = -1
meas tran okmin min v(core_ok) from=$&tchk to=$&t1
let core_ok_min_v = okmin
let failed_meas = bad
print tran_end_us vgp_ripple_mv xs_ripple_mv vh_mean_mv idd_na points_per_period core_ok_at_us core_ok_min_v failed_meas
set wr_singlescale
set wr_vecnames
wrdata vgp_quiet.dat v(vgp) v(vh) v(core_ok) v(x) v(xsu.xs) v(b) v(a)
.endc
.end
