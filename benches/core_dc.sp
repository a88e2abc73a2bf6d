MEITRA core_dc: the core alone at DC, its output mirror ratio and the npn array's delta-VBE
* What it measures, on the core as drawn (the extracted netlist under signoff run, the schematic with --schematic):
*   core_dc.mirror_err_pct = (2.5 * I_MOUT / I_MB - 1) * 100, the output mirror's error against m = 2/5, with VH
*     held at V(B) so that MOUT and MB see the same drain voltage: the units' match as wired (no mismatch here);
*   core_dc.dvbe_err_pct = (dVBE / (VT * ln 8) - 1) * 100, Q1 at I_MA against the eight Q2 at I_MB with E2 at
*     ground (dVBE = V(A) - V(B)): the array's 1:8 as wired, at the corner's temperature (printed, no row: the
*     npn13G2 model's own emission coefficient puts it ~2 % above VT ln 8, drawn or not);
*   core_dc.ib_na, the MB current, for the record.
* How: VGP held at VDD - 0.36 V (about 7 nA a unit at tt, the mirror's point in the macro); E2 at ground through
* the 0 V source VE2, whose current is all of MB's (Q2's collectors and bases are B); VH driven from V(B) through
* VVH. The OTA's pair is biased by a 1 nA tail sink with its drains at 0.6 V, as in the loop; the bias copy's drain NB
* is held at 0.25 V, about the OTA's NMOS diode; neither carries a figure.
.param vdd=1.2
VDD vdd 0 {vdd}
VGP vgp 0 {vdd - 0.36}
VE2 e2 0 0
EVH vhs 0 b 0 1
VVH vhs vh 0
VD1 d1 0 0.6
VD2 d2 0 0.6
ITAIL tail 0 1n
VNB nb 0 0.25
XDUT vdd 0 vgp a b e2 vh d1 d2 tail nb core
* VT at the simulated temperature (ngspice's temper, in C).
BVT vt 0 V = 8.617333e-5 * (temper + 273.15)
.op
.control
run
let ib = i(ve2)
* VVH carries MOUT's current from vh to vhs, against its own positive sense.
let io = -i(vvh)
let mirror_err = (2.5 * io / ib - 1) * 100
let dvbe = v(a) - v(b)
let dvbe_err = (dvbe / (v(vt) * ln(8)) - 1) * 100
let ib_n = ib * 1e9
echo "mirror_err_pct = $&mirror_err"
echo "dvbe_err_pct = $&dvbe_err"
echo "ib_na = $&ib_n"
print v(a) v(b) dvbe v(vt)
.endc
.end
