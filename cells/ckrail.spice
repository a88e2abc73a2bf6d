* ckrail: the clock rail VCK of MEITRA, a high level for the unit switches that does not follow VDD (hand-written).
* Why (design review R18, R21): every duty-cycled switch and dummy is driven by CKD / CKD_B (CKX / CKX_B in BOOST).
* With their high level at VDD, a closed switch's R_on and channel charge follow VDD. Between identical units that
* cancels, but R_ref's switch sits on its trim ladder (its source rides at i x R_ladder during the pulse, cells/net_ref)
* and does not follow VDD as the units' switches do (1.6 / 2.3 / 1.2 mV over 1.08 to 1.32 V at code 16, record
* trim_steps on the ladder below the switch; 0.14 / 0.17 / 0.05 mV with the pulses' high level held still), and the
* units' fixed charge, which is not proportional to the node voltage, follows the gate swing (~1 mV over the range,
* record unit_g_supply). clkdrv's four switch outputs are therefore powered from VCK, which this cell holds at a level
* set by a clamp fed from a copy of the core's current: neither depends on VDD.
* How: three mirror units (the core's: two stacked W 1 L 10 PMOS on VGP, ~3 x 9.6 nA at tt) source into VCK; a clamp
* of an npn13G2 diode over an NMOS diode takes what the clock driver does not (C*VCK*f of CKD and CKD_B, ~9 nA at tt,
* ~3 nA more while BOOST runs CKX and CKX_B). VCK 0.745 / 0.811 / 0.636 V at tt / slow / fast with the rail unloaded
* (records trim_steps, boost_leak: the same at 1.08, 1.2 and 1.32 V within 0.15 mV), ~0.70 V at tt in the macro
* (scratch run of the steady deck, 0.4 ms). The level sits below VDD - V_SD,sat of the units at 1.08 V, 0 C, and
* tracks the switches' threshold over process and temperature as the clamp's NMOS does, so that the closed switch's
* overdrive stays near 0.3 V at every corner. Clamps tried (DC sweeps at 8 to 30 nA, scratch runs): two NMOS diodes,
* 0.25 to 0.6 V (too low at fast, 70 C); the NMOS diode W 0.15 L 20 um instead of L 1 um, +25 / +83 mV at slow / tt:
* the trim step then came out 2.59 mV at tt and 2.93 mV at slow (this one: 2.90 / 3.11), so the corners spread more.
* The clamp's level moves by n V_T ln of its current's change, and that current does not depend on VDD.
* C_R (2 pF) holds VCK through each pulse: CKD and CKD_B take ~60 fF x VCK at their rising edges, a ~3 % droop that is
* the same at every supply; the clamp's ~3 MOhm and C_R refill it in ~7 us (tau), within the period's 5 us to ~0.5 %
* of the droop. Start: EN low parks VGP at VDD (units off, VCK falls through the clamp). When the start-up's kick
* pulls VGP down, the units charge C_R to VCK in ~0.1 ms; the OTA's sink (C_S starts empty) does not need CKD pulses
* in that time. With two units the macro did not start at slow: during the start the core ran at a fraction of its
* current, the units could not feed the driver's load (~9 nA with BOOST), VCK sagged to 0.55 V, CKD reached only
* 0.15 to 0.4 V, the networks hardly conducted and VH rose to VDD (line bench at slow, V_ref 1.08 to 1.22 V; a 0.25 ms
* scratch run of the steady deck). Three units: VCK 0.87 V at 0.25 ms at slow and CKD at VCK (scratch run).
* Ports: VGP (gate line of the mirror units) VCK (out) VDD VSS.
.subckt ckrail VGP VCK VDD VSS
* Source: three mirror units, each two stacked W 1 L 10 PMOS as in the core (V_SD ~0.17 V at 1.08 V, 0 C).
XMR1a nr1 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMR1b VCK VGP nr1 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMR2a nr2 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMR2b VCK VGP nr2 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMR3a nr3 VGP VDD VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMR3b VCK VGP nr3 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
* Clamp: an NMOS diode W 1 L 1 (its body on VSS) over an npn13G2 diode (Nx=1; collector and base on nc, emitter on
* VSS, as Q1 in the core): V_GS + V_BE 0.75 / 0.89 / 0.56 V at 10 nA, 0.79 / 0.92 / 0.61 V at 20 nA (tt / slow / fast,
* DC sweep). W 1 keeps VCK at slow (1.08 V, 0 C) ~0.17 V below VDD, so that the units stay saturated; W 0.15 put it at
* 0.95 to 0.99 V there. The npn at the
* bottom gives the middle node nc a diode to ground of its own; with the npn on top (nc between its emitter and the
* NMOS) the line bench stopped at tt at 0.1375 ms ('Timestep too small' at a CLK edge, the R14 signature, design
* notes). selft=0: at nA self-heating is negligible, and the kit's self-heating node can stall at zero current.
XMC VCK VCK nc VSS sg13_lv_nmos w=1u l=1u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XQC nc nc VSS VSS npn13G2 Nx=1 selft=0
* C_R 2 pF: 36.5 x 36.5 um cap_cmim.
XCR VCK VSS cap_cmim w=36.5u l=36.5u
* Estimated wire loads (schematic): 1 fF, the kit's cparasitic, on every internal node: two contacts and a few um
* of Metal1 between devices drawn apart (design notes, review R14).
XWnr1 nr1 VSS cparasitic c=1f
XWnr2 nr2 VSS cparasitic c=1f
XWnr3 nr3 VSS cparasitic c=1f
XWnc nc VSS cparasitic c=1f
.ends ckrail
