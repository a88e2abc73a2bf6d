* clkdrv: clock driver of MEITRA (architecture section 5, "Clock"; section 9, "Cheap edges").
*
* Ports: CLK (200 kHz, 50 ns high, from outside), EN (high: run), BOOST (static level from the
* sequencer, changes right after a CLK rising edge), READY (from the sequencer: while it is high CKL
* stays low), CKD / CKD_B (unit switches / their half-size dummies), CKX / CKX_B (boost units, switching
* only while BOOST is high), CKL (sequencer clock), VDD, VSS.
*
* What it does, in two stages between CLK and the outputs:
* - Stage 1: a = NAND3(CLK, EN, txb). a is low for the pulse. txb is high unless the one-shot has run out.
* - Stage 2, all driven by node a and switching together: CKD = NOT a, CKL = NOR(a, READY), CKX = NOR(a, qb),
*   and b = NOT a, a light node whose own inverters drive CKD_B = NOT b and CKX_B = NAND(b, q); b is fast
*   enough that CKD_B's edges sit within 0.13 ns of CKD's. Why so few stages: each edge of a loaded output
*   costs the simulator some 15 to 20 time points at reltol 1e-4, outputs that switch at the same instant
*   share them, and a light node costs only a few; the former driver passed each edge through six gates in
*   a row and held its drivers off for a window at each edge.
* - One-shot: ckn = NAND2(CLK, EN) runs a timer line (VDD - XU1 - XU2 - switch XSW - m - XL1..XL3 - tx, gates
*   on VSS) while CLK is high. A normal pulse leaves tx low (0.22 V at tt, 0.37 V at fast); with CLK held high
*   tx reaches the detector's threshold and txb falls, so a rises and CKD ends: 81 ns at tt, 101 ns slow,
*   78 ns fast. txb stays low until CLK falls (ckn resets tx), so CKD stays low until CLK rises again.
* - BOOST passes a latch (qb) that is transparent while a is high (between pulses) and opaque while a is
*   low: a BOOST change right after a rising edge takes effect at the next pulse. When the latch opens at a
*   pulse's end a is already high, so NOR(a, qb) and NAND(b, q) hold CKX low and CKX_B high whatever qb
*   does: no runt. CKX and CKD are both one gate from a, so their widths agree (within 0.54 % at all corners).
* - READY changes only after CKL's falling edge (the sequencer's READY flip-flop takes that edge), so the
*   NOR gate on READY never cuts a CKL pulse; a reset that drops READY lets the next pulse through.
* - EN low: a, ckn high, tx reset, b low: CKD, CKX, CKL low, CKD_B, CKX_B high; no static path (leakage only).
* - No charge-sharing gate between CKD and CKD_B (design notes: it stopped the macro).
*
* Measured with scripts/run_record.sh benches/records/clkdrv.sp tt|slow|fast (the macro's loads; CLK, EN,
* BOOST, READY through 10 kOhm; schematic; docs/records/clkdrv.txt):
*   tt (1.2 V, 27 C): VDD current 24.2 nA with BOOST low, 29.5 nA with BOOST high, 20.4 nA with READY high,
*   0.26 nA with EN low; CKD 55.9 ns wide for a CLK pulse 55 ns wide at half swing, 81.0 ns with CLK held
*   high; CKD rise 0.94 ns, fall 0.84 ns; CKD_B falling 0.10 ns before CKD rises. Time points a clock
*   period at gear, reltol 1e-4, trtol 7 (the whole-macro decks run trap at xtrtol 10: ~93 there, scratch run) 119,
*   CPU of that 280 us transient 10.7 s (CPU time moves with the machine's load). Where they go (scratch runs of
*   this bench, tt): the CLK source alone into 5 fF 46, two inverters driving CKD 87, the whole cell without the
*   one-shot 104: each loaded transition costs ~15 to 20 points whatever its speed, and faster or slower output
*   devices, a matched CKD_B edge or a faster input stage all gave 117 to 133 (design notes, R14).
*   slow (1.08 V, 0 C): 21.2 nA; CKD 55.7 ns, 101.3 ns with CLK held high; 117 points a period.
*   fast (1.32 V, 70 C): 35.9 nA, 5.5 nA with EN low (leakage); CKD 56.3 ns, 77.9 ns with CLK held high;
*   123 points a period.
*
* Sizes: minimum devices (W 0.15u) wherever a node toggles each cycle, since every fF there costs 0.24 nA at
* 1.2 V and 200 kHz; drain and source areas are those of a single finger with 0.34u diffusion. Long NMOS
* leak more in this kit (halo), so the timer and detector use PMOS lines and stacks of short NMOS.
* Estimated wire loads of 2 fF sit on every internal node (a cell of this size: ~15 um of metal a node), the
* timer line's included. They also help keep ngspice going: scratch runs of the cell alone (280 us at the macro's
* tolerances, loads varied by a fraction of a fF, 8 to 16 runs a corner) stopped with 'timestep too small' at CLK
* edges in 7 to 9 of 24 runs with 1 fF loads and a reset device on the timer's mid node m, in 1 of 56 with 2 fF on
* every node but the timer line's (the former driver: 3 of 56, all at slow).

.subckt clkdrv CLK EN BOOST READY CKD CKD_B CKX CKX_B CKL VDD VSS

* --- stage 1: a = NAND3(CLK, EN, txb); the CLK device sits at the output so that EN or txb low parks it
XPA1 a CLK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; L 0.5u: limits the crowbar during CLK's 5 ns edges
XPA2 a EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: EN is static
XPA3 a txb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: ends a stuck pulse
XNA1 a CLK na1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: a falls in ~0.3 ns, the 3-stack still limits the crowbar
XNA2 na1 txb na2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum
XNA3 na2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: EN is static

* --- stage 1, timer control: ckn = NAND2(CLK, EN), low while CLK and EN are high (not gated by txb, so the
* timer cannot restart itself while CLK stays high)
XPK1 ckn CLK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XPA1
XPK2 ckn EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: EN is static
XNK1 ckn CLK nk VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: light load (XSW, XRT)
XNK2 nk EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum

* --- one-shot timer: the upper half (XU1, XU2) idles charged at VDD with no current; while ckn is low the
* switch XSW lets it fill the lower half (XL1..XL3, idling low) and tx. Three lower devices give tx a late,
* steep rise (0.37 V at fast at the end of a normal pulse; 0.54 V with two lower devices tuned to the same
* stuck width): less crowbar in the detector.
* Gates on VSS: no gate charge is switched. L 6.8u, the line's 2 fF wire loads and 4.9 fF on tx set 81/101/78 ns
* (tt/slow/fast; L 7.3u with those wire loads gave 90 ns at tt); the MOS line's delay grows at fast and cap_cmim's
* at slow, so the mix keeps the spread to 1.30. m has no reset device of its own (with one, switching against XSW
* on m at each falling edge, the scratch runs stopped; above): it drains through the lower half into tx. Cost
* 2.9 nA at tt: the charge the line hands to tx each pulse. The line's ramp during the pulse and its slow recovery
* after it cost ~15 time points a period (record bench without the one-shot, scratch run); resets on every
* line node took 2 of them for 5 devices more, resets on the lower half alone stopped ngspice, a thick-oxide line
* spread the stuck width from 57 to 151 ns over the corners (design notes).
XU1 u1 VSS VDD VDD sg13_lv_pmos w=0.15u l=6.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; W min, L long: ~0.8 MOhm a device, upper half
XU2 us VSS u1 VDD sg13_lv_pmos w=0.15u l=6.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XU1
XSW m ckn us VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum switch: small gate charge on ckn
XL1 l1 VSS m VDD sg13_lv_pmos w=0.15u l=6.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; lower half, idles low: its fill sets the delay
XL2 l2 VSS l1 VDD sg13_lv_pmos w=0.15u l=6.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XL1
XL3 tx VSS l2 VDD sg13_lv_pmos w=0.15u l=6.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XL1
XRT tx ckn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum reset: empties tx within the CLK fall
XCX tx VSS cap_cmim w=1.4u l=1.4u ; 2.9 fF + 2 fF wire (XWtx) = 4.9 fF: holds tx against ckn's kick through XRT (-0.05 V at tt) and trims the delay

* --- detector: txb = NOT tx, threshold 0.61 V at tt, 0.54 slow, 0.68 fast (DC sweep, scratch run), above a
* normal pulse's tx at every corner
XPT txb tx VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: holds txb against the stack's current at 0.37 V
XNT1 txb tx nt VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; stack of two short NMOS: raises the threshold, leaks least
XNT2 nt tx VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; (one L 1u NMOS leaked 3.7 nA at fast)

* --- b = NOT a, light and fast: CKD_B and CKX_B follow CKD within ~0.1 ns
XPB b a VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum
XNB b a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum

* --- outputs, stage 2: minimum devices give ~1 ns edges (1.5 ns at slow) into the macro's loads: wide enough
* apart for the switches, and no wider device adds gate and drain charge to every cycle. The NMOS are a
* little long so that each output's fall is no faster than its rise (matched edges switch together).
XPD CKD a VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: 0.94 ns rise into 12 gates + 25 fF
XND CKD a VSS VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; L 0.2u: 0.83 ns fall, near the rise
XPDB CKD_B b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: 0.67 ns rise into 12 dummies + 20 fF
XNDB CKD_B b VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; L 0.25u: 0.55 ns fall (0.3u/0.4u output NMOS: 1.6 nA more leakage at fast)
XPL1 pl READY VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; CKL = NOR(a, READY); READY static, at the supply
XPL2 CKL a pl VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: two in series into 15 fF rise with CKD
XNL1 CKL a VSS VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XND
XNL2 CKL READY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: holds CKL low while READY is high

* --- BOOST latch, qb = NOT BOOST while a is high; opaque for at most one pulse (the one-shot bounds it), so
* qb holds by its own charge: no keeper, whose long devices leak
XPQ1 pq BOOST VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: static input
XPQ2 qb b pq VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum clock device
XNQ2 qb a nq VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum clock device
XNQ1 nq BOOST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: static input
XPQ3 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum
XNQ3 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum

* --- boost outputs, stage 2 beside CKD and CKD_B: CKX = NOR(a, qb), CKX_B = NAND(b, q); the static input next
* to the supply. While BOOST is low both are static (CKX low, CKX_B high) and only gate charge toggles.
XPX1 px qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: 3 gates + 10 fF
XPX2 CKX a px VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum
XNX1 CKX a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: CKX's width within 0.54 % of CKD's
XNX2 CKX qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: holds CKX low while BOOST is low
XPY1 CKX_B b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: 3 dummies + 8 fF
XPY2 CKX_B q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum: holds CKX_B high while BOOST is low
XNY1 CKX_B b ny VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum
XNY2 ny q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum

* Estimated wire loads (schematic): 2 fF, the kit's cparasitic, on every internal node: ~15 um of Metal1 and its
* contacts between devices drawn apart in a cell of this size. Without them a stack or logic node held only its
* devices' own junction and overlap charge, and ngspice's Newton iteration failed there at clock edges at every step
* size ('Timestep too small'; design notes, review R14). On tx the wire is part of the timer's 4.9 fF (XCX beside it).
XWa a VSS cparasitic c=2f
XWb b VSS cparasitic c=2f
XWckn ckn VSS cparasitic c=2f
XWna1 na1 VSS cparasitic c=2f
XWna2 na2 VSS cparasitic c=2f
XWnk nk VSS cparasitic c=2f
XWu1 u1 VSS cparasitic c=2f
XWus us VSS cparasitic c=2f
XWm m VSS cparasitic c=2f
XWl1 l1 VSS cparasitic c=2f
XWl2 l2 VSS cparasitic c=2f
XWtx tx VSS cparasitic c=2f
XWtxb txb VSS cparasitic c=2f
XWnt nt VSS cparasitic c=2f
XWpl pl VSS cparasitic c=2f
XWpq pq VSS cparasitic c=2f
XWqb qb VSS cparasitic c=2f
XWnq nq VSS cparasitic c=2f
XWq q VSS cparasitic c=2f
XWpx px VSS cparasitic c=2f
XWny ny VSS cparasitic c=2f
.ends clkdrv
