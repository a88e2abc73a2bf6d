* Trim step table: R_ref's averaged conductance at every code and supply (record for design review R10, R18, R19)
* cells: trim_ladder net_ref dcr_unit clkdrv ckrail
* What it measures: net_ref (R_ref: trim ladder on VH, strip, switch and dummy; C_H, R_F, C_F; the idle boost path)
* with VH held at 0.5 V by a source, and beside it one dcr_unit held at 0.5 V by its own source on the same clocks.
* CKD and CKD_B come from the macro's clock driver and clock rail (below: they swing to VCK, which does not follow
* VDD); BOOST low through 10 kOhm (idle boost path), VGP at VDD - 0.36 V (its level in the macro); the trim pins from
* the code's bits at VDD through 10 kOhm. For every code 0..31 at VDD = 1.08, 1.2 and 1.32 V (the pulse and bit
* levels follow VDD; the switches' clock swings to VCK) one transient of 64 us: G(code) = the charge out of the VH source over the 10 whole periods
* from 13.5 to 63.5 us, divided by 50 us and 0.5 V (G_unit likewise). TMAX 20 ns: G/G_unit agreed within 3e-5 with
* TMAX 10 and 50 ns, 6e-5 with 2 ns (tt, code 16, scratch run); integrating the charge rather than averaging keeps
* the window exact at any step. Since V_ref = m I / G, ratio(code) = G(16)/G(code).
* Printed (mV at 500 mV; _108, _120, _132 for the supply):
*   lsb_mv_S: mean step (V(31) - V(0))/31; min_step_mv_S, max_step_mv_S: the smallest and largest step;
*   down_mv_S, up_mv_S: V(0) - V(16) and V(31) - V(16);
*   dratio_supply_mv: the largest change over supply of ratio(code), over all codes, x 500 mV;
*   line16_mv: the change over supply of G_unit/G_ref(16), x 500 mV (what R_ref adds to the line at code 16 beyond
*   what every unit shares); line_code_mv: the same, the largest over all codes;
*   g16_ns: G_ref(16) at 1.2 V; gunit_ns: G_unit at 1.2 V; gref16_per_unit: their ratio;
*   vck_108, vck_120, vck_132: the clock rail's level (V) at each supply, the pulses' high level.
* The tables ratio_108, ratio_120, ratio_132 (index = code, ratio(code) = G(16)/G(code) at that supply) are read by
* scripts/trim_table.py, which writes docs/records/trim_steps_CORNER.csv from the 1.2 V table.
* Each measure starts from a value no result can take and is checked after; a failed check prints an ERROR line.
.param vs={vdd} tcode=16
.options method=gear reltol=1e-5 abstol=1e-13
* Clocks: CKD, CKD_B, CKX and CKX_B swing from 0 to VCK in the macro (cells/clkdrv, cells/ckrail), a level that does
* not follow VDD. Here they are 5 ns-edge pulses (50 ns high every 5 us) through 1 kOhm whose high level vckh is the
* clock rail's own VCK (XCR, its mirror units on the VGP source), read from an operating point at each supply before
* that supply's transients (the rail unloaded: ~2 % above its level in the macro, where the driver draws from it).
* (The macro's clock driver itself in this bench cost ~40 s of CPU a code: 96 codes would take over an hour.)
.param vckh=0.7
XCR vgp vck vdd 0 ckrail
* The rail's operating point at slow fell to VCK ~0.09 V (1.08 V) or 0.13 V (1.32 V) without these guesses.
.nodeset v(vck)=0.8 v(xcr.nc)=0.6
VCK ck0 0 pulse(0 {vckh} 1u 5n 5n 45n 5u)
RCK ck0 ckd 1k
VCKB ckb0 0 pulse({vckh} 0 1u 5n 5n 45n 5u)
RCKB ckb0 ckd_b 1k
VCKX ckx0 0 pulse(0 0 1u 5n 5n 45n 5u)
RCKX ckx0 ckx 1k
VCKXB ckxb0 0 pulse({vckh} {vckh} 1u 5n 5n 45n 5u)
RCKXB ckxb0 ckx_b 1k
VBST bst0 0 0
RBST bst0 boost 10k
VDD vdd 0 {vs}
VGP vgp 0 {vs - 0.36}
VT4 t40 0 {vs*(floor(tcode/16) - 2*floor(tcode/32))}
RT4 t40 t4 10k
VT3 t30 0 {vs*(floor(tcode/8) - 2*floor(tcode/16))}
RT3 t30 t3 10k
VT2 t20 0 {vs*(floor(tcode/4) - 2*floor(tcode/8))}
RT2 t20 t2 10k
VT1 t10 0 {vs*(floor(tcode/2) - 2*floor(tcode/4))}
RT1 t10 t1 10k
VT0 t00 0 {vs*(tcode - 2*floor(tcode/2))}
RT0 t00 t0 10k
VVH vh 0 0.5
XREF vh vref vgp boost ckd ckd_b ckx ckx_b t4 t3 t2 t1 t0 vdd 0 net_ref
VVU vu 0 0.5
XU vu ckd ckd_b 0 dcr_unit
.control
set numdgt=10
let sup = vector(3)
let sup[0] = 1.08
let sup[1] = 1.2
let sup[2] = 1.32
let g = vector(96)
let gu = vector(96)
let nbad = 0
let s = 0
let vcks = vector(3)
while s < 3
  let vsup = sup[s]
  alterparam vs = $&vsup
  reset
  save v(vck)
  op
  let vcks[s] = v(vck)
  if vcks[s] < 0.4
    echo ERROR: the clock rail's operating point is off at supply $&vsup
    let nbad = nbad + 1
  end
  let vckv = v(vck)
  alterparam vckh = $&vckv
  destroy all
  let c = 0
  while c < 32
    let vsup = sup[s]
    alterparam vs = $&vsup
    alterparam tcode = $&c
    reset
    save i(vvh) i(vvu)
    tran 2n 64u 0 20n
    let qref = 1
    let qunit = 1
    meas tran qref integ i(vvh) from=13.5u to=63.5u > /dev/null
    meas tran qunit integ i(vvu) from=13.5u to=63.5u > /dev/null
    let k = s*32 + c
    let g[k] = -qref/50e-6/0.5
    let gu[k] = -qunit/50e-6/0.5
    if g[k] < 10e-9
      echo ERROR: G_ref out of range at supply $&vsup code $&c
      let nbad = nbad + 1
    end
    if g[k] > 100e-9
      echo ERROR: G_ref out of range at supply $&vsup code $&c
      let nbad = nbad + 1
    end
    if gu[k] < 10e-9
      echo ERROR: G_unit out of range at supply $&vsup code $&c
      let nbad = nbad + 1
    end
    destroy all
    let c = c + 1
  end
  let s = s + 1
end
* ratio(code) = G(16)/G(code) per supply, and the figures
let ratio = vector(96)
let s = 0
while s < 3
  let c = 0
  while c < 32
    let ratio[s*32 + c] = g[s*32 + 16]/g[s*32 + c]
    let c = c + 1
  end
  let s = s + 1
end
let ratio_108 = vector(32)
let ratio_120 = vector(32)
let ratio_132 = vector(32)
let c = 0
while c < 32
  let ratio_108[c] = ratio[c]
  let ratio_120[c] = ratio[32 + c]
  let ratio_132[c] = ratio[64 + c]
  let c = c + 1
end
let lsb = vector(3)
let minstep = vector(3)
let maxstep = vector(3)
let down = vector(3)
let up = vector(3)
let s = 0
while s < 3
  let b = s*32
  let lsb[s] = 500*(ratio[b + 31] - ratio[b])/31
  let down[s] = 500*(ratio[b] - 1)
  let up[s] = 500*(ratio[b + 31] - 1)
  let minstep[s] = 1e9
  let maxstep[s] = -1e9
  let c = 0
  while c < 31
    let st = 500*(ratio[b + c + 1] - ratio[b + c])
    if st < minstep[s]
      let minstep[s] = st
    end
    if st > maxstep[s]
      let maxstep[s] = st
    end
    let c = c + 1
  end
  let s = s + 1
end
let dratio_supply_mv = 0
let line_code_mv = 0
let c = 0
while c < 32
  let r0 = ratio[c]
  let r1 = ratio[32 + c]
  let r2 = ratio[64 + c]
  let d = max(max(r0, r1), r2) - min(min(r0, r1), r2)
  if 500*d > dratio_supply_mv
    let dratio_supply_mv = 500*d
  end
  let q0 = gu[c]/g[c]
  let q1 = gu[32 + c]/g[32 + c]
  let q2 = gu[64 + c]/g[64 + c]
  let dq = 500*(max(max(q0, q1), q2) - min(min(q0, q1), q2))/q1
  if dq > line_code_mv
    let line_code_mv = dq
  end
  if c = 16
    let line16_mv = dq
  end
  let c = c + 1
end
let vck_108 = vcks[0]
let vck_120 = vcks[1]
let vck_132 = vcks[2]
let lsb_mv_108 = lsb[0]
let lsb_mv_120 = lsb[1]
let lsb_mv_132 = lsb[2]
let min_step_mv_108 = minstep[0]
let min_step_mv_120 = minstep[1]
let min_step_mv_132 = minstep[2]
let max_step_mv_108 = maxstep[0]
let max_step_mv_120 = maxstep[1]
let max_step_mv_132 = maxstep[2]
let down_mv_108 = down[0]
let down_mv_120 = down[1]
let down_mv_132 = down[2]
let up_mv_108 = up[0]
let up_mv_120 = up[1]
let up_mv_132 = up[2]
let g16_ns = g[48]*1e9
let gunit_ns = gu[48]*1e9
let gref16_per_unit = g[48]/gu[48]
if nbad > 0
  echo ERROR: $&nbad measures out of range, no figures
else
  print lsb_mv_108 lsb_mv_120 lsb_mv_132
  print min_step_mv_108 min_step_mv_120 min_step_mv_132
  print max_step_mv_108 max_step_mv_120 max_step_mv_132
  print down_mv_108 down_mv_120 down_mv_132
  print up_mv_108 up_mv_120 up_mv_132
  print dratio_supply_mv line16_mv line_code_mv
  print g16_ns gunit_ns gref16_per_unit
  print vck_108 vck_120 vck_132
  set height=1000
  print ratio_108
  print ratio_120
  print ratio_132
end
.endc
.end
