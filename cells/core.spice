* core: the bandgap core of MEITRA, the part that is drawn (hand-written).
* Current-mode (Banba) core with NPN diodes and every resistor grounded (architecture, section 1):
*   Q1 (one npn13G2) diode A -> VSS; Q2 (eight npn13G2, 3x3 common centroid around Q1) diode B -> E2;
*   R_PTAT (net_ptat) E2 -> VSS and R_CTAT (net_ctat) B -> VSS are outside this cell.
*   MA = MB (five PMOS units each, gates on VGP) feed A and B; the OTA forces V(A) = V(B), so
*   I = I_C + I_P with I_C = V_B / R_CTAT and I_P = dVBE / R_PTAT, dVBE = nf*VT*ln(8*I/I_P).
*   MOUT (two units) copies m = 2/5 of I into VH, where net_ref turns it into V_ref.
*   M1/M2, the OTA's NMOS input pair (gates A and B), sit here so that they are drawn with the core; M2's drain D2 is
*   the first stage's output X.
* Node A has Q1 alone: the only false state is zero current, which the start-up circuit leaves (R6).
* Ports: VDD VSS VGP (mirror gates) A B E2 VH (output branch) D1 D2 (pair drains; D2 is the OTA's node X) TAIL
* NB (the bias copy's drain, into the OTA's NMOS diode).
.subckt core VDD VSS VGP A B E2 VH D1 D2 TAIL NB
* --- npn13G2 array. Nx=1 emitters (Is ~1.2e-17 A): VBE ~0.58 V at 36 nA, 27 C (benches/records/vbe.sp).
* selft=0 on each: self-heating at tens of nA is negligible, and the kit's thermal node stalls at such currents.
XQ1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ2a B B E2 VSS npn13G2 Nx=1 selft=0
XQ2b B B E2 VSS npn13G2 Nx=1 selft=0
XQ2c B B E2 VSS npn13G2 Nx=1 selft=0
XQ2d B B E2 VSS npn13G2 Nx=1 selft=0
XQ2e B B E2 VSS npn13G2 Nx=1 selft=0
XQ2f B B E2 VSS npn13G2 Nx=1 selft=0
XQ2g B B E2 VSS npn13G2 Nx=1 selft=0
XQ2h B B E2 VSS npn13G2 Nx=1 selft=0
* --- PMOS mirror units: each unit two stacked W 1 um L 10 um devices (L 20 um; the kit's models stop at L 10 um).
* ~7 nA a unit at tt: VSG ~0.36 V (weak-to-moderate inversion), V_SD >= 0.4 V at 1.08 V and 0 C.
* MA: five units into A.
XMA1a nA1 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA1b A VGP nA1 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA2a nA2 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA2b A VGP nA2 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA3a nA3 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA3b A VGP nA3 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA4a nA4 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA4b A VGP nA4 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA5a nA5 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMA5b A VGP nA5 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
* MB: five units into B.
XMB1a nB1 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB1b B VGP nB1 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB2a nB2 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB2b B VGP nB2 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB3a nB3 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB3b B VGP nB3 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB4a nB4 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB4b B VGP nB4 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB5a nB5 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMB5b B VGP nB5 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
* MOUT: two units into VH (m = 2/5).
XMO1a nO1 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMO1b VH VGP nO1 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMO2a nO2 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMO2b VH VGP nO2 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
* MBI: the OTA's bias copy, one unit into NB (~7 nA at tt into seven minimum NMOS diodes, cells/ota.spice).
XMBIa nBI VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMBIb NB VGP nBI VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
* --- OTA input pair: each device a self-cascode composite, W 10 L 10 at the tail (100 um^2: it sets gm and the
* offset) under W 10 L 0.3 at the drain (33x the W/L, holds the lower device's V_DS near 0.1 V for output
* resistance); ~0.5 nA each (1 nA tail), weak inversion: gm ~15 nS, which keeps the loop's f_u below 1 kHz.
* M1 (gate A) drains into D1, the diode side of the OTA's load; M2 (gate B) drains into D2, the first stage's output:
* VGP rises with V(B) - V(A).
XM1a D1 A nP1 VSS sg13_lv_nmos w=10u l=0.3u ad=3.6p as=3.6p pd=20.72u ps=20.72u
XM1b nP1 A TAIL VSS sg13_lv_nmos w=10u l=10u ad=3.6p as=3.6p pd=20.72u ps=20.72u
XM2a D2 B nP2 VSS sg13_lv_nmos w=10u l=0.3u ad=3.6p as=3.6p pd=20.72u ps=20.72u
XM2b nP2 B TAIL VSS sg13_lv_nmos w=10u l=10u ad=3.6p as=3.6p pd=20.72u ps=20.72u
* Estimated wire loads (schematic): 1 fF, the kit's cparasitic, on every internal node: two contacts and a few um
* of Metal1 between devices drawn apart. Without them a stack or logic node held only its devices' own junction
* and overlap charge, and ngspice's Newton iteration failed there at clock edges at every step size ('Timestep too
* small'; design notes, review R14). As drawn (scripts/draw_core.py), each mirror unit's stack node has a plate to
* VDD, ~1.8 fF of its ~4.3 fF in extraction; the whole-circuit benches simulate that extraction instead.
XWnA1 nA1 VSS cparasitic c=1f
XWnA2 nA2 VSS cparasitic c=1f
XWnA3 nA3 VSS cparasitic c=1f
XWnA4 nA4 VSS cparasitic c=1f
XWnA5 nA5 VSS cparasitic c=1f
XWnB1 nB1 VSS cparasitic c=1f
XWnB2 nB2 VSS cparasitic c=1f
XWnB3 nB3 VSS cparasitic c=1f
XWnB4 nB4 VSS cparasitic c=1f
XWnB5 nB5 VSS cparasitic c=1f
XWnO1 nO1 VSS cparasitic c=1f
XWnO2 nO2 VSS cparasitic c=1f
XWnBI nBI VSS cparasitic c=1f
XWnP1 nP1 VSS cparasitic c=1f
XWnP2 nP2 VSS cparasitic c=1f
.ends core
