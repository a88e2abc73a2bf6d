* trim_ladder: MEITRA's 5-bit trim, in series with the R_ref strip at its top end, on VH (hand-written).
* mavg: see dcr_unit (the loop bench's averaged networks: the ladder carries current only in the on-phase too).
* Segments of 1, 2, 4, 8 and 16 LSB of rppd (W 0.5 um) in series from TOP to BOT; each is shorted by a static NMOS
* driven by the inverse of its bit, so bit = 1 puts the segment in and V_ref rises with the code (code 16 nominal).
* The ladder sits on VH, which C_H holds still, so its capacitance is not emptied each pulse (at the ground end it
* added a third to R_ref's conductance). The shorting NMOS then have V_GS = VDD - VH (~0.7 V at 1.2 V), so their
* R_on follows the supply (design review R18). LSB 3.15 um of rppd against R_ref's 506 + 54 um at code 16. Lengths
* include each segment's fixed head resistance (~140 Ohm); the step table over all codes is simulated (R10): record
* trim_steps (benches/records/trim_steps.sp, schematic) gives a mean step of 2.29 mV and steps of 1.4 to 6.0 mV at tt
* and 1.2 V, 0.48 to 11.9 mV at slow and 1.08 V (R19, open).
.subckt trim_ladder TOP BOT T4 T3 T2 T1 T0 VDD VSS mavg=1
XR0 TOP n1 VSS rppd w=0.5u l=3.15u m={mavg}
XR1 n1 n2 VSS rppd w=0.5u l=6.6u m={mavg}
XR2 n2 n3 VSS rppd w=0.5u l=13.3u m={mavg}
XR3 n3 n4 VSS rppd w=0.5u l=26.9u m={mavg}
XR4 n4 BOT VSS rppd w=0.5u l=54u m={mavg}
XS0 TOP i0 n1 VSS sg13_lv_nmos w=4u l=0.13u ad=1.44p as=1.44p pd=8.72u ps=8.72u m={mavg}
XS1 n1 i1 n2 VSS sg13_lv_nmos w=4u l=0.13u ad=1.44p as=1.44p pd=8.72u ps=8.72u m={mavg}
XS2 n2 i2 n3 VSS sg13_lv_nmos w=4u l=0.13u ad=1.44p as=1.44p pd=8.72u ps=8.72u m={mavg}
XS3 n3 i3 n4 VSS sg13_lv_nmos w=4u l=0.13u ad=1.44p as=1.44p pd=8.72u ps=8.72u m={mavg}
XS4 n4 i4 BOT VSS sg13_lv_nmos w=4u l=0.13u ad=1.44p as=1.44p pd=8.72u ps=8.72u m={mavg}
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
XWn1 n1 VSS cparasitic c=1f
XWn2 n2 VSS cparasitic c=1f
XWn3 n3 VSS cparasitic c=1f
XWn4 n4 VSS cparasitic c=1f
XWi0 i0 VSS cparasitic c=1f
XWi1 i1 VSS cparasitic c=1f
XWi2 i2 VSS cparasitic c=1f
XWi3 i3 VSS cparasitic c=1f
XWi4 i4 VSS cparasitic c=1f
.ends trim_ladder
