MEITRA loop: phase margin of the OTA loop by .ac
* What it measures: loop.pm_deg, the phase margin of the OTA loop (specification, section 4), the lowest over the
* loop's crossings of |T| = 1, and loop.ugf_hz and loop.dc_gain_db.
* How: the loop is broken at the OTA's output (node vo: the second stage's drain, its sink and C_M) by Middlebrook's double injection:
* a 0 V source Vi from vgp to vo and a current source Ii into vo. Everything that VGP feeds is on the far side of
* the break, the OTA's own bias copy (its pin VGPB) included, so no loop closes around the injection. Run 1 injects voltage (T_v = -v(vo)/v(vgp)),
* run 2 current (i_y = -i(Vi) into the vgp side, T_i = (1 - i_y)/i_y); T = (T_v*T_i - 1)/(T_v + T_i + 2), the
* return ratio with both sides' loading kept. The formula was checked against an exactly solvable loop
* (tests/cases/loop_toy.sp, tests/test_loop_toy.py).
* Each duty-cycled network is at its averaged resistance (strip and switch multiplied by mavg, the switches held on by
* CKD at VDD) with its hold capacitor kept. The OTA's sink unit is one such unit too. The boost path is idle (BOOST
* low), the code is 16.
* mavg (design review R16): not the bare duty 0.01, which leaves out the strip's end charge (~30 % of a unit's
* conductance), but the unit record's averaged conductance at this corner (docs/records/unit_g.txt, made by
* benches/records/unit_g.sp: G at 73 mV, 0.5 V and 0.58 V) divided by the DC conductance, here, of one unit with
* mavg = 1 held at the same voltage (units XG73, XG500, XG580, each on its own source): net_ptat takes G(73 mV) (E2
* sits at 70 to 80 mV), net_ctat G(0.58 V) (B), net_ref and the OTA's sink G(0.5 V). R_ref's strip is shorter than a
* unit (490 of 575 um, the ladder below its switch) and takes the unit's ratio; VH is not inside the loop. The operating point is
* solved once with mavg = 0.0112, the ratios are set (alterparam), and the deck is solved again.
* idd_op_na, the operating point's VDD current, is then the analog part's current (the clock and input sources are
* not counted); the transient record benches/records/vgp_quiet.sp gives the same figure with switched networks.
* The start-up block loads VGP and X as in the macro; the core runs, so its sense node sits high, CORE_OK is high and
* the kick is off, as after start-up. op_ok = 1 says the operating point is that one (CORE_OK high and |V(B) - V(A)|
* < 10 mV): a run of the loop on another solution is no figure.
* Convergence: the loop's DC gain is 80 to 90 dB, so the solver needs a guess near the solution: the nodesets below
* are the converged operating point of each corner (keyed on vdd: 1.08 slow, 1.2 tt, 1.32 fast), stack nodes relative to
* VDD. Without xota.nb and the start-up's nodes the slow corner's solve failed over to a transient operating point
* (the kick still on; scratch runs).
* VREF is loaded by 2 pF and 10 pA.
.include ../cells/net_ctat.spice
.include ../cells/net_ptat.spice
.include ../cells/net_ref.spice
.param vdd=1.2
* Corner key and the unit record's averaged conductance (docs/records/unit_g.txt, pulses to VCK as in the macro) at this
* corner.
.param cn = {vdd < 1.14 ? -1 : (vdd > 1.26 ? 1 : 0)}
.func pick(s,t,f) {cn < 0 ? s : (cn > 0 ? f : t)}
.param grec73 = {pick(33.05558n, 36.38018n, 40.49411n)}
.param grec500 = {pick(32.39860n, 35.70578n, 39.01406n)}
.param grec580 = {pick(32.27240n, 35.60193n, 38.87274n)}
.csparam g73rec = {grec73}
.csparam g500rec = {grec500}
.csparam g580rec = {grec580}
.param mavgp=0.0112 mavgc=0.0112 mavgr=0.0112
VDD vdd 0 {vdd}
VEN en0 0 {vdd}
REN en0 en 10k
VT4 t40 0 {vdd}
RT4 t40 t4 10k
VT0 t00 0 0
RT0 t00 t0 10k
VCK ckd0 0 {vdd}
RCK ckd0 ckd 1k
VCKB ckdb0 0 0
RCKB ckdb0 ckdb 1k
VCKX ckx0 0 0
RCKX ckx0 ckx 1k
VCKXB ckxb0 0 {vdd}
RCKXB ckxb0 ckxb 1k
VBST bst0 0 0
RBST bst0 boost 10k
* The start-up's CKD and CKD_B pins (no longer used inside it) on sources of their own, held.
VSCK sck0 0 0
RSCK sck0 sck 10k
VSCKB sckb0 0 {vdd}
RSCKB sckb0 sckb 10k
XCORE vdd 0 vgp a b e2 vh d1 x tail core
XOTA vdd 0 vo vgp d1 x tail ckd ckdb ota mavg={mavgr}
Vi vgp vo dc 0 ac 1
Ii 0 vo dc 0 ac 0
XCT b ckd ckdb 0 net_ctat mavg={mavgc}
XPT e2 ckd ckdb 0 net_ptat mavg={mavgp}
XREF vh vref vgp boost ckd ckdb ckx ckxb t4 t0 t0 t0 t0 vdd 0 net_ref mavg={mavgr}
XSU vdd 0 vgp en sck sckb core_ok x startup
CLOAD vref 0 2p
ILOAD vref 0 10p
* One unit with mavg = 1 at each record voltage, CKD held high: its DC conductance, for the ratios above.
VG73 g73 0 0.073
XG73 g73 ckd ckdb 0 dcr_unit mavg=1
VG500 g500 0 0.5
XG500 g500 ckd ckdb 0 dcr_unit mavg=1
VG580 g580 0 0.58
XG580 g580 ckd ckdb 0 dcr_unit mavg=1
.nodeset v(vgp)={pick(0.656, 0.837, 1.034)} v(vo)={pick(0.656, 0.837, 1.034)} v(x)={pick(0.706, 0.877, 1.066)}
+ v(a)={pick(0.632, 0.581, 0.502)} v(b)={pick(0.634, 0.582, 0.503)} v(e2)={pick(0.069, 0.073, 0.080)}
+ v(vh)={pick(0.505, 0.50, 0.49)} v(vref)={pick(0.505, 0.50, 0.49)} v(d1)={pick(0.742, 0.926, 1.128)}
+ v(tail)={pick(0.493, 0.525, 0.533)} v(xota.nb)={pick(0.364, 0.237, 0.101)} v(xota.s1)={pick(0.445, 0.650, 0.882)}
+ v(xota.s)={pick(0.258, 0.406, 0.609)} v(xota.ncm)={pick(0.706, 0.877, 1.066)} v(xota.nb0)={vdd-0.025}
+ v(xota.nl1)={vdd-0.1} v(xota.nl2)={vdd-0.1} v(xota.nl1a)={vdd-0.02} v(xota.nl2a)={vdd-0.02}
+ v(xota.ncs1a)={vdd-0.02} v(xota.ncs1b)={vdd-0.04} v(xota.ncs2a)={vdd-0.02} v(xota.ncs2b)={vdd-0.04}
+ v(xsu.xs)={vdd} v(xsu.ns)={vdd-0.003} v(xsu.sb)=0 v(xsu.kickb)={vdd} v(core_ok)={vdd} v(xsu.kn)={vdd-0.14}
+ v(xsu.sp)={vdd-0.02} v(xsu.sn)=0 v(xsu.enb)=0 v(xsu.nd)={pick(0.380, 0.269, 0.149)}
+ v(xsu.nra)={vdd-0.01} v(xsu.nrb)={vdd-0.02} v(xsu.nrc)={vdd-0.04}
.control
op
let gu73 = -i(vg73)/0.073
let gu500 = -i(vg500)/0.5
let gu580 = -i(vg580)/0.58
let mavg_ptat = g73rec/gu73
let mavg_ctat = g580rec/gu580
let mavg_ref = g500rec/gu500
print mavg_ptat mavg_ctat mavg_ref
alterparam mavgp = $&mavg_ptat
alterparam mavgc = $&mavg_ctat
alterparam mavgr = $&mavg_ref
reset
op
let idd_op_na = -i(vdd)*1e9
print idd_op_na
print v(vgp) v(a) v(b) v(e2) v(vh) v(core_ok)
let vab_mv = (v(b) - v(a))*1000
print vab_mv
let op_ok = 0
if v(core_ok) > vdd/2
  if abs(vab_mv) < 10
    let op_ok = 1
  end
end
print op_ok
print v(d1) v(x) v(xota.nb) v(tail) v(xsu.xs) v(xsu.kickb)
ac dec 20 1m 10meg
let tv = -v(vo)/v(vgp)
set tvplot = $curplot
alter vi ac = 0
alter ii ac = 1
ac dec 20 1m 10meg
let iy = -i(vi)
let ti = (1 - iy)/iy
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.dat t
.endc
