* The analog part's wake from zero, BOOST as the sequencer drives it (record for design review R13)
* cells: core ota dcr_unit trim_ladder startup net_ctat net_ptat net_ref
* What it runs: the analog part of the macro (core, ota, net_ctat, net_ptat, net_ref at code 16, startup) wired as in
* cells/meitra.spice, with the top's estimated wire loads, and no clock driver or sequencer. VDD ramps from 0 V to the
* corner's supply in tramp; EN rises at en_at (0: EN follows VDD) through 10 kOhm. VREF is loaded by 2 pF and 10 pA.
* Clocks, from pulse sources through 1 kOhm (5 ns edges, 50 ns high every 5 us, CLK edges at 2.5 us + k x 5 us):
* CKD/CKD_B pulse from the first CLK edge after EN rises (the clock driver gates CLK with EN); they swing to the
* corner's supply from the first pulse, also during a 1 ms ramp (the clock driver's output follows VDD there).
* BOOST and CKX/CKX_B as rtl/seq.sv (QUAL = 8) and the clock driver make them: BOOST rises at the 10th CLK edge after
* CORE_OK rises through VDD/2 (two synchroniser edges and QUAL samples) and falls at the (10 + pre)th; CKX/CKX_B pulse
* like CKD/CKD_B at edges 11 to 10 + pre (the driver's latch passes a BOOST change at the next pulse), idle low/high
* otherwise. BOOST's edges sit 0.1 us after the CLK edge (after that edge's pulse, which they do not affect), so
* that no breakpoint falls a hair from a source's corner; BOOST drives net_ref through 10 kOhm. Each CKX/CKX_B train
* is two pulse sources in series, the second cancelling the first from edge 11 + pre on.
* How: a first transient stops when CORE_OK rises, the BOOST and CKX sources are set from that time (alter), and a
* second transient runs from zero to 3.5 ms (trun) past the wake's start. Both runs are the same up to the rise
* (CORE_OK's rise is printed for both: core_ok_us and core_ok_check_us).
* Solver as the sign-off's (method=gear reltol=1e-4), `tran 10n tstop 0 tmax` with tmax 0.5 us.
* Printed (times from 0 unless named "from the start"; the wake's start is the later of VDD crossing 1.08 V and EN
* rising, t_start_us):
*   core_ok_us, core_ok_min_v    CORE_OK's last rise through VDD/2, and its lowest value from 10 us after that rise
*                                (and after the ramp) to the end: CORE_OK rose once and stayed high when it is near VDD;
*   core_ok_rises                the count of CORE_OK's rises through VDD/2 (1: it rose once);
*   boost_rise_us, boost_fall_us BOOST's edges as driven;
*   vref_final_mv, vh_final_mv   the mean of the period means (periods of 5 us from the start) over the last 0.2 ms;
*   pre_err_pct, vh_pre_err_pct  100 x (mean of the period ending at BOOST's fall - final) / final, VREF and VH;
*   settle_ms                    from the start to the end of the last period whose VREF mean lies outside +-1 % of
*                                the final value; settle2_ms the same for +-2 %;
*   settle_after_boost_ms        the end of that last period outside +-1 %, from BOOST's fall (0 when it lies before);
*   drift_pct                    the largest |period mean - final| / final over the last 0.5 ms, % (settled when
*                                small against 1 %; the wake row asks 0.05 % over 4 ms runs);
*   iu_final_na, iu_pre_err_pct, iu_settle_ms   the probe unit's current (below): the core's current, its final value,
*                                its error at BOOST's fall and its settling (+-1 %), as for VREF: the loop's own part of
*                                the wake, apart from net_ref's boosted ratio;
*   tran_end_us                  the run's last time point (a run that stops early is no record).
* Runs: scripts/run_record.sh benches/records/wake_analog.sp tt|slow|fast [".param tramp=1m"] [".param en_at=1.5m"].
* pre: rtl/seq.sv's PRE.
.param tramp=10u en_at=0 pre=180 trun=3.5m
* tmax: 0.5 us, and 0.2 us with a ramp of less than 0.1 ms (as benches/wake.sp): at 0.5 us the 10 us ramp's run at tt
* stopped ('timestep too small' on Q1) at 19.75 us, as CORE_OK rose.
.param tmax={tramp < 1e-4 ? 0.2u : 0.5u}
.param t_start={max(tramp*1.08/vdd, en_at)}
.param tck0={en_at > 0 ? 2.5u + 5u*ceil((en_at - 2.5u)/5u) : 2.5u}
.param tstop={t_start + trun}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam vddc={vdd}
.csparam trampc={tramp}
.csparam tstartc={t_start}
.csparam prec={pre}
.options method=gear reltol=1e-4
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VEN en0 0 pwl(0 0 {en_at > 0 ? en_at : tramp} {en_at > 0 ? 0 : vdd} {en_at > 0 ? en_at + 5n : tramp + 5n} {vdd})
REN en0 en 10k
VCK ck0 0 pulse(0 {vdd} {tck0} 5n 5n 45n 5u)
RCK ck0 ckd 1k
VCKB ckb0 0 pulse({vdd} 0 {tck0} 5n 5n 45n 5u)
RCKB ckb0 ckdb 1k
* Boost clocks: trains set by alter once CORE_OK's rise is known (idle until then: both trains start at 1 s).
VCKX1 ckx1 0 pulse(0 {vdd} 1 5n 5n 45n 5u)
VCKX2 ckx0 ckx1 pulse(0 {-vdd} 1 5n 5n 45n 5u)
RCKX ckx0 ckx 1k
VCKXB1 ckxb1 0 pulse({vdd} 0 1 5n 5n 45n 5u)
VCKXB2 ckxb0 ckxb1 pulse(0 {vdd} 1 5n 5n 45n 5u)
RCKXB ckxb0 ckxb 1k
VBST bst0 0 pulse(0 {vdd} 1 5n 5n 1m 10)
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
CLOAD vref 0 2p
ILOAD vref 0 10p
* Probe (a bench device): one more of the core's mirror units (two stacked W 1 L 10) on VGP, into a 0.58 V source; its
* current is a unit's, I/5 of a core branch (the iu_ figures). Its gates add ~1/14 to VGP's mirror gate load.
XPRa nprb vgp vdd vdd sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XPRb prb vgp nprb vdd sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
VPRB prb 0 0.58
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
* CORE_OK's load in the macro: the sequencer's input gate and its wire (estimate, 10 fF).
XWOK core_ok 0 cparasitic c=10f
.control
let per = 5u
let vth = vddc/2
* --- first run: up to CORE_OK's rise
save v(core_ok)
stop when v(core_ok) > $&vth
tran 10n $&tstop 0 $&tmax
let tok1 = time[length(time)-1]
set okchk = $&tok1
* CLK edge n after the rise: 2.5 us + (k1 + n - 1) x 5 us, k1 the index of the first edge after it
let k1 = floor((tok1 - 2.5u)/per) + 1
let tb = 2.5u + (k1 + 9)*per
let tbf = tb + prec*per
let tbw = tbf - tb - 5n
let tx = tb + per
let txe = tbf + per
let tbd = tb + 0.1u
alter @vbst[pulse] = [ 0 $&vddc $&tbd 5n 5n $&tbw 10 ]
alter @vckx1[pulse] = [ 0 $&vddc $&tx 5n 5n 45n 5u ]
let mv = -vddc
alter @vckx2[pulse] = [ 0 $&mv $&txe 5n 5n 45n 5u ]
alter @vckxb1[pulse] = [ $&vddc 0 $&tx 5n 5n 45n 5u ]
alter @vckxb2[pulse] = [ 0 $&vddc $&txe 5n 5n 45n 5u ]
delete all
* --- second run: the record
save v(vref) v(vh) v(core_ok) v(boost) v(ckx) v(vgp) v(x) v(b) v(a) v(e2) v(tail) i(vprb)
tran 10n $&tstop 0 $&tmax
rusage time
let core_ok_check_us = $okchk*1e6
let t1 = time[length(time)-1]
let tran_end_us = t1*1e6
let t_start_us = tstartc*1e6
* CORE_OK
let tok = -1
meas tran tok when v(core_ok)=$&vth rise=last
let core_ok_us = tok*1e6
let okup = (v(core_ok) gt vth)
let nok = length(okup)
let okd = okup[1,nok-1] - okup[0,nok-2]
let core_ok_rises = mean(okd gt 0.5)*(nok-1)
let tchk = tok + 10u
if tchk < trampc + 10u
  let tchk = trampc + 10u
end
let okmin = -1
meas tran okmin min v(core_ok) from=$&tchk to=$&t1
let core_ok_min_v = okmin
* BOOST
let tbr = -1
meas tran tbr when v(boost)=$&vth rise=1
let tbfall = -1
meas tran tbfall when v(boost)=$&vth fall=1
let boost_rise_us = tbr*1e6
let boost_fall_us = tbfall*1e6
* Period means from the start, by the running integral with linear interpolation at each period's ends
let np = floor((t1 - tstartc)/per + 1e-6)
let ivr = integ(v(vref))
let ivh = integ(v(vh))
let ivu = integ(i(vprb))
let nt = length(time)
let pmr = vector(np)
let pmh = vector(np)
let pmu = vector(np)
let k = 0
let tq = tstartc
let j = mean(time lt tq)*nt
if j < 1
  let j = 1
end
let f = (tq - time[j-1])/(time[j] - time[j-1])
let ar = ivr[j-1] + f*(ivr[j] - ivr[j-1])
let ah = ivh[j-1] + f*(ivh[j] - ivh[j-1])
let au = ivu[j-1] + f*(ivu[j] - ivu[j-1])
while k < np
  let tq = tstartc + (k + 1)*per
  let j = mean(time lt tq)*nt
  if j > nt - 1
    let j = nt - 1
  end
  let f = (tq - time[j-1])/(time[j] - time[j-1])
  let br = ivr[j-1] + f*(ivr[j] - ivr[j-1])
  let bh = ivh[j-1] + f*(ivh[j] - ivh[j-1])
  let pmr[k] = (br - ar)/per
  let bu = ivu[j-1] + f*(ivu[j] - ivu[j-1])
  let pmh[k] = (bh - ah)/per
  let pmu[k] = (bu - au)/per
  let ar = br
  let ah = bh
  let au = bu
  let k = k + 1
end
let pend = tstartc + (vector(np) + 1)*per
let lastw = pend gt (t1 - 0.2m + 0.1*per)
let vref_final = mean(pmr*lastw)/mean(lastw)
let vh_final = mean(pmh*lastw)/mean(lastw)
let vref_final_mv = vref_final*1000
let vh_final_mv = vh_final*1000
let iu_final = mean(pmu*lastw)/mean(lastw)
let iu_final_na = iu_final*1e9
let quietw = pend gt (t1 - 0.5m + 0.1*per)
let drift_pct = 100*vecmax(abs(pmr - vref_final)*quietw)/vref_final
* Settling: the last period outside the band (its end), from the start
let out1 = abs(pmr - vref_final) gt 0.01*vref_final
let out2 = abs(pmr - vref_final) gt 0.02*vref_final
let settle_ms = vecmax(out1*(pend - tstartc))*1000
let settle2_ms = vecmax(out2*(pend - tstartc))*1000
let outu = abs(pmu - iu_final) gt 0.01*iu_final
let iu_settle_ms = vecmax(outu*(pend - tstartc))*1000
let settle_after_boost_ms = (vecmax(out1*pend) - tbfall)*1000
if settle_after_boost_ms < 0
  let settle_after_boost_ms = 0
end
* At BOOST's fall: the mean of the period [fall - 5 us, fall]
let tpe = tbfall - per
let pe = -1
meas tran pe integ v(vref) from=$&tpe to=$&tbfall
let pre_err_pct = 100*(pe/per - vref_final)/vref_final
let pf = -1
meas tran pf integ v(vh) from=$&tpe to=$&tbfall
let vh_pre_err_pct = 100*(pf/per - vh_final)/vh_final
let pu = -1
meas tran pu integ i(vprb) from=$&tpe to=$&tbfall
let iu_pre_err_pct = 100*(pu/per - iu_final)/iu_final
print tran_end_us t_start_us core_ok_check_us core_ok_us core_ok_rises core_ok_min_v boost_rise_us boost_fall_us
print vref_final_mv vh_final_mv pre_err_pct vh_pre_err_pct settle_ms settle2_ms settle_after_boost_ms drift_pct
print iu_final_na iu_pre_err_pct iu_settle_ms
set wr_singlescale
set wr_vecnames
wrdata wake_analog.dat v(vref) v(vh) v(core_ok) v(boost) v(vgp) v(x) v(b) v(a) v(e2) v(tail) i(vprb)
.endc
.end
