* Boost path of net_ref: idle leakage on VH and the boosted-to-nominal ratio (record for design review R20)
* cells: trim_ladder net_ref dcr_unit clkdrv ckrail
* What it measures, with VH held at 0.5 V by a source (VDD, temperature and process from the corner; VGP at
* VDD - 0.36 V, its level in the macro; the clocks from the macro's clock driver and rail, below; BOOST and the trim
* pins from sources through 10 kOhm):
* 1. Idle (BOOST low), clocks stopped (CKD, CKX low; CKD_B, CKX_B high), code 16: the current that leaves VH through
*    the idle boost paths, leak_pa = (current out of VH) - (current out of a dcr_unit held at 0.5 V with its switch
*    open). R_ref's own open switch is identical to the unit's and sits on the same voltages, so it cancels; what is
*    left is the three idle boost units, the boost mirror's drain cut, C_H, R_F and C_F. Operating points, taken
*    at reltol 1e-6 and abstol 1e-16 (the figure moves by less than 0.01 pA from abstol 1e-15).
* 2. Boost mirror, BOOST high, clocks stopped: its current into VH, ib_na = 4 x (unit leakage) - (current out of VH)
*    (R_ref's and the three boost units' open switches leak as a unit each), against a copy of MOUT (two core units,
*    stacked W 1 L 10 PMOS, gates on VGP, into 0.5 V): kb = ib / iout (3 by design).
* 3. Active, codes 0, 16, 31: G_n(code) with BOOST low (CKD running, CKX idle) and G_b(code) with BOOST high (CKX
*    running with CKD: equal widths; the boost mirror's current added back), each the charge out of VH over 10 whole
*    periods from 13.5 to 63.5 us divided by 50 us and 0.5 V. gratio_C = G_b/G_n (4 by design); pre_err_pct_C =
*    (1 + kb)/gratio_C - 1 in %: how far VH is from its nominal value while BOOST is high, at code C.
* Each measure starts from a value no result can take and is checked after; a failed check prints an ERROR line.
.param vs={vdd} tcode=16 bst=0 ckrun=1 ckxrun=0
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
VCK ck0 0 pulse(0 {vckh*ckrun} 1u 5n 5n 45n 5u)
RCK ck0 ckd 1k
VCKB ckb0 0 pulse({vckh} {vckh*(1-ckrun)} 1u 5n 5n 45n 5u)
RCKB ckb0 ckd_b 1k
VCKX ckx0 0 pulse(0 {vckh*ckxrun} 1u 5n 5n 45n 5u)
RCKX ckx0 ckx 1k
VCKXB ckxb0 0 pulse({vckh} {vckh*(1-ckxrun)} 1u 5n 5n 45n 5u)
RCKXB ckxb0 ckx_b 1k
VBST bst0 0 {vs*bst}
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
* MOUT's copy: two core units (cells/core.spice), each two stacked W 1 L 10 PMOS, into 0.5 V.
VOUT vo 0 0.5
XO1a no1 vgp vdd vdd sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XO1b vo vgp no1 vdd sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XO2a no2 vgp vdd vdd sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XO2b vo vgp no2 vdd sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
.control
set numdgt=7
let nbad = 0
* results kept in the constant plot (destroy all clears each analysis's own plot)
* res: 0 current out of VH idle, 1 out of the unit idle, 2 boost mirror current, 3 MOUT copy current
let res = vector(4)
let gn = vector(3)
let gb = vector(3)
* --- the clock rail's level at this supply: the pulses' high level (see the clocks above)
let vckrail = vector(2)
reset
save v(vck)
op
let vckrail[0] = v(vck)
let vckv = v(vck)
alterparam vckh = $&vckv
destroy all
save all
* --- 1. idle leakage, clocks stopped, code 16
option reltol=1e-6 abstol=1e-16
alterparam bst = 0
alterparam ckrun = 0
alterparam ckxrun = 0
alterparam tcode = 16
reset
op
let res[0] = -i(vvh)
let res[1] = -i(vvu)
destroy all
* --- 2. boost mirror current, BOOST high, clocks stopped
alterparam bst = 1
reset
op
let res[2] = 4*res[1] + i(vvh)
let res[3] = i(vout)
destroy all
* --- 3. active ratio at codes 0, 16, 31
option reltol=1e-5 abstol=1e-13
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let j = 0
while j < 3
  let cc = codes[j]
  alterparam tcode = $&cc
  alterparam ckrun = 1
  alterparam ckxrun = 0
  alterparam bst = 0
  reset
  save i(vvh)
  tran 2n 64u 0 20n
  let q = 1
  meas tran q integ i(vvh) from=13.5u to=63.5u > /dev/null
  let gn[j] = -q/50e-6/0.5
  destroy all
  alterparam bst = 1
  alterparam ckxrun = 1
  reset
  save i(vvh)
  tran 2n 64u 0 20n
  let q = 1
  meas tran q integ i(vvh) from=13.5u to=63.5u > /dev/null
  let gb[j] = (-q/50e-6 + res[2])/0.5
  destroy all
  if gn[j] < 10e-9
    echo ERROR: G_n out of range at code $&cc
    let nbad = nbad + 1
  end
  if gb[j] < 3*gn[j]
    echo ERROR: G_b out of range at code $&cc
    let nbad = nbad + 1
  end
  let j = j + 1
end
let leak_pa = (res[0] - res[1])*1e12
let unit_leak_pa = res[1]*1e12
let ib_na = res[2]*1e9
let iout_na = res[3]*1e9
let kb = ib_na/iout_na
let gn16_ns = gn[1]*1e9
let gratio_0 = gb[0]/gn[0]
let gratio_16 = gb[1]/gn[1]
let gratio_31 = gb[2]/gn[2]
let pre_err_pct_0 = ((1 + kb)/gratio_0 - 1)*100
let pre_err_pct_16 = ((1 + kb)/gratio_16 - 1)*100
let pre_err_pct_31 = ((1 + kb)/gratio_31 - 1)*100
if iout_na < 1
  echo ERROR: MOUT copy current out of range
  let nbad = nbad + 1
end
if nbad > 0
  echo ERROR: $&nbad measures out of range, no figures
else
  print leak_pa unit_leak_pa
  print ib_na iout_na kb
  print gn16_ns gratio_0 gratio_16 gratio_31
  print pre_err_pct_0 pre_err_pct_16 pre_err_pct_31
  let vck_v = vckrail[0]
  print vck_v
end
.endc
.end
