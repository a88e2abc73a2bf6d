* net_ref: R_ref of MEITRA with its trim, hold capacitor, boost path and output filter (hand-written).
* VH: MOUT's current (m = 2/5 of I) into R_ref = strip (490 um), switch and dummy identical to dcr_unit's, then the
* trim ladder from the switch's source LT to ground (cells/trim_ladder). V_ref = m*I*R_ref,eff. At code 16 R_ref is
* 529 um of rppd in series (strip 490 um + 39.3 um of ladder: 0.92 of the unit's 575 um, within the 10 % a network may
* tune its length); the strip went from 503 (7f1830f) to 490 um since the switches' R_on is higher with the VCK-high
* clock: G_ref(16)/G_unit 1.014 at tt (record trim_steps), steady 501.99 mV at tt (signoff sim, schematic).
* Why the ladder sits below the switch (design review R18): on VH (the first cut) its shorting NMOS had
* V_GS = VDD - 0.5 V, so their R_on and gate current followed VDD: 4.6 / 9.8 / 3.1 mV over 1.08 to 1.32 V at code 16
* (tt / slow / fast, record trim_steps), most of the line row's missed figure. Between strip and switch its
* capacitance would be emptied from VH at every pulse (design notes). Below the switch its switches sit near ground
* with full drive and their gate current goes to ground.
* What that leaves: R_ref's switch has its source on the ladder (i x R_ladder, ~40 mV at code 16, during the pulse),
* so its R_on sits ~0.4 kOhm above a unit's; with the pulses' high level at VDD it also followed VDD more than the
* units' switches (1.6 / 2.3 / 1.2 mV at code 16 over the range). The switches' clock now swings from VSS to VCK
* (cells/ckrail, cells/clkdrv), a level that does not follow VDD, so the closed switch's R_on and charge are the same at
* every supply; R_ref's path is otherwise a unit's (strip, the same switch stack and dummy, source side to ground).
* Result: R_ref adds 0.19 / 0.15 mV over the range at code 16 at tt / fast (record trim_steps); the line row is then set
* by the OTA's offset following VDD (design notes, "Line sensitivity").
* Step table (R10, R19): 2.9 mV a step at 500 mV from the ladder's lengths; the tester uses the simulated tables
* (docs/records/trim_steps_*.csv, scripts/trim_table.py).
* C_H holds VH: ~14.5 nA x 5 us / 6 pF ~12 mV dips; R_F (rhigh, ~5 MOhm) and C_F (2 pF) filter them to ~1 mV at VREF
* (~16 kHz) and carry no current at DC but the 10 pA load. The output's slow pole is R_ref,eff x (C_H + C_F + C_load)
* ~0.35 ms (R5).
* Boost (R5, R8): while BOOST is high, kb = 3 more mirror copies (six core units on VGP, three times MOUT)
* and kb = 3 more R_ref units (each 582 um, ~10 % longer than R_ref's 529 um at code 16, below) join VH, so VH reaches its value with tau/4 and the
* same voltage. Idle boost paths are cut at both ends: PMOS switches above and below the boost mirror, an NMOS at the
* top of each boost strip and its clocked switch (CKX, idle low) at the bottom.
* mavg: see dcr_unit (the loop bench's averaged networks).
.subckt net_ref VH VREF VGP BOOST CKD CKD_B CKX CKX_B T4 T3 T2 T1 T0 VDD VSS mavg=1
* --- R_ref: strip 490 um, switch and dummy as in dcr_unit, ladder from the switch's source LT to ground.
* Strip 490 um: V_ref 501.99 mV at code 16 at tt (steady, schematic).
XRS VH L2 VSS rppd w=0.5u l=490u m={mavg}
XMS1 L2 CKD S1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u m={mavg}
XMS2 S1 CKD LT VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u m={mavg}
XMD L2 CKD_B L2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XTL LT VSS T4 T3 T2 T1 T0 VDD VSS trim_ladder mavg={mavg}
* C_H 6 pF: 63 x 63 um cap_cmim.
XCH VH VSS cap_cmim w=63u l=63u
* R_F ~5 MOhm: rhigh W 0.5 um L 1840 um (1360 Ohm/sq).
XRF VH VREF VSS rhigh w=0.5u l=1840u
* C_F 2 pF: 36.5 x 36.5 um cap_cmim.
XCF VREF VSS cap_cmim w=36.5u l=36.5u
* --- Boost mirror: BOOST_B from a small inverter; six units identical to the core's (two stacked W 1 L 10: kb = 3 x
* MOUT's two), between a PMOS source cut and a PMOS drain cut. The source cut is wide (W 8 L 0.5, ~2 kOhm at full
* drive: < 0.15 mV at the six units' ~60 to 70 nA), since every mV it drops comes off the units' V_SG and takes ~3 %
* of their current. The first cut's three W 2 L 10 units behind a W 0.5 L 2 cut gave kb = 2.63 / 2.81 / 2.44 at tt /
* slow / fast (record boost_leak), so VH was precharged 6 to 15 % low whatever the core did (design review R13, R20).
* The drain cut (W 0.5 L 2, long L: low leakage) stays; its drop does not matter (the units are current sources).
XIBP BOOST_B BOOST VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XIBN BOOST_B BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XMXS SB BOOST_B VDD VDD sg13_lv_pmos w=8u l=0.5u ad=2.88p as=2.88p pd=16.72u ps=16.72u
XMX1a nx1 VGP SB VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX1b DB VGP nx1 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX2a nx2 VGP SB VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX2b DB VGP nx2 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX3a nx3 VGP SB VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX3b DB VGP nx3 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX4a nx4 VGP SB VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX4b DB VGP nx4 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX5a nx5 VGP SB VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX5b DB VGP nx5 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX6a nx6 VGP SB VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMX6b DB VGP nx6 VDD sg13_lv_pmos w=1u l=10u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XMXD VH BOOST_B DB VDD sg13_lv_pmos w=0.5u l=2u ad=0.18p as=0.18p pd=1.72u ps=1.72u
* --- Boost R_ref units: NMOS top cut W 1 L 0.5 (R_on ~3 kOhm, ~1 % of the strip, with BOOST at VDD), strip 582 um,
* switch and dummy as in dcr_unit on CKX/CKX_B. The length was R_ref's at code 16 (then 554 um) plus 5 %, from the wake
* record (benches/records/wake_analog.sp), for a clean hand-over at BOOST's fall: the last CKX pulse comes with
* BOOST's fall, so VH leaves the boost from the bottom of the boosted sawtooth, whose dips are four times the nominal
* ones. With strips as long as R_ref the boosted period mean sat 1.55 % (tt) and 2.1 % (slow) below the nominal one
* (the period-mean term I*T/2C, four times larger while boosted), and VREF dipped a further ~2.4 % at BOOST's fall
* and took ~0.3 ms to recover (tau of the nominal network). Longer strips raise the boosted saw until its bottom
* meets the nominal saw's bottom: the precharge then sits ~1.5 % high while BOOST is high and VH continues on the
* nominal saw at the fall (design notes).
* With the ladder below the switch and the VCK-high clock the boosted VH sits +2.5 % (tt) above the nominal one at code
* 16, +10 % at code 0, -3.8 % at code 31 (record boost_leak): unchanged lengths, R20's hand-over still open.
XBT1 VH BOOST bt1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XBR1 bt1 bd1 VSS rppd w=0.5u l=582u
XBS1a bd1 CKX bs1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBS1b bs1 CKX VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBD1 bd1 CKX_B bd1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBT2 VH BOOST bt2 VSS sg13_lv_nmos w=1u l=0.5u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XBR2 bt2 bd2 VSS rppd w=0.5u l=582u
XBS2a bd2 CKX bs2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBS2b bs2 CKX VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBD2 bd2 CKX_B bd2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBT3 VH BOOST bt3 VSS sg13_lv_nmos w=1u l=0.5u ad=0.36p as=0.36p pd=2.72u ps=2.72u
XBR3 bt3 bd3 VSS rppd w=0.5u l=582u
XBS3a bd3 CKX bs3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBS3b bs3 CKX VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
XBD3 bd3 CKX_B bd3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.054p as=0.054p pd=1.02u ps=1.02u
* Estimated wire loads (schematic): 1 fF, the kit's cparasitic, on every internal node: two contacts and a few um
* of Metal1 between devices drawn apart. Without them a stack or logic node held only its devices' own junction
* and overlap charge, and ngspice's Newton iteration failed there at clock edges at every step size ('Timestep too
* small'; design notes, review R14).
XWLT LT VSS cparasitic c=1f
XWL2 L2 VSS cparasitic c=1f
XWS1 S1 VSS cparasitic c=1f
XWBOOST_B BOOST_B VSS cparasitic c=1f
XWSB SB VSS cparasitic c=1f
XWnx1 nx1 VSS cparasitic c=1f
XWDB DB VSS cparasitic c=1f
XWnx2 nx2 VSS cparasitic c=1f
XWnx3 nx3 VSS cparasitic c=1f
XWnx4 nx4 VSS cparasitic c=1f
XWnx5 nx5 VSS cparasitic c=1f
XWnx6 nx6 VSS cparasitic c=1f
XWbt1 bt1 VSS cparasitic c=1f
XWbd1 bd1 VSS cparasitic c=1f
XWbs1 bs1 VSS cparasitic c=1f
XWbt2 bt2 VSS cparasitic c=1f
XWbd2 bd2 VSS cparasitic c=1f
XWbs2 bs2 VSS cparasitic c=1f
XWbt3 bt3 VSS cparasitic c=1f
XWbd3 bd3 VSS cparasitic c=1f
XWbs3 bs3 VSS cparasitic c=1f
.ends net_ref
