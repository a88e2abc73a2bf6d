* trim_ladder: MEITRA's 5-bit trim of R_ref, between R_ref's switch and ground (hand-written).
* TOP is the source of R_ref's switch (net_ref), BOT is VSS. Segments of 16, 8, 4, 2 and 1 LSB of rppd (W 0.5 um) in
* series from TOP to BOT, each shorted by a static NMOS driven by the inverse of its bit, so bit = 1 puts the segment in
* and V_ref rises with the code (code 16 nominal). The ladder carries R_ref's current only during each clock pulse.
* Why below the switch and not on VH (design review R18): on VH the shorting NMOS had V_GS = VDD - 0.5 V, 0.58 V at
* 1.08 V: at ss, 0 C a W 4 L 0.13 switch was 2.3 kOhm at 1.08 V and 0.41 kOhm at 1.32 V, and at ff, 70 C its gate
* tunnelled 9 to 70 pA (1.08 to 1.32 V) into VH (scratch runs of the device alone); the first cut's ladder gave
* 4.6 / 9.8 / 3.1 mV over 1.08 to 1.32 V at code 16 (tt / slow / fast; scratch runs of benches/records/trim_steps.sp
* on the first cut's cells). Here the switches sit within ~0.1 V of ground with V_GS ~ VDD and no back bias, and
* their gate current flows to ground through the ladder, not into VH. Between pulses the ladder rests at 0 V and each
* pulse lifts its nodes by at most i x R_ladder (~80 mV at code 31), so its capacitance is not emptied from VH as it
* was between strip and switch.
* What this costs: R_ref's switch source sits at i x R_ladder (~40 mV at code 16), which raises that switch's R_on
* above a unit's; with the pulses' high level at VDD it followed VDD more than the units' switches did (1.6 mV over the
* supply range at code 16, tt). The switches' clock now swings to VCK, a rail that does not follow VDD (cells/ckrail,
* cells/clkdrv): R_ref adds 0.19 / 0.15 mV at code 16 over 1.08 to 1.32 V at tt / fast (record trim_steps). Its cost:
* with VCK (0.71 to 0.84 V) as gate drive the lifted switch's R_on grows with the code where the overdrive is smallest,
* so the step depends on the corner: 2.90 / 3.18 / 2.80 mV at tt / slow / fast (mean at 1.2 V; R10 asks 2.9 +- 0.1).
* Order: the 16-LSB segment next to TOP, where only TOP's capacitance rides on its voltage; the LSB next to ground.
* Lengths: 2.39 um an LSB, from the step table simulated with the VCK-high clock (record trim_steps; docs/records/
* trim_steps_<corner>.csv for the tester): 7f1830f's lengths (2.88 um an LSB, segments scaled by 0.9615, 0.9878, 0.9978,
* 1.0017, 1.0036 for 1, 2, 4, 8, 16 LSB, fitted at tt with the VDD-high clock) gave 3.74 mV at tt with the rail's first
* clamp; scaled to 0.775, the 8- and 16-LSB segments shortened 0.9 and 1.6 % more (their transitions were long), then
* to the final rail (three units, the NMOS diode over the npn): 1.12 for a 2.90 mV mean step at tt.
* mavg: see dcr_unit (the loop bench's averaged networks: the ladder carries current only in the on-phase too).
.subckt trim_ladder TOP BOT T4 T3 T2 T1 T0 VDD VSS mavg=1
XR4 TOP n3 VSS rppd w=0.5u l=39.33u m={mavg}
XR3 n3 n2 VSS rppd w=0.5u l=19.85u m={mavg}
XR2 n2 n1 VSS rppd w=0.5u l=9.89u m={mavg}
XR1 n1 n0 VSS rppd w=0.5u l=4.89u m={mavg}
XR0 n0 BOT VSS rppd w=0.5u l=2.39u m={mavg}
* Shorting switches W 8 L 0.13, gates on VDD: ~80 Ohm at tt, V_GS = 1.2 V (0.05 LSB). With the clock's high level held
* still while VDD moved, R_ref added 0.14 mV at code 16 over 1.08 to 1.32 V, almost all from these switches' R_on (0.31
* mV with W 4; scratch runs of trim_steps.sp). Gate current of a closed one, to ground: ~0.26 nA at tt, 1.2 V (2.5 nA at
* ff, 70 C, 1.32 V).
XS4 TOP i4 n3 VSS sg13_lv_nmos w=8u l=0.13u ad=2.88p as=2.88p pd=16.72u ps=16.72u m={mavg}
XS3 n3 i3 n2 VSS sg13_lv_nmos w=8u l=0.13u ad=2.88p as=2.88p pd=16.72u ps=16.72u m={mavg}
XS2 n2 i2 n1 VSS sg13_lv_nmos w=8u l=0.13u ad=2.88p as=2.88p pd=16.72u ps=16.72u m={mavg}
XS1 n1 i1 n0 VSS sg13_lv_nmos w=8u l=0.13u ad=2.88p as=2.88p pd=16.72u ps=16.72u m={mavg}
XS0 n0 i0 BOT VSS sg13_lv_nmos w=8u l=0.13u ad=2.88p as=2.88p pd=16.72u ps=16.72u m={mavg}
* Bit inverters: static, minimum width and L 0.5 um for low leakage; they switch only when the code changes.
XP0 i0 T0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XN0 i0 T0 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XP1 i1 T1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XN1 i1 T1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XP2 i2 T2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XN2 i2 T2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XP3 i3 T3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XN3 i3 T3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XP4 i4 T4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XN4 i4 T4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
* Estimated wire loads (schematic): 1 fF, the kit's cparasitic, on every internal node: two contacts and a few um
* of Metal1 between devices drawn apart. Without them a stack or logic node held only its devices' own junction
* and overlap charge, and ngspice's Newton iteration failed there at clock edges at every step size ('Timestep too
* small'; design notes, review R14).
XWn0 n0 VSS cparasitic c=1f
XWn1 n1 VSS cparasitic c=1f
XWn2 n2 VSS cparasitic c=1f
XWn3 n3 VSS cparasitic c=1f
XWi0 i0 VSS cparasitic c=1f
XWi1 i1 VSS cparasitic c=1f
XWi2 i2 VSS cparasitic c=1f
XWi3 i3 VSS cparasitic c=1f
XWi4 i4 VSS cparasitic c=1f
.ends trim_ladder
