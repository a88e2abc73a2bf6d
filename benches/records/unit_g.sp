* Averaged conductance of one duty-cycled unit at 73 mV, 0.5 V and 0.58 V (record for design review R4)
* cells: dcr_unit ckrail
* What it measures: the unit's node N is held by a voltage source at V (73 mV, 0.5 V, 0.58 V in turn); CKD and CKD_B
* come from 5 ns-edge pulses (50 ns high every 5 us) through 1 kOhm, high level VCK (below). The mean current over the last 10 periods of a
* 60 us run, divided by V, is the averaged conductance G(V). Terms proportional to V give the same G at every V; a
* fixed per-switch term (leakage, residual channel charge) shows up as a spread of G over V.
* Printed: g73_ns, g500_ns, g580_ns and spread_pct = (max - min)/mean x 100 (limit of the plan: 0.2 %).
.param vn=0.5
.options method=gear reltol=1e-5 abstol=1e-15
* The pulses' high level vckh is the clock rail's VCK (cells/ckrail: in the macro CKD and CKD_B swing from 0 to VCK, a
* level that does not follow VDD), read from an operating point of the rail alone (its mirror units on a VGP source at
* VDD - 0.36 V, VGP's level in the macro) before the transients.
.param vckh=0.7
VDDR vddr 0 {vdd}
VGP vgp 0 {vdd - 0.36}
XCR vgp vck vddr 0 ckrail
* The rail's operating point at slow fell to VCK ~0.09 V (1.08 V) or 0.13 V (1.32 V) without these guesses.
.nodeset v(vck)=0.8 v(xcr.nc)=0.6
VCK ck0 0 pulse(0 {vckh} 1u 5n 5n 45n 5u)
RCK ck0 ckd 1k
VCKB ckb0 0 pulse({vckh} 0 1u 5n 5n 45n 5u)
RCKB ckb0 ckd_b 1k
VN n 0 {vn}
XU n ckd ckd_b 0 dcr_unit
.control
let vckc = vector(2)
let g = vector(3)
let vs = vector(3)
let vs[0] = 0.073
let vs[1] = 0.5
let vs[2] = 0.58
let k = 0
op
let vckc[0] = v(vck)
let vckv = v(vck)
alterparam vckh = $&vckv
reset
* the rail has given its level: switched off for the transients (it is not connected to the unit; with it running
* the transient crawled at reltol 1e-5)
alter vddr dc=0
alter vgp dc=0
while k < 3
  alter vn dc = vs[k]
  tran 2n 61u
  meas tran iavg avg i(vn) from=11u to=61u
  let g[k] = -iavg/vs[k]
  let k = k + 1
end
let g73_ns = g[0]*1e9
let g500_ns = g[1]*1e9
let g580_ns = g[2]*1e9
let gmean = mean(g)
let spread_pct = (vecmax(g) - vecmin(g))/gmean*100
let vck_v = vckc[0]
print g73_ns g500_ns g580_ns spread_pct vck_v
.endc
.end
