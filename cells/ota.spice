* ota: the rest of MEITRA's two-stage Miller error amplifier (hand-written). The NMOS input pair is in core:
* M1 (gate A) drains into D1, M2 (gate B) into X.
* First stage: ML1 (diode on D1) and ML2 (its mirror, on X), PMOS self-cascode composites, load the pair; X is its
* output. Second stage: PMOS common source MCS (gate X) into VGP, the gate line of every PMOS mirror unit, against a
* cascoded sink whose duty-cycled resistor sits behind its own hold capacitor (below).
*   V(B) up -> X down -> MCS sources more and the sink draws less -> VGP up -> the core's current falls: negative
*   feedback, since B's impedance exceeds A's.
* Compensation: C_M (13 pF) from VGP to X through R_Z (rhigh, ~5 MOhm > 1/gm_MCS ~2.5 MOhm, which turns the Miller
* zero from the right half-plane to the left); f_u ~ K*gm1/(2*pi*C_M) ~0.8 kHz, K ~3 being the core's gain from VGP
* to V(B) - V(A) (architecture R3).
* Why this form (design notes): the kit's NMOS has an Early voltage of only 1 to 3 V at sub-nA currents, so no NMOS may
* sit on a high-impedance node of the first stage; NMOS diodes sit below weak-inversion saturation at sub-nA at ff,
* 70 C, so there is no NMOS mirror in the signal path; and a sink biased from the core's own current made the amplifier
* a latch.
* The sink (design review R12; architecture section 9, quiet bias lines): VGP -> MC (NMOS, gate X) -> S1 -> R_I
* (rhigh, ~15 MOhm) -> S -> one duty-cycled unit (dcr_unit, the networks' 575 um strip), with C_S (3 pF) holding S.
* - Quiet: each 50 ns pulse takes the whole period's sink charge (~70 fC) from C_S, not from VGP. S dips ~25 mV and
*   refills through R_I over ~45 us (R_I*C_S >> 5 us), so the current drawn from VGP moves by ~1.5 nA, smoothly; VGP's
*   ripple is 0.12 / 0.31 / 0.85 mV pp in a period at slow / tt / fast (benches/records/vgp_quiet.sp, schematic; the
*   first cut's unit hung on VGP moved it 45 / 61 / 90 mV).
* - Gain: MC is a cascode, so the sink's impedance at VGP is ~gm*ro*(R_I + R_unit), > 1 GOhm, where the first cut's
*   resistive sink gave the second stage only VGP/(n*V_T) ~ 20 (26 dB): the loop's DC gain is 84 to 88 dB instead of
*   62 to 71 dB (benches/loop.sp, schematic, every corner). Its gate on X also makes it a (weak) second driver of VGP in
*   the same sense as MCS.
* - No latch: the sink is biased from X, the first stage's own output, and from the resistors, never from the core's
*   current; VGP enters only through MC's drain conductance, which is positive.
* - Its current, (V(X) - VGS_MC)/(R_I + R_unit), ~14 nA at tt (~8 at slow, ~22 at fast), is absolute (resistors), so
*   the start-up's current sense uses a copy of MCS as its reference (cells/startup.spice).
* - During the start-up kick (X joined to VGP) MC is a diode in series with R_I and the unit, and MCS a diode against
*   it: VGP settles at VDD - VSG_MCS(~14 nA) and the core near its nominal current (see MCS below).
* Bias: the core's bias copy (MBI, one mirror unit on VGP, drawn in the core's mirror column: cells/core.spice) sends
* I/5 (~7 nA) into NB, an NMOS diode of seven minimum-L devices (the kit's NMOS threshold is highest at minimum L); the
* tail is one such device, ~1 nA, so the first stage runs only while the core does. At zero current the start-up
* circuit joins X to VGP (cells/startup.spice).
* mavg: see dcr_unit (the loop bench's averaged networks).
* Ports: VDD VSS VGP (output) NB (the bias diode, fed by the core's bias copy; its gate is the core's VGP, so the loop
* bench's break at the OTA's output cuts that path too) D1 X TAIL CKD CKD_B.
.subckt ota VDD VSS VGP NB D1 X TAIL CKD CKD_B mavg=1
* NMOS diode: seven W 0.15 L 0.13 devices (V_GS ~0.24 V at 7 nA, tt); the tail is one more: 1/7, ~1 nA.
XMNB1 NB NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMNB2 NB NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMNB3 NB NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMNB4 NB NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMNB5 NB NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMNB6 NB NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMNB7 NB NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMT TAIL NB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
* Load mirror: ML1 (diode on D1) and ML2 (on X), each a self-cascode composite: two stacked W 1 L 10 at VDD (20 um^2:
* sets the current and the matching) under W 4 L 1.25 at the drain (64x the W/L), which holds the lower stack's V_SD
* near 0.15 V: the PMOS side then has < 1 pS at 0.5 nA. The long lower stack also sets D1 ~25 mV lower, nearer X: the
* pair's drains differ less, and so does their current (with this second stage, V(B) - V(A) at tt was 1.85 mV with one
* W 1 L 10 and 1.33 mV with two; scratch runs of benches/loop.sp with the bare duty as mavg).
XML1a nl1a D1 VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XML1c nl1 D1 nl1a VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XML1b D1 D1 nl1 VDD sg13_lv_pmos w=4u l=1.25u ad=1.44p as=1.44p pd=8.72u ps=8.72u
XML2a nl2a D1 VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XML2c nl2 D1 nl2a VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XML2b X D1 nl2 VDD sg13_lv_pmos w=4u l=1.25u ad=1.44p as=1.44p pd=8.72u ps=8.72u
* Second stage: MCS, two parallel stacks of three W 0.5 L 5 (W/L 1/15, 4/3 of the core's mirror unit at 0.05): ~14 nA
* at tt. Sized for the fast start (design review R13): MCS's current density (I_sink/(W/L), I_sink ~14 / 8 / 22 nA at
* tt / slow / fast) then roughly equals a mirror unit's (~9.7 / 8.8 / 11 nA on 0.05), so VGP sits within ~15 mV of X at
* the operating point at every corner. While the kick joins X to VGP, MCS and the core's units share one gate voltage,
* so each unit carries 3/4 of MCS's current, close to its nominal current, and C_M is already charged to within
* those ~15 mV of its operating voltage when the kick ends. With W/L 0.2 (four stacks of two) VGP sat 32 to 50 mV
* below X, the kick left the core at 31 to 45 % of its current, and the first stage then had to slew C_M by those
* 32 to 50 mV at I_tail/C_M ~0.04 to 0.08 V/ms: 0.6 to 1.3 ms (benches/records/wake_analog.sp; design notes).
* The start-up's reference (cells/startup.spice) is one more such W 0.5 L 5 stack, twelve long: 1/8 of MCS.
* W 0.5 devices throughout: the kit's PMOS current per W is not the same at W 0.25 and W 2 (ratio 0.21 against 0.125
* drawn, at fast; scratch run), and the reference must track MCS at every corner.
XMCS1a ncs1a X VDD VDD sg13_lv_pmos w=0.5u l=5u ad=0.18p as=0.18p pd=1.72u ps=1.72u
XMCS1b ncs1b X ncs1a VDD sg13_lv_pmos w=0.5u l=5u ad=0.18p as=0.18p pd=1.72u ps=1.72u
XMCS1c VGP X ncs1b VDD sg13_lv_pmos w=0.5u l=5u ad=0.18p as=0.18p pd=1.72u ps=1.72u
XMCS2a ncs2a X VDD VDD sg13_lv_pmos w=0.5u l=5u ad=0.18p as=0.18p pd=1.72u ps=1.72u
XMCS2b ncs2b X ncs2a VDD sg13_lv_pmos w=0.5u l=5u ad=0.18p as=0.18p pd=1.72u ps=1.72u
XMCS2c VGP X ncs2b VDD sg13_lv_pmos w=0.5u l=5u ad=0.18p as=0.18p pd=1.72u ps=1.72u
* Sink cascode MC: W 1 L 2, ~0.2 to 0.25 V of V_GS (weak inversion), so S1 sits ~0.2 V below X and MC keeps
* V_DS ~0.2 V > 4 V_T at every corner (VGP sits ~0.03 V below X).
XMC VGP X S1 VSS sg13_lv_nmos w=1u l=2u ad=0.36p as=0.36p pd=2.72u ps=2.72u
* R_I: rhigh W 0.5 L 5520 um (~15 MOhm at 1360 Ohm/sq). With C_S it takes each pulse's packet: R_I*C_S ~45 us.
XRI S1 S VSS rhigh w=0.5u l=5520u
* C_S 3 pF: 44.7 x 44.7 um cap_cmim, to VSS (S starts empty at power-up, so the kick's sink is not held off).
XCS S VSS cap_cmim w=44.7u l=44.7u
* The duty-cycled resistor: one network unit (~26 MOhm averaged at tt), identical to the networks' (the same record).
XRSK S CKD CKD_B VSS dcr_unit mavg={mavg}
* Miller compensation: C_M 13 pF (93 x 93 um cap_cmim) in series with R_Z (rhigh W 0.5 L 1840 um, ~5 MOhm).
XCM VGP ncm cap_cmim w=93u l=93u
XRZ ncm X VSS rhigh w=0.5u l=1840u
* Estimated wire loads (schematic): 1 fF, the kit's cparasitic, on every internal node: two contacts and a few um
* of Metal1 between devices drawn apart. Without them a stack or logic node held only its devices' own junction
* and overlap charge, and ngspice's Newton iteration failed there at clock edges at every step size ('Timestep too
* small'; design notes, review R14).
XWNB NB VSS cparasitic c=1f
XWnl1a nl1a VSS cparasitic c=1f
XWnl1 nl1 VSS cparasitic c=1f
XWnl2a nl2a VSS cparasitic c=1f
XWnl2 nl2 VSS cparasitic c=1f
XWncs1a ncs1a VSS cparasitic c=1f
XWncs1b ncs1b VSS cparasitic c=1f
XWncs2a ncs2a VSS cparasitic c=1f
XWncs2b ncs2b VSS cparasitic c=1f
XWS1 S1 VSS cparasitic c=1f
XWS S VSS cparasitic c=1f
XWncm ncm VSS cparasitic c=1f
.ends ota
