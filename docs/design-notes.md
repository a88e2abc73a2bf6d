# MEITRA design notes

Each entry: symptom, cause, fix. Figures name the run that made them; all are schematic
simulations with the kit's models (IHP SG13G2 0.3.0) unless an entry says otherwise. Record
benches run with `scripts/run_record.sh benches/records/NAME.sp CORNER`; their tables are in
`docs/records/` (made by `make records`).

## Records taken before sizing (design review R1 and R4)

### R1: VBE(T) and delta-VBE(T) of the core at its real currents

`benches/records/vbe.sp` (Q1 at 40 nA, Q2 = eight units at 21 nA, forced by current sources):

| corner | VBE1 0 C | VBE1 70 C | slope | dVBE 0 C | dVBE 70 C | slope |
|---|---|---|---|---|---|---|
| tt | 625.7 mV | 505.7 mV | -1.715 mV/K | 65.33 mV | 83.04 mV | +0.253 mV/K |
| slow (hbt wcs) | 632.9 mV | 514.8 mV | -1.687 mV/K | 65.34 mV | 83.05 mV | +0.253 mV/K |
| fast (hbt bcs) | 620.2 mV | 498.6 mV | -1.736 mV/K | 65.33 mV | 83.03 mV | +0.253 mV/K |

The plan's -1.7 mV/K is confirmed. At fixed currents the zero-TC ratio would be
n_p/n_c = 1.715/0.253 = 6.8, not the plan's ~8.5. But in the loop the currents are not fixed:
I/I_P = 1 + n_c*V_B/(n_p*dVBE) falls as V_B falls with temperature, so dVBE rises only
~0.18 mV/K (E2 went from 70.0 to 82.9 mV over 0 to 70 C). A DC temperature sweep of the loop
with every network at its averaged resistance (the loop bench's circuit, `.dc temp`) gave a box
TC of 14 ppm/C at n_p = 9, 63 at 9.5, 133 at 10, and a falling V(T) at 7. **Change to the plan:
n_p = 9 units, n_c = 1.** C_E2 = C_B x I_P/I_C = 11.9 pF.

### R4: averaged conductance of one unit at 73 mV, 0.5 V and 0.58 V

`benches/records/unit_g.sp` (the node held by a source, mean current over 10 periods / V):

| corner | G(73 mV) | G(0.5 V) | G(0.58 V) | spread |
|---|---|---|---|---|
| tt | 38.49 nS | 38.16 nS | 38.10 nS | 1.00 % |
| slow | 34.66 nS | 34.34 nS | 34.28 nS | 1.10 % |
| fast | 43.31 nS | 42.46 nS | 42.39 nS | 2.16 % |

**Not met** (plan: 0.2 %). The strip alone is linear (292.13 kOhm at 73 mV, 0.5 V and 0.58 V,
DC). What is left at tt is a fixed ~28 pA a unit (~0.14 fC a cycle: the switch's channel
charge and junction capacitance, not cancelled by the dummy), and at fast also leakage
(below). The averaged conductance is ~30 % above 1/(R/duty) in every unit alike: the strip's
own end capacitance, emptied each pulse, which cancels in the ratios. Open for step 2: it
shifts the PTAT network at 73 mV by ~1 %, a ratio offset at tt that the trim removes, but its
change over temperature at fast is a TC term.

## Failures met while building the first cut

### The unit's switch leaks 1.5 nA at ff, 70 C
- Symptom: the unit bench's spread was 23 % at fast with a W 0.15 L 0.3 switch.
- Cause: the kit's thin-oxide NMOS at V_GS = 0: 1.5 nA at 0.5 V, ff, 70 C, and longer L leaks
  *more* (L 1 um: 2.5 nA; the halo implant raises the threshold only at short L). A leakage
  sweep over W 0.15 to 0.6, L 0.13 to 0.3 and two-device stacks at tt, slow and fast
  (scratch run, same devices as the cells) gave the least leakage for two stacked
  W 0.15 L 0.13: 75 pA at 0.5 V, ff, 70 C (0.9 pA at tt), R_on 5.8 kOhm (2 % of the strip).
- Fix: every network switch is that stack. Still 40x the plan's 2 pA budget for a PTAT switch
  at fast: open for step 2 (leakage compensation, or a thick-oxide switch if the
  specification allows it; it names sg13_lv MOS).

### First Miller OTA: positive loop gain at DC (a latch)
- Symptom: `benches/loop.sp` gave T = -3e4 at DC (phase -180 degrees), then -90 degrees above
  1 Hz.
- Cause: the second stage's NMOS sink was biased from a copy of the core's current. When VGP
  rises, the core current and so the sink fall, and VGP rises further: an internal loop gain
  of ~280, far above 1.
- Fix: no sink on VGP that is biased from VGP (see the final OTA below).

### Symmetric OTA: wrong sign from an unsaturated NMOS diode
- Symptom: loop gain -41 at DC with a right-half-plane pole, -3.8 mV offset, OTA gain ~9.
- Cause: the NMOS diode of M2's path sat at V_GS = 63 mV at 0.5 nA, below weak-inversion
  saturation (~4 V_T), so it carried 9 % less than its mirror. Through that imbalance the
  self-biased tail's common-mode signal outweighed the differential one.
- Fix: see below. The kit's NMOS diodes at 0.25 nA sit at 3 to 40 mV at ff, 70 C
  (V_GS sweep over W 0.15 to 0.3 and L 0.13 to 20 um, scratch run): no NMOS mirror in the
  signal path at sub-nA currents.

### Loop bench: a loop the break did not cut
- Symptom: T with a right-half-plane pole although the closed loop was stable.
- Cause: the OTA's bias copy had its gate on the OTA's output node, so the injection drove the
  tail directly (a local loop entirely on one side of the break).
- Fix: the bias copy's gate is its own pin (VGPB), tied to VGP in the top and to the far side
  of the break in the loop bench. Then the bench breaks every path at the OTA's output.

### NMOS output resistance at sub-nA: too little gain
- Symptom: a five-transistor OTA driving VGP directly reached 33 to 36 dB of loop gain; the
  line figure would have been ~8 %/V.
- Cause: the kit's NMOS at 0.5 to 2 nA has an Early voltage of 1 to 3 V, with or without a
  self-cascode (scratch run of the drain conductance: W 10 L 0.3 over W 10 L 10: 1.2 V;
  L 10 over L 10: 3.2 V), while the PMOS self-cascode load reached ~3 pS.
- Fix: two stages. The first stage's output X carries the PMOS self-cascode load. The second
  stage is a PMOS common source into VGP against a passive duty-cycled sink (a unit with a
  1150 um strip, ~59 MOhm averaged): it cannot latch, because it draws less as VGP falls.
  Miller C_M with a nulling resistor R_Z (rhigh, ~5 MOhm). Loop at tt: 68 dB, 79 degrees at
  842 Hz (`benches/loop.sp`).

### Start-up kick at full drive: a 200 us relaxation oscillation
- Symptom: the core cycled between 3 nA and 0.9 uA every 200 us.
- Cause: the kick pulled VGP down to 0.59 V (25x the nominal current) before the slow current
  sense released it, C_B was pumped high, the OTA then cut the current to ~9 % while B decayed,
  and CORE_OK fell again.
- Fix: the kick shorts X to VGP (next entry).

### Long rhigh strips are not usable as duty-cycled resistors
- Symptom: the sense node stayed at 0.41 V, CORE_OK never rose, and a "2.7 nA" kick drew
  ~12 nA.
- Cause: a 3.1 MOhm rhigh strip switched for 50 ns has R*C ~0.3 us: its own capacitance,
  emptied every pulse, dominates its averaged conductance.
- Fix: the current sense's pull-down is a switched capacitor (14 fF emptied each cycle,
  ~360 MOhm).

### Weak-inversion slew rate: the kick must place the integrating node
- Symptom: with X held at VDD during the kick, the core overshot to ~50x its current and VH to
  1.1 V, then took milliseconds to recover.
- Cause: in weak inversion I_tail/C = 2nV_T * 2 pi f_u / K: ~0.08 V/ms here, whatever the
  sizes. X had to slew 0.33 V back before the second stage conducted, while the sink kept
  pulling VGP down.
- Fix: during the kick a PMOS switch joins X to VGP. The second stage is then a diode against
  its sink, VGP settles at VDD - VSG(~14 nA) and the core at about half its current, with no
  overshoot. When CORE_OK opens the switch, X is already at its operating point. The analog
  part then settled in ~1.2 ms at tt with no overshoot (scratch run of core, OTA, networks
  and start-up with source clocks).

### Trim ladder wired to its inverters
- Symptom: R_ref conducted 1031 nS instead of ~33 nS.
- Cause: a slip in the shorting switches' port order (the kit's MOS is d g s b): each
  inverter's output was a switch's source.
- Fix: corrected; R_ref's averaged conductance then 43.6 nS.

### The trim ladder at the ground end adds a third to R_ref's conductance
- Symptom: R_ref/R_unit conductance ratio 1.14 where the lengths give 0.87.
- Cause: the ladder's ~55 fF (the W 4 um shorting switches) was charged to VH each off-phase
  and emptied each pulse: C*f ~10 nS. It does not cancel between networks and it does not
  follow the resistors over temperature (a TC term of ~50 ppm/C).
- Fix: the ladder sits at the top of R_ref, on VH, which C_H holds still. Ratio then 0.895
  (scratch run, tt), close to the 0.873 of the lengths.

## Simulation

- ngspice caps the time step at TSTEP: with `tran 10n ...` 400 of 568 points a period were
  spent between pulses. `tran 10n T 0 0.5u` (TMAX 0.5 us) ran 2.6x faster and agreed within
  0.1 mV of V_ref after 1.5 ms (scratch run of the analog part); TMAX 1 us was 12 mV off.
- The DC operating point of the whole macro does not converge (self-biased loops, latches,
  idle boost nodes with no DC path). Benches start from the all-zero state with VDD ramping.
  A 10 us ramp with TMAX 0.5 us stops with "timestep too small" on Q1 at 2 us (VDD 0.24 V);
  TMAX 0.2 us, or a 50 us ramp, pass. The steady benches ramp in 50 us.

### The kit's flip-flops stop ngspice ("timestep too small")
- Symptom: every whole-macro run stopped with "timestep too small" (6.25e-19 s) at some clock edge between
  ~40 and ~140 us, naming a different node each time (Q1, EN, CLK, VH, a stack node).
- Cause, as far as it was traced (scratch runs, tt): the sequencer alone stops too, and so does a single
  sg13g2_dfrbpq_1 toggling with its clock through 10 kOhm (after ~90 cycles); single inverters do not. With
  the kit's PSP cards copied and gate current (swigate) or impact ionisation (swimpact) switched off, that
  flip-flop ran 500 us; GIDL off did not help. The product must use the kit's cards as they are. Tried on the
  sequencer and on the macro, none cured it: method=trap, gear with maxord=1 or 2, KLU, itl4 up to 1000,
  trtol from 0.15 to 100, chgtol 1e-16 to 1e-12, rshunt 1e13 to 1e9, reltol 1e-3 with abstol 1e-10, slower
  or exponential clock edges, a 0.2 us maximum step; sg13g2_dfrbp_1 and _2 fail the same way.
- Fix for now: the whole-circuit benches run the sequencer as its RTL in Icarus, inside ngspice through d_cosim
  and XSPICE bridges (`benches/seq_cosim.inc`). That is not transistor level: `signoff/pending` keeps the
  item open. The standard-cell netlist is still generated and checked by CI (`make seq-check`).
- A clue for step 2, from a separate run of the sequencer alone (scratch benches, tt, PRE = SETTLE = 20): with
  trtol=1, a 10 fF load on CLK and bench-side pulse sources (each driving only its own resistor) that put a
  breakpoint 50 ns before every CLK edge, the standard-cell netlist ran 900 us and sequenced correctly; without
  the breakpoints it stopped at 124.95 us every time. That run also found that with the default trtol a single
  toggling sg13g2_dfrbpq_1 can give wrong toggles with no error (44 of 79 edges): a reason to check the logic's
  edges in any transistor-level run, not only its completion.

### The sequencer's leakage after READY is over its budget
- Symptom: with READY high and its clock stopped, the standard-cell sequencer draws 9.2 nA at tt, 27 C (budget
  3 nA) and 275 nA at ff, 70 C (more than the whole macro's limit), from a transistor-level run of the full
  netlist clocked at 10 MHz to reach READY quickly (scratch run). While counting (~2 ms) it draws ~85 nA at tt.
- Cause: the kit's thin-oxide cells leak (~0.4 nA a flip-flop at tt), and steeply at ff, 70 C.
- Fix: none yet (an architecture decision for step 2: power the logic down after READY while holding READY, or
  fewer or other cells). The steady bench's idd_na does not include it, since the benches run the sequencer as RTL.

### The co-simulated sequencer counted every clock cycle twice
- Symptom: at slow, BOOST rose 4 cycles after CORE_OK instead of 10 and lasted 100 cycles instead of 200; READY
  rose ~1 ms early, with VH still 40 % short of its value.
- Cause: the adc_bridge gave an unknown value between its two thresholds (0.45 and 0.75 V), and Verilog counts both
  0->x and x->1 as a rising edge.
- Fix: one threshold (0.6 V) in benches/seq_cosim.inc; BOOST then rose 9.3 cycles after CORE_OK (tt, scratch run).

### The whole macro still stops now and then at slow
- Symptom: with the co-simulated sequencer, runs still stop with "timestep too small" at clock edges (Q1, Q2 or
  an input node named). With the double-counting sequencer: steady, line and supply_step at slow at 2.02 to
  2.15 ms; just before, VGP jumped 17 mV and VH 5 mV within 2.4 us. After that fix (signoff run of the first cut,
  same day): steady slow at 2.00 ms; line at tt 3.56, fast 2.43, slow 2.05 ms; supply_step at tt 2.81 and slow
  1.25 ms; wake (tt, 1 ms ramp) at 2.01 ms. Steady at tt and fast ran through.
- Cause: not found in this step. Most stops fall between 2.0 and 2.15 ms, close to 2^31 ps (2.147 ms) of the
  co-simulation's time, but an earlier co-simulated run of the analog part passed 2.5 ms, and the sequencer
  compiled at 1ns/1ns (2^31 ns = 2.1 s) stopped too (steady at slow, 2.02 ms): not that.
- Fix: none yet. Line and supply_step left CI (benches/long.toml); the rows that a run cannot measure stay in
  signoff/pending with the stop as their reason. The breakpoint set-up of the next entry's lead is to be tried.

### The stops at clock edges are Newton failures, not the co-simulation (review R14)
- Symptom: whole-macro runs stop with "Timestep too small ... timestep = 6.25e-19: trouble with ... xq1" at a clock
  edge, in runs already periodic; the review took 6.25e-19 s for the resolution of a double near 2 ms and suspected
  the XSPICE bridges and co-simulation.
- What was run (scratch runs of the first cut at slow, `signoff sim` decks copied and edited, one change each):
  - adc_bridge delays 1 ps instead of 1 ns (so that no bridge event falls 1 ns after a step, a hair from a source
    corner; XSPICE's temporary breakpoints have no minimum step, ngspice's dctran.c): stopped at 2.0775 ms (Q1).
  - The same macro with the sequencer replaced by two resistors holding BOOST and READY low, no XSPICE element at
    all: stopped at 0.927551 ms (Q1). Again with every node saved: the same 0.927551 ms (deterministic). The last
    accepted point is 51.5 ns after a CLK rising edge, CLK at the pin 0.76 V and falling, CKD still high, the core's
    nodes smooth (A, B, E2, VGP, Q1's internal collector and substrate nodes all move < 0.1 mV a step).
  - abstol 1e-11: 1.448 ms (Q1); selft=1 on every npn13G2: 0.688 ms (Q2h); reltol 1e-3: 67.5 us (Q1).
  - The first cut's clock driver alone with the macro's loads, 20 ms at slow (4000 edges): no stop at reltol 1e-4 nor
    1e-3. Q1 diode with two Q2 units, a PMOS source kicked by the clock and a unit switch, 20 ms: no stop.
- Cause, as far as it is traced: 6.25e-19 s is delmin/8 (delmin = 1e-11 x TMAX = 5e-18 s): ngspice cut the step by 8
  after each failed Newton solve until it fell below delmin, so Newton failed at every step size at that point. The
  co-simulation is not needed for it. The device named is the first one whose own convergence test fails; the kit's
  npn13G2 (VBIC) is the only device in the macro with a convergence test of its own (the PSP transistors are OSDI
  models, and ngspice's OSDI interface has no device convergence test, read in its source), and the message names the last device whose own test failed: the name alone does not locate the cause. The failures fall at
  or just after the CLK source's corners (t0, t0 + 50 ns), while the clock driver's input switches, and grow more
  frequent as tolerances loosen. Not found yet: which node or device does not converge.
- Fix: not found in this step (see signoff/pending). Step 2's repairs remove two suspects (the VGP kick, R12, and the
  clock driver's chain of gates and floating timer nodes, R14's cheap edges); the stops are to be re-measured on the
  repaired macro at every corner.

### With any XSPICE element, ngspice runs the whole circuit at trtol = 1 (review R14)
- Symptom: the whole-macro runs with the co-simulated sequencer spent ~325 time points a period at slow (signoff sim
  of the first cut), the same macro with the sequencer replaced by resistors 211 (scratch run, the stop study above);
  the steady bench at tt cost 1282 CPU-s for 2.7 ms (475 CPU-s per simulated ms, 321 points a period).
- Cause: ngspice prints "Reducing trtol to 1 for xspice 'A' devices": with any XSPICE A device it lowers trtol from
  7 to 1 for the whole circuit, a 7x tighter truncation-error bound. It does so when each analysis starts
  (CKTdoJob in ngspice's source), unless the control variable xtrtol is set, which then gives trtol ("Override trtol
  to 7 for xspice 'A' devices" in the run's log): `set xtrtol=7` in the deck's .control before `tran` is enough (read
  when the analysis starts, so a .spiceinit `set` would serve too; not tried); a `.options trtol=7` is overridden.
- Fix: tolerances chosen by a recorded comparison with a tight run (record docs/records/tolerance.txt, `make
  tolerance`, scripts/tolerance_record.sh: the steady bench at tt, whole macro, co-simulated sequencer, 2.7 ms, one
  signoff sim a setting; criterion V_ref within 0.05 mV, ripple within 5 %, idd within 1 % of the tight run).
  - tight (reltol 1e-5, TMAX 0.1 us, trtol 1): 500.6626 mV, ripple 0.786 mV, 176.95 nA; 684 points a period, 2345 CPU-s.
  - present (reltol 1e-4, TMAX 0.5 us, trtol 1): -0.013 mV, -0.3 %, -0.01 %; 321 points, 1282 CPU-s. Meets.
  - xtrtol 7 (reltol 1e-4, TMAX 0.5 us): -0.019 mV, -0.4 %, -0.07 %; 175 points, 897 CPU-s. Meets: chosen.
  - xtrtol 7 and TMAX 1 us: +8.8 mV, ripple 5.96 mV, idd 93.6 nA (-47 %), VGP 15.6 mV pp; 113 points. Fails: the macro
    drifts away after BOOST's fall (V_ref 0.61 V at 2.2 ms) and even the replica clock driver's current falls from
    29.7 to 19.0 nA, so the steps, not the circuit, set the result (cause not traced). It ran through, no stop.
  - xtrtol 7 and reltol 3e-4: +0.41 mV, ripple +8 %, idd +0.36 %; 110 points, 768 CPU-s. Fails (worse than 1e-3 on
    V_ref: the error of a loose reltol is not monotonic, so no reltol between is taken on trust).
  - xtrtol 7 and reltol 1e-3: void, "Error: time reversal (0.001092507612->0.001092506809) in Icarus Shim VPI!" at
    1.0925 ms (a step rejected after the co-simulation had advanced); on what it wrote +0.10 mV, ripple +6 %: fails.
  Applied: `set xtrtol=7` in the .control of every whole-macro deck (steady, line, supply_step, wake, tc,
  trim_point; each header says why), reltol 1e-4 (signoff/meitra.toml) and TMAX 0.5 us unchanged. The stops are not
  what chose it: none of the compared runs stopped with "timestep too small".
- Cost on the chosen setting (record docs/records/cost.txt, `make cost`: steady by signoff sim at each corner, all three
  ran through 2.7 ms): tt 891 CPU-s (330 per simulated ms, 175.2 points a period), slow 935 (346, 175.6), fast 904
  (335, 170.2); V_ref 500.64 / 513.99 / 498.58 mV. line and supply_step at tt (signoff sim of benches/long.toml) ran
  through with "Override trtol to 7" and no ngspice error: line 1226 CPU-s for 4.3 ms (2.36 %/V), supply_step 1349
  CPU-s for 4.7 ms, whose post gave no figure ("the level after the up edge lasts 0.9995 ms, needs 1 ms": the deck's
  timing against the post's, open).
- Left: ~330 CPU-s per simulated ms against the target of 60, and ~175 points a period against 80 (architecture
  section 9): the rest has to come from the circuit (the clock driver's edges, R14) or the set-up (no start from zero).

### The clock driver's charge-sharing gate stops ngspice
- Symptom: with the charge-sharing transmission gate between CKD and CKD_B (all drivers off ~1 ns at each
  edge), the analog part stopped at clock edges; with the same driver without that gate, or a plain one, it ran.
- Fix: the gate is gone (24.8 nA at tt instead of 19.8 nA, `benches/records/clkdrv.sp`).

### Simulation time is the budget of this design
- The whole macro costs ~2 to 4 minutes of CPU per simulated millisecond (scratch runs at TMAX 0.5 us: analog
  part with source clocks ~1.1 min/ms; with the clock driver 2.2 to 4.2; with the co-simulated sequencer
  ~3.4): each clock period needs 60 to 200 time points for its 50 ns pulse and the driver's edges.
- Every run from zero needs ~2.7 ms (the sequencer's 2 + 8 + 200 + 200 cycles to READY). The rows' full set
  (steady, line, supply step at three corners; tc at eight temperatures and three corners; wake at four
  conditions and three corners, each >= 6 ms; trim at 30 samples, two runs each) is ~360 ms of simulation,
  beyond CI's time. In CI now: loop, steady, line and supply_step at every corner. The tc, wake and trim
  benches are written (`benches/long.toml`) and pending.

## Step 2, part A: the review's repairs

### R12: the OTA's sink kicked VGP
- Symptom: VGP fell 45 to 90 mV at each clock pulse (record `benches/records/vgp_quiet.sp` on the first cut's cells:
  61.0 / 44.9 / 90.1 mV at tt / slow / fast; the first cut at fast never started in that bench, 214 mV on VH).
- Cause: the second stage's sink was a duty-cycled unit hung on VGP; each pulse took the whole period's charge from it.
- Fix: a cascode (NMOS, gate on X) into rhigh R_I (~15 MOhm) and a unit behind its own C_S (3 pF); the cascode also
  raises the loop's DC gain from 62 to 71 dB to 81 to 85 dB. The start-up's sense node lost its switched capacitor
  too: a copy of the core current against a copy of the second stage, hysteresis in current. Same record on the new
  cells: VGP 0.31 / 0.12 / 0.85 mV pp, the sense node 0.09 / 0.04 / 0.30 mV, CORE_OK rises once at every corner with
  10 and 50 us ramps; 82 to 84 points a period for the analog part with source clocks (was 98 to 115).
- Failures on the way: with a plain resistive sink the second stage's gain is at most VGP/(n V_T) ~ 20; a W 0.15 L 2
  NMOS diode of the new sense sat at 30 mV at fast and its mirror copied 1.4x (three-high minimum-L stacks instead);
  a W 0.25 copy of a W 2 PMOS carried 0.21 instead of 0.125 at fast (identical W 0.5 devices instead); the Schmitt
  trigger's regenerative flip stopped the transient at CORE_OK's rise (feedback devices removed; SB falls in 0.3 to
  0.5 us); the loop bench's operating point fell to a transient one with the kick on at slow (per-corner nodesets).

### R16: the loop bench's averaged networks
- Symptom: the loop bench's analog current was 124.5 nA at tt against 153.2 nA in the transient (-19 %).
- Cause: mavg = 0.01 (R/duty) leaves out the strip's end charge.
- Fix: mavg from the unit record's conductance at each corner (0.0112 to 0.0117). Loop bench (signoff sim, this tree):
  idd_op_na 147.7 / 124.1 / 267.7 nA; pm 79.6 / 81.0 / 76.0 deg; DC gain 84.7 / 81.1 / 82.5 dB (tt / slow / fast).
  The fast current rose from 191.8 nA with the first cut's net_ref to 267.7 nA with the new one: the idle boost
  copies' pull-ups and the closed ladder switches' gate current at ff, 70 C; it is in no binding row (supply_current
  is at tt) but is open.

### R18, R19, R20: the trim ladder and the boost path (rebuilt, then taken back)
- The rebuilt cells below (commit 7f1830f) met their records, but the whole macro with them stopped with "Timestep too
  small" within 0.3 ms at every corner (steady by `make cost`: tt 0.1875 ms, slow 0.1575 ms, fast 0.3026 ms, during
  BOOST; the same macro with the first cut's net_ref and ladder ran 2.7 ms at tt). They were taken back; the records
  trim_steps and boost_leak in docs/records/ are regenerated on the first cut's cells and show its faults (mean step
  2.29 mV at tt, steps 1.4 to 6.0 mV, 4.6 / 9.8 / 3.1 mV over the supply at code 16; idle leakage 100 pA at fast,
  kb 2.44 to 2.81, precharge -4 to -15 %). What follows describes the rebuilt cells and their records' figures.
- R18 symptom: on the first cut's cells the ladder added 4.6 / 9.8 / 3.1 mV over 1.08 to 1.32 V at code 16 (record
  `trim_steps` run on those cells). Cause: on VH its shorting NMOS had V_GS = VDD - 0.5 V (2.3 kOhm at ss 0 C 1.08 V,
  0.41 kOhm at 1.32 V) and at ff 70 C their gates tunnelled 9 to 70 pA into VH. Fix: the ladder below R_ref's switch,
  near ground, shorting switches W 8 with V_GS ~ VDD. Left: R_ref's own switch now sits on the ladder (~40 mV up), so
  its R_on follows VDD: R_ref alone still adds 1.63 / 2.27 / 1.17 mV over the supply range at code 16 (record
  `trim_steps`), more than the line row's 1.2 mV for the whole macro. With the clock's high level held at 1.2 V while
  VDD moved it fell to 0.14 / 0.17 / 0.05 mV: a clock level that does not follow VDD is the next step (clock driver).
- R19: LSB 2.88 um with per-bit lengths fitted to the simulated step table: mean step 2.885 / 2.929 / 2.822 mV, reach
  -46.1/+43.4, -46.8/+44.0, -45.2/+42.3 mV at 1.2 V (record `trim_steps`); tester tables docs/records/trim_steps_*.csv.
- R20: boost mirror of six core-identical units (kb = 3.000 / 3.000 / 2.998), no NMOS in series at VH, each idle copy
  cut by a stacked NMOS and its switch reverse-biased; idle current on VH 0.23 / 0.02 / 2.8 pA against 20 pA, boosted
  VH within 0.09 to 0.25 % of nominal at codes 0, 16, 31 (record `boost_leak`). Failures: W 2 boost units gave
  kb 2.76; an idle pull-up without a CKX gate drove current into VH on each CKX pulse; a W 2 drain cut leaked 6.7 pA.

### A clock driver with fewer stages: built, not yet in the macro (branch clkdrv-next)
- Built: a = NAND3(CLK, EN, txb); CKD, CKL = NOR(a, READY) and CKX from node a in one stage; CKD_B and CKX_B from
  b = NOT a; BOOST latched between pulses; the one-shot a PMOS line filled from VDD into 4.9 fF, read by a two-NMOS
  detector; 2 fF estimated wire on every internal node. Record benches/records/clkdrv.sp on it (old / new): points a
  period 156 / 119 (tt), 137 / 117 (slow), 153 / 124 (fast); CPU of the 280 us record 19.9 / 12.0 s at tt; supply
  24.8 / 24.0 nA (tt); CKX width error -2.5 / -0.4 % (R20); stuck-clock pulse 89.5 / 80.2 ns (tt), 120.5 / 99.3 ns
  (slow). It is on the branch clkdrv-next (top and steady replica wired), not in main. In the whole macro (steady by
  signoff sim on that branch): fast ran through, 498.57 mV, 234 points a period (310 with the first cut's driver),
  clock driver replica 31.1 nA (36.7); tt stopped at 1.0875 ms ("Timestep too small", the R14 signature), where
  main runs through. Not merged until the stops are understood.
- Where a period's points go (scratch runs, tt): the CLK source alone through 10 kOhm into 5 fF costs 46; one
  minimum inverter driving CKD adds 31; CKD and CKD_B switching together ~40; the one-shot ~24. Light internal gates
  cost ~2 each: what costs is loaded outputs switching at different moments.
- Stops of the driver alone (280 us runs with loads varied by fractions of a fF, 8 to 16 a corner): the old driver
  stopped in 3 of 56, the new one in 1 of 56. A reset device on the timer's mid node, switching against the timer's
  switch, gave 7 to 9 stops in 24 runs; with no wire load on internal nodes a variant stopped in 8 of 16, with 2 fF on
  each in 0 of 88. At a stop Newton failed even at 1e-20 s steps; itl4 = 1000, or the kit's swjuncap or swgidl
  changed (a diagnostic only, never the product), let a stopping case pass. Clue for R14: nodes with almost no
  capacitance of their own between long or stacked devices (the unit switches' stack node, the flip-flops' inner
  nodes) want their estimated wire loads.
- Now in the macro, with the cells' estimated wire loads: next entry.

### The clock driver with fewer stages in the macro (review R14)
- Merged: cells/clkdrv.spice (ports CLK EN BOOST READY CKD CKD_B CKX CKX_B CKL VDD VSS), the top's XCK and the steady
  bench's replica XCKR (READY tied high, as in the measured window), the record bench. Its estimated wire loads are
  2 fF on every internal node, now the timer line's too (u1, us, m, l1, l2, tx); with them the stuck-clock pulse grew
  from 80 to 90 ns at tt, so the line's devices went from L 7.3 to 6.8 um and XCX to 2.9 fF (+ 2 fF wire): 81.0 /
  101.3 / 77.9 ns (tt / slow / fast, record `clkdrv`, docs/records/clkdrv.txt).
- Steady, whole macro (signoff sim of this tree, schematic; the same bench on commit af1c209 in brackets): no stop at
  any corner.

  | corner | vref_mv | ripple_mv | idd_na | clk_na | vgp_ripple_mv | points a period | CPU s (2.7 ms) |
  |---|---|---|---|---|---|---|---|
  | tt | 500.69 (500.65) | 0.78 (0.78) | 169.1 (176.9) | 21.4 (29.7) | 0.32 | 228.5 (321) | 815 |
  | slow | 511.51 (514.04) | 0.47 (0.47) | 146.8 (154.1) | 19.2 (27.0) | 0.12 | 220.9 (324) | 833 |
  | fast | 498.79 (498.54) | 1.54 (1.54) | 227.3 (235.3) | 31.3 (39.6) | 0.85 | 225.7 (320) | 828 |

  CPU s is that of the whole `signoff sim` call (kit loading included), three runs at most two at a time on a shared
  machine: ~5.1 CPU-minutes per simulated ms. The supply falls by 7 to 8 nA at every corner (CKL stopped after READY,
  fewer gates). V_ref at slow moved by -2.5 mV with the driver (tt +0.04, fast +0.25 mV): not traced yet; the edges
  and widths of CKD and CKD_B that the units see changed, and the unit's fixed per-switch charge (R4, R21) follows
  them.
- Symptom: still ~225 time points a period against the target of 80: ~75 in 2 to 7 ns after the CLK rising edge,
  ~70 in 52 to 57 ns (the falling edge), ~18 inside the pulse, ~35 from 60 ns to 1 us, ~11 in the rest (scratch run
  of the steady deck with PRE = SETTLE = 20 and 0.6 ms: 229.4 a period, the same as steady's 228.5).
- Cause, in scratch runs (tt) of the record bench's circuit (this driver and the macro's loads, points a period):
  - Nearly all of the macro's points are the driver's: alone it costs 213 when the deck holds one XSPICE element
    (as every whole-macro bench does: ngspice then runs the whole circuit at trtol 1), 119 without one (trtol 7, as
    the record bench runs). The CLK source alone into 5 fF costs 62 at trtol 1 (46 at trtol 7).
  - The one-shot costs 47 (166 without it): its line ramps during the pulse (7 to 50 ns) and recovers slowly after it
    (us refills from VDD, m, l1 and l2 drain into tx, over ~1 us).
  - Edge speed does not matter: output devices L 0.5 to 0.8 um (edges ~3 ns) 220, L 1 to 1.5 um 231; the input
    PMOS at L 0.3 or 0.13 um instead of 0.5 um (a rises sooner at the falling edge) 212 and 212: the cluster moves,
    its size stays. At reltol 1e-4 the truncation tolerance is relative to each capacitor's charge, so the step
    scales with the edge time and a transition costs about the same number of points however fast or large it is.
    What costs is the number of transitions at separate moments (CLK's corners, a, b, CKD, CKD_B, ckn, tx's reset)
    and slow tails after the pulse.
  - A timer charging tx through two PMOS gated by ckn (no line nodes left to recover) cost 252: as sized it ran out
    within 20 ns, and its gate charge on ckn would cost ~3 nA; not pursued.
- Fix: none in the cell yet beyond the merge; the record and the figures above are the measure for the next one.
  Leads, largest first: the trtol 1 that XSPICE imposes on the whole circuit (a factor ~1.8 on the driver alone; a
  tolerance, to be set only by a recorded comparison with a tight run); a one-shot with no slowly recovering nodes
  (up to ~47); fewer transitions at separate moments at each edge. With CLK's 5 ns edges through 10 kOhm kept, the
  source alone costs 62 points at trtol 1, so 80 a period is out of reach of the driver alone at trtol 1.

### R14: the stops came from nodes with no capacitance of their own
- Symptom: whole-macro transients stopped with "Timestep too small ... timestep = 6.25e-19" at clock edges or at the
  start-up's flip, rarely and chaotically: the output-mirror fault's steady run stopped at 0.2125 ms at tt, and the same
  deck with the 10 pA load changed by 0.13 to 0.78 pA ran through 0.3 ms in 6 of 6 runs (scratch runs, signoff sim of
  copies). A reproducer that stops reliably: the rebuilt net_ref and ladder of commit 7f1830f at tt, 0.35 ms runs,
  stopped in 4 of 4 runs with the load varied (at 187.5, 182.5, 187.5 and 107.5 us).
- What was run on that reproducer (two load values each, 1 fF capacitors added by a scratch script): on every node of
  every cell, 0 of 2 stopped; on the internal nodes of net_ref, trim_ladder and dcr_unit only, 0 of 2; on the clock
  driver's internal nodes only, 0 of 2; on the clock driver's ports only, 2 of 2 stopped; on every node of core, OTA
  and start-up, 2 of 2 stopped. ngspice's global `cshunt` (1 or 5 fF on every node) let the output-mirror fault's deck
  pass its stop too (diagnostic only).
- Cause, as far as traced: the stops come where a node between stacked or logic devices holds only the devices' own
  junction and overlap charge (~0.05 to 0.1 fF): the unit switches' stack node, the ladder's nodes, the clock driver's
  stacks and gates. At a clock edge Newton's iteration fails there at the first step sizes; ngspice cuts the step by 8
  each time, and below ~1e-15 s it never converges again. The device then named is a VBIC (npn13G2): its convergence
  test (ngspice vbicconv.c, read) asks each branch current's linear prediction from the last Newton update to lie within
  reltol x |I| + abstol, 1 pA at the core's nA currents, which across the transistor's internal series resistances
  asks its internal node differences to settle to ~1e-10 V; with steps of 1e-15 to 1e-19 s the circuit's matrix holds
  conductances from 1e-12 S to C/h ~ 1e4 S and more, and the test keeps failing. Consistent with it (the fault's deck,
  deterministic, scratch runs): abstol 1e-13 stopped it sooner (45.21 us, on Q2a), abstol 1e-11 and TMAX 0.1 us let
  it pass, itl4 = 100 stopped it at the same time. No tolerance was changed for it.
- Fix: estimated wire loads in every cell, 1 fF of the kit's cparasitic on every internal node (two contacts and a few
  um of Metal1 between devices drawn apart), as the top already had on its nets. On this tree (signoff sim, schematic)
  steady runs through at tt, slow and fast: 500.65 / 514.04 / 498.54 mV, ripple 0.78 / 0.47 / 1.54 mV, 176.9 / 154.1 /
  235.3 nA, VGP 0.32 / 0.12 / 0.86 mV pp, 321 / 324 / 320 points a period; loop at tt: 80.2 deg, 88.1 dB. The rebuilt
  net_ref of 7f1830f with the wire loads ran steady through at tt and fast (500.78 / 496.66 mV).
- Left: the output-mirror fault's steady run still stopped once at tt, at 45.38 us, in the start-up's flip (SB falling
  63 mV in the last 0.5 us step, accelerating); with the load changed by 0.13 or 0.26 pA it ran through 0.1 ms. The
  stops are rarer, not proven gone: every CI run is a further sample, and a stop is a failed check there.

### R15 and the first whole-macro runs of the repaired cells
- The wake bench ran end to end at tt (signoff sim of benches/long.toml, ramp 1 ms, EN with the supply; cells of
  commit 3f5bcba: new OTA and start-up, the first cut's clock driver and net_ref): settle_ms 1.405, pre_err_pct
  -15.6, ready_ms 1.648, the final value settled by the post's 0.05 % check. The precharge error says the start is
  still slow at BOOST's fall (R13).
- Steady at tt on the same cells: 500.87 mV, ripple 0.78 mV, 173.9 nA (clock driver replica 27.2 nA). Steady at slow
  stopped at 1.9725 ms ("Timestep too small", the stop above): removing the VGP kick and the Schmitt trigger did not
  cure it.

### R13: the fast start (V_ref within 2 % at BOOST's fall, within 1 % by 1.5 ms)
- Record: `benches/records/wake_analog.sp` (the analog part with source-driven CKD/CKX/BOOST, the sequencer's timing
  imitated; ~4 CPU-minutes a run), tables `docs/records/wake_analog.txt` (10 us ramp) and `wake_analog_1ms.txt`
  (`make records`). Figures below are schematic, from `scripts/run_record.sh benches/records/wake_analog.sp CORNER`.
- Symptom (cells of af1c209, PRE 200): pre_err_pct -14.9 / -48.9 % (tt / slow, 10 us ramp), -31.6 / -63.3 % (1 ms
  ramp); settle_ms 1.885 / 2.710 (10 us), 1.720 / 2.560 (1 ms); at slow the run had not settled (drift 0.24 to 0.36 %).
- Cause 1, the core loop: the kick joins X to VGP, so C_M holds 0 V when it ends, while at the operating point VGP sits
  32 to 50 mV below X (MCS, W/L 0.2, ran at a third of a mirror unit's current density). The kick left the core at 31 to
  45 % of its current, and the first stage then slewed C_M by those 32 to 50 mV at I_tail/C_M, 0.04 V/ms at slow: the
  core's current was 14 / 53 % low at BOOST's fall (1 ms ramp). With a 1 ms ramp CORE_OK rises at VDD ~0.6 V and X
  and VGP then ride up with VDD, C_M still near 0 V, so the whole slew is still ahead when VDD arrives.
- Cause 2, net_ref's boost: kb = 2.63 / 2.81 / 2.44 (record boost_leak; W 2 boost units and a 1 to 3 mV drop on the
  W 0.5 L 2 source cut), so VH was precharged 6 to 15 % low whatever the core did.
- Cause 3, the hand-over: while boosted VH's period mean sits 1.5 % (tt) to 2.1 % (slow) below the nominal one even with
  kb exact (the period-mean term I*T/2C is four times larger: architecture section 4), and at BOOST's fall, which comes
  with the last CKX pulse, VREF dipped a further ~2.4 % and recovered with the nominal tau (~0.3 ms).
- Tried and dropped: an 8x tail while BOOST is high (seven more tail devices on NB behind a BOOST-gated switch). Loop
  bench with the boost on: 58.5 deg at 5.8 kHz (tt), 61.3 deg (slow), but at fast T's DC phase was -180 deg (the
  self-biased tail, a copy of VGP's current, became a positive loop), and V(B) - V(A) moved 1.9 mV (tt) between tails,
  ~1.7 % of V_ref to re-settle at BOOST's fall.
- Fix: (1) MCS is two stacks of three W 0.5 L 5 (W/L 1/15, 4/3 of a mirror unit), so its current density is close to
  a unit's and VGP sits within ~20 mV of X at every corner (loop bench: X - VGP = 17 / 0 / -19 mV at slow / tt / fast);
  the kick then leaves C_M near its operating voltage and the core near its current (70 / 130 / 200 % at slow / tt /
  fast: the sink's current follows the resistors and VDD, the core's the bandgap). The start-up's reference is twelve
  W 0.5 L 5 long, still 1/8 of MCS. (2) net_ref's boost mirror: six core units (kb = 3.000 at tt, record boost_leak
  run on these cells) behind a W 8 L 0.5 source cut. (3) Boost strips 582 um (R_ref at code 16 + 5 %): the precharge
  sits ~1 % high while BOOST is high, and the dip at the fall then lands near the final value. (4) R_ref's strip
  506 -> 500 um: the resized second stage moved the OTA's systematic offset (V(B) - V(A) 1.17 -> 2.63 mV at tt, loop
  bench), and the record's final V_ref from 501.5 to 507.0 mV at tt; 503.0 mV after the change. (5) PRE 180 and
  SETTLE 100 cycles in rtl/seq.sv (were 200 and 200), cells/seq.spice regenerated.
- Result, record wake_analog at code 16, 10 us ramp (docs/records/wake_analog.txt, `make docs/records/wake_analog.txt`):
  tt / slow / fast pre_err_pct +1.04 / -0.29 / +1.65 %, settle_ms 1.11 / 1.27 / 1.06, final V_ref 503.0 / 521.5 /
  501.1 mV, drift over the last 0.5 ms 0.002 / 0.008 / 0.004 %; CORE_OK once at every corner. BOOST falls ~0.96 ms after
  the start, VREF then dips ~1 to 2 % and is back inside 1 % within ~0.15 to 0.3 ms.
- Steady at tt on these cells (`signoff sim signoff/meitra.toml steady --corner tt`): 502.23 mV, ripple 0.79 mV,
  177.3 nA, VGP ripple 0.27 mV, 323 points a period (af1c209: 500.65 mV, 0.78 mV, 176.9 nA).
- 1 ms ramp at slow (scripts/run_record.sh ... slow ".param tramp=1m"): settle_ms 1.255 (was 2.560), but pre_err_pct
  -6.3 % (was -63.3 %): CORE_OK rises at VDD ~0.6 V (544 us), so PRE (from CORE_OK) ends 0.47 ms after the wake's
  start, before the core has caught up with the ramp. Open: PRE counted from VDD's arrival, or a longer PRE.
- Open: the 1 ms ramp's table (wake_analog_1ms.txt) and the whole-macro wake bench on these cells; codes 0 and 31 (the
  boost strips are fixed at code 16's length: boost_leak gives -5 / +6 % at codes 31 / 0 before the +5 %); the
  records boost_leak and trim_steps in docs/records/ are still those of the earlier cells; a clean hand-over (the last
  CKX pulse one period before BOOST's fall, strips as long as R_ref) would remove the dip and is a clock-driver change.
- Loop bench on these cells (signoff sim): 76.3 / 77.3 / 72.6 deg at 957 / 815 / 1075 Hz, DC gain 83.6 / 81.1 /
  79.9 dB, V(B) - V(A) 2.63 / 3.81 / 2.02 mV (tt / slow / fast).

### The planted output-mirror fault was no longer caught
- Symptom: the CI run of this tree (clean clone, 8 cores, 1328 s wall, 3433 CPU-s) ended SIGNOFF FAIL: the fault
  output_mirror_unit_missing made no item of vref_typ go from pass to fail.
- Cause: with that unit left out, the whole macro's steady run stopped with "Timestep too small" at 0.2125 ms at tt
  (the R14 stops), so the row had no value rather than a missed one.
- Fix: the fault stays and stands in signoff/pending (meitra:faults:output_mirror_unit_missing) until the stops are
  cured; a second planted fault, the OTA's Miller capacitor left out (tests/faults/miller_cap_missing.patch), is aimed
  at phase_margin, whose bench is an .ac and cannot stop this way (-121 degrees at tt by signoff sim of the loop
  bench with the patch applied).

- Since (CI run of commit 05f0ff0, schematic core with its wire loads): the fault's steady run ran through and
  vref_typ went from pass to fail, so the fault is caught again and its pending row is gone.

### R21: the unit's fixed charge over the supply
- Record: `make unit-supply` (docs/records/unit_g_supply.txt: the unit record benches/records/unit_g.sp at 1.08, 1.2
  and 1.32 V at each corner's process and temperature; schematic, this tree's cells with their wire loads).
- Figures: the averaged conductance rises with the supply at every node voltage (G at 0.5 V: +2.4 / +2.8 / +2.0 % over
  1.08 to 1.32 V at tt / slow / fast): the switch turns on earlier and off later on the same 5 ns edges, a term
  proportional to G that cancels between networks driven by the same clock. What does not cancel is the fixed charge:
  the spread G(73 mV)/G(0.5 V) falls from 1.0097 to 1.0061 at tt (1.0085 to 1.0045 slow, 1.0250 to 1.0204 fast), so
  the PTAT network's conductance moves -0.36 / -0.40 / -0.45 % against R_ref's. With the PTAT branch carrying ~53 % of
  I (the offset entry below), that is ~-0.9 / -1.1 / -1.2 mV of V_ref over the supply range (hand estimate), against
  the line row's 1.2 mV (1 %/V over 0.24 V) for the whole macro: the unit alone uses most of it.
- Fix: not made yet. Ways: null the fixed charge per unit (dummy size against the switch's channel charge at the
  PTAT node's 73 mV), or a clock level that does not follow VDD (also R18's residue).

### The loop's systematic offset: its share of the corner spread and of the TC
- Run: the loop bench (signoff sim, this tree) prints vab_mv = V(A) - V(B) at the loop's DC point: 1.17 / 1.75 /
  0.73 mV at tt / slow / fast. Its deck with only `.temp` changed (scratch runs): tt process 1.181 / 1.170 / 1.158 mV
  at 0 / 27 / 70 C; slow process 1.753 / 1.919 / 2.072 mV. At the fast process the deck's operating point fell to a
  false state at 0 and 27 C (its nodesets are set for 70 C), so there is no fast figure over temperature.
- Sensitivity (hand calculation from the record vbe and the networks, n_p = 9, n_c = 1, at 27 C: V_B ~579 mV,
  E2 ~73 mV, so the PTAT branch carries 9 x 73 / (9 x 73 + 579) = 53 % of I): the loop holds E2 = dVBE + V_os, which
  moves V_ref by 0.53 x 500 / 73 = 3.6 mV a mV, and the CTAT branch sees V_B - V_os, -0.47 x 500 / 579 = -0.4 mV a mV:
  dV_ref / dV_os ~ 3.2.
- Share of the corner spread: against tt (1.17 mV, 3.8 mV of V_ref, which the trim takes out with the rest), slow's
  +0.58 mV is ~+1.9 mV of its +13.4 mV (514.04 against 500.65 mV, steady), fast's -0.44 mV ~-1.4 mV of its -2.1 mV.
- Share of the TC: at the tt process the offset falls 0.023 mV over 0 to 70 C, ~0.07 mV of V_ref, ~2 ppm/C; at the slow
  process it rises 0.32 mV, ~1.0 mV of V_ref, ~29 ppm/C in a box TC if nothing else bends: the largest single term
  found so far at slow. Cause (not separated yet): the OTA pair and its load mirror run at nA in weak inversion, where a
  systematic current mismatch is an offset of n V_T ln(ratio), which grows with T, and at ss the mirror's output
  resistance and the pair's drain voltages differ most. The tempco bench at slow will show it.
- After the fast start's OTA change (the second stage's MCS at the mirror units' current density, R13 above) the
  offset rose to 2.63 / 3.81 / 2.02 mV at tt / slow / fast (loop bench, signoff sim of the merged tree, commit ce307d2),
  and steady moved to 502.27 / 520.56 / 500.09 mV (signoff sim, same tree): slow's +18 mV against tt is now mostly
  this offset (~+4 mV against tt's by the sensitivity above) and the process's; vref_trimmable (460 to 540 mV) still
  holds, and the trim takes out the rest. The offset is the first thing to null in the OTA (its load mirror's drain
  voltages equal, or a cascode on the load) before the tempco runs.

## Line sensitivity (review R18, R21): attempts 1 and 2

### The line bench measured the settling after each step, not the line
- Symptom: the line row read 2.4 / 4.37 / 2.42 %/V at tt / slow / fast (CI run of 05f0ff0), with the three levels out of
  order (tt: 502.18 mV at 1.2 V, 505.34 at 1.08 V, 503.76 at 1.32 V; slow rising with time: 508.33, 511.42, 513.69).
- Cause: a 120 mV supply step with 1 us edges moves V_ref by ~30 mV (240 mV: ~60 mV) and it comes back with the loop's
  and the output's slow time constant (~0.15 / 0.2 / 0.3 ms at fast / tt / slow); the bench's plateaus lasted 0.8 ms, so
  the measured windows were 1 to 8 mV short of their final values (V_ref still moving 0.2 to 1.7 mV per 50 us in them;
  period means of that run's line.dat). Extrapolating each plateau's exponential tail gives the first cut's real line:
  tt 508.6 / 502.2 / 500.1 mV at 1.08 / 1.2 / 1.32 V (7.1 %/V), slow 520.6 / 508.3 / 504.1 mV (13.4 %/V; 520.59 mV is
  also steady's figure at slow, 1.08 V, which checks the extrapolation), fast 499.7 / 498.0 / 500.3 mV (1.9 %/V).
- Fix: benches/line.sp steps 1.08 -> 1.2 -> 1.32 V (two steps of 120 mV) with plateaus of 1.8 ms (6.3 ms a run): six
  time constants at slow. In the runs below the last window drifts by at most 0.024 mV per 50 us.

### Attempt 2: the ladder below R_ref's switch, and a clock rail that does not follow VDD
- Taken back: the cells of this attempt are in the project's history (commit b36e116, merged and then withdrawn in
  the same merge); the tree keeps the first cut's ladder and clock, since with attempt 2 steady at slow gave no figure
  (below) and three of five line runs stopped, which would have cost CI rows that the first cut meets. Only the line
  bench's settled plateaus (above) stay. Attempt 2 is line's second recorded attempt; attempt 3 (below) is a prototype.
- Changed (cells/trim_ladder, cells/net_ref, cells/ckrail, cells/clkdrv, cells/meitra): the ladder of 7f1830f (below
  R_ref's switch, W 8 shorting NMOS near ground with full drive), with 1 fF wire loads; and the switches' clock:
  CKD, CKD_B, CKX and CKX_B now swing from VSS to VCK, a rail held by a clamp (NMOS diode over an npn diode) fed from
  three mirror units of the core's current, so that neither the closed switches' R_on (R_ref's, whose source rides on
  the ladder, R18) nor the units' channel charge (R21) follows VDD. VCK 0.80 / 0.84 / 0.71 V at tt / slow / fast, the
  same at 1.08, 1.2 and 1.32 V within 0.15 mV (record trim_steps). Records (make records' targets, schematic):
  - trim_steps: R_ref adds 0.19 mV at code 16 over 1.08 to 1.32 V at tt and 0.15 mV at fast (at most 0.24 / 0.20 mV at
    any code; the first cut's ladder on VH: 4.6 / 9.8 / 3.1 mV at tt / slow / fast). At slow the bench's 1.32 V
    transients came out void in the final run (G_ref and G_unit near 0: the switches did not conduct; a single-code
    rerun gave the same; not traced: the rail's operating point there read 0.13 V in one run until a nodeset was added,
    and the pulses' height is set from it through alterparam); a run of an earlier variant of these cells (two rail
    units, the npn on top of the clamp) gave 0.24 mV at slow.
  - Step table at 1.2 V (mean, smallest, largest step; reach from code 16): tt 2.90 (2.63 to 3.00) mV, -45.7 / +44.2 mV;
    slow 3.18 (3.01 to 3.39) mV, -49.9 / +48.8 mV; fast 2.80 (2.34 to 2.92) mV, -44.2 / +42.7 mV. R10's 2.9 +- 0.1 mV
    holds at tt only. Cause: R_ref's switch rides on the ladder, and its R_on grows with the lift more where its gate
    overdrive VCK - V_th is smallest (slow: ss at 0 C, VCK capped by VDD = 1.08 V); the step grows with the code at slow
    and the 8- and 16-LSB transitions come out short at fast. With the VDD-level clock of 7f1830f the spread was 2.82 to
    2.93 mV. The tester reads the per-corner tables (docs/records/trim_steps_<corner>.csv, regenerated).
  - boost_leak: kb 3.00 at every corner; precharge error at codes 0 / 16 / 31: +10.0 / +2.5 / -3.8 % (tt), +10.4 / +2.2
    / -4.7 % (slow), +10.9 / +3.6 / -2.6 % (fast): the boost strips keep one length for every code (R5's 10 % at code 0
    is just missed; R20 open); idle leakage on VH 2.0 / 0.01 / 165 pA (R20's 20 pA missed at fast).
  - unit_g (R4, R21) with VCK-high pulses: G(73 mV) / G(0.5 V) spread 2.4 % at slow (1.0 % with VDD-level pulses): the
    fixed charge is larger against the weaker drive (2.2 / 2.4 / 4.1 % at tt / slow / fast), but no longer follows VDD:
    record unit_g_supply, tt G(0.5 V) 35.704 / 35.706 nS and spread 2.19 / 2.17 % at 1.08 / 1.2 V (with VDD-high pulses
    G rose 2.4 % and the spread fell 1.12 -> 0.92 %); slow 2.40 / 2.39 / 2.39 %, fast 4.14 / 4.11 % at 1.08 / 1.32 V. Two
    of its nine runs (fast at 1.2 V, tt at 1.32 V) failed and are printed as such; not traced yet.
  - Loop bench with the unit record's new conductances (benches/loop.sp grec): 75.3 / 76.4 / 71.7 deg at 906 / 776 /
    1008 Hz, 83.8 / 81.3 / 79.8 dB; analog current 135.6 nA at tt against steady's 140.8 nA without the driver and rail.
  - Steady at tt (signoff sim, build/steady_tt): 501.99 mV, ripple 0.74 mV, 175.6 nA (169.5 before; clock driver and rail
    replica 34.8 nA), VGP ripple 0.18 mV, 133 points a period. Fast (build/steady_fast): 510.71 mV (500.07 before: the
    weaker drive of the switches moves the ratios), ripple 1.38 mV, 232.4 nA (227.2; not judged at fast), VGP 0.51 mV.
    Slow (build/steady_slow): no figure: the operating point at t = 0 (VDD = 0) failed ("Transient op failed", gmin and
    source stepping diverged on the OTA's rhigh strips), as it had once during the design with the driver's CKD PMOS at
    W 0.5; a 0.25 ms copy of this deck at slow on cells differing only in the ladder's lengths passed it. The line
    bench at slow passed it twice. A regression against the first cut's cells, whose steady at slow ran in CI. The same
    deck started from the all-zero state without an operating point (`uic`, scratch copy, not adopted) stopped instead
    at 0.1375 ms, at a CLK edge, on Q1 (R14).
- Line (signoff sim signoff/meitra.toml line, schematic, the bench above): slow 501.14 / 499.86 / 498.30 mV at 1.08 /
  1.2 / 1.32 V, 2.37 %/V (build/line_slow, on the ladder before its final lengths were scaled by 1.12: R_ref's 16-LSB
  segment 4.2 um shorter, which moves V_ref at code 16 by ~1 % and its supply dependence by nothing measurable); fast 512.37 / 511.52 / 511.11 mV, 1.03 %/V (build/line_fast); tt: no figure, ngspice stopped with "Timestep
  too small" on Q1 at 0.5475 ms (a CLK rising edge, during the start; build/line_tt2), and an earlier variant of these
  cells (two rail units, the npn on top in the clamp) stopped at 4.6175 ms, also at a CLK edge, after its 1.08 and
  1.2 V plateaus had settled: 498.85 and 497.17 mV (-1.68 mV for +120 mV). Slow again on the final ladder
  (build/line_slow2): stopped the same way at 2.2475 ms, at a CLK rising edge, on its 1.08 V plateau (V_ref 506.2 mV
  there, +5 mV against the run before the scaling).
- Stops: of five line runs on cells of attempt 2, three stopped with the R14 signature (tt 0.5475 and 4.6175 ms, slow
  2.2475 ms), where the first cut's cells with wire loads ran most line and steady runs through. Not traced: new since
  then are the rail (VCK, 2 pF, the clamp's middle node nc with 1 fF) and the driver's switch outputs sourced from it,
  whose rising edges now draw on VCK (a ~3 % droop each), and the ladder's nodes below R_ref's switch (which stopped
  the macro before the wire loads, R14). Steady at tt, line at fast and the first line at slow ran through.
- What limits it now (loop bench's operating point, scratch copy at the slow process with the supply set to 1.08, 1.2 and
  1.32 V): V(B) - V(A), the OTA's systematic offset, falls 3.81 -> 3.43 -> 2.98 mV; at ~3.2 mV of V_ref a mV (entry
  "The loop's systematic offset") that is ~2.7 mV, the whole of slow's 2.84 mV. So after R18 and R21 the line is the
  OTA's offset following VDD: the second stage's sink takes (V(X) - V_GS - V_S)/R_I, and X sits a V_SG below VDD, so the
  sink's current (~14 nA) rises ~40 % over the range; MCS's V_SG grows with it and the first stage (gain of a few tens,
  the pair's NMOS Early voltage) needs that much more input to move X.
- Failures on the way: (1) two rail units: at slow the macro did not start (during the start the core runs at a fraction of
  its current, the units could not feed the driver's ~9 nA, VCK sagged to 0.55 V, CKD reached 0.15 to 0.4 V, the
  networks hardly conducted and V_ref went to VDD: line at slow 1.08 / 1.16 / 1.22 V); three units. (2) the clock
  driver's CKD PMOS at W 0.5: the macro's operating point at t = 0 failed at slow ("Transient op failed", scratch run);
  W 0.15 as before (CKD_B's at W 0.5 ran). (3) an NMOS diode of W 0.15 in the clamp put VCK at 0.95 to 0.99 V at slow,
  too near VDD = 1.08 V for the units; W 1. (4) a clamp NMOS of L 20 um raised VCK at tt by 83 mV but at slow by 25:
  the step came out 2.59 (tt) against 2.93 mV (slow), a wider spread. (5) with pulses from the macro's own clock driver,
  the record trim_steps cost ~40 CPU-s a code: it takes the rail's level from an operating point and drives pulses
  of that height; at slow, 1.08 V that operating point fell to VCK = 0.09 V without a nodeset.

### Attempt 3: cascodes on the input pair's drains (the third recorded attempt of the line row; branch line-3, commit a965c84, not in these cells)
- Built (cells/ota.spice, cells/meitra.spice, benches/loop.sp): NMOS cascodes MK1, MK2 (W 1 L 1)
  in the OTA between the pair's drains (the core's ports D1 and D2, nets P1 and P2 in the top, 5 fF of route each) and
  the load (D1, now inside the OTA) and the first stage's output X. Their gate is NB: the core's bias copy (MBI, I/5)
  now passes through MF, a PMOS source follower (W 2 L 4, body on its source, gate on TAIL), on its way to the NMOS
  bias diode (NBD), so NB sits one V_SG(~7 nA) above TAIL and the pair keeps V_DS = V_SG(MF) - V_GS(MK) ~0.13 V at
  every corner. No new current, nothing new on VGP; the core's devices and ports are unchanged (comments only), so the
  drawing stays and `signoff run signoff/core.toml` passes (DRC, LVS, pex, its rows and planted fault; build/core_signoff).
- The positive loop at DC of the prototype was the loop bench, not the amplifier. Knock-outs in scratch copies of the
  slow, 1.32 V deck (prototype, gate on a 0.836 V source): the tail's gate on a fixed source, the sink's MC gate on a
  fixed source, the kick switch removed: T still -180 deg at 1 uHz; the start-up's reference stack (gates on X) on a
  fixed source, or the sense copy's gate (on VGP) on a fixed source: T +0 deg at 1 uHz, 1.2e5 to 1.7e5. Cause: the
  start-up block took X on the OTA's side and VGP on the far side (vgp), so X -> reference stack -> sense node XS ->
  the sense copy's gate current -> vgp was a second path across the break. Its transadmittance is only ~2 pS, but vgp's
  own DC admittance is gate leakage alone, so once the cascodes made X swing ten times further per injected current,
  that path carried the current-injection run at DC (i_y = -6.9e-6 of the 1 A injected) and set T's sign below ~1 mHz.
  The circuit's own closed loop was stable (T = -A/(1 - s/p): one open-loop right-half-plane pole, one
  counter-clockwise encirclement), but the bench measured another loop than the one it names. Fix: the start-up's VGP
  pin on vo, so the start-up is wholly on the OTA's side and every path from that side to the far side runs through vo.
  The first cut's OTA on the changed bench: PM 77.35 / 76.33 / 72.66 deg at slow / tt / fast (77.36 / 76.34 / 72.68
  before), DC gain 80.1 / 81.4 / 76.1 dB (81.0 / 83.7 / 80.1: the path had added to T_i).
- The bench's operating point at the other supply end: with --at vdd off the corner's own, the nodesets keyed on vdd
  picked the wrong corner, and with the right key (new parameter cn) tt at 1.08 V still failed over to a transient
  operating point (B at 0.11 V, op_ok 0). Traced with a DC continuation from 1.2 V (scratch): the start-up's reference
  diode nd was 6 mV off its nodeset; nd now has its slope over the supply (0.05 V/V), the nodes that follow the supply
  are set relative to VDD, and every corner converges at 1.08, 1.2 and 1.32 V.
- Cascode gate (loop bench, gate on a swept source, scratch): at slow, 1.08 V the window is 0.75 to 0.85 V (at 0.7 V the
  pair leaves saturation and T falls below 1; at 0.9 V the cascode on X does, V(B) - V(A) 1.13 mV); tt and fast at 1.08 V
  0.7 to 0.85 V. The clamp of attempt 2's clock rail (NMOS over npn) spreads 0.56 to 0.89 V over the corners; the
  follower gives NB 0.821 / 0.786 / 0.711 V (slow / tt / fast), equal at 1.08 and 1.32 V within 1 mV. MF at W 2 L 2.4:
  NB 15 mV lower, offsets within 0.02 mV of these; W 2 L 4 kept (smaller change over the supply at slow).
- Loop (signoff sim, extracted core, `--at vdd=1.08,1.32 --at cn=...`), V(B) - V(A) / PM / f_u / DC gain:
  | corner | 1.08 V | 1.32 V | first cut's OTA, 1.08 / 1.32 V |
  |---|---|---|---|
  | slow | 0.353 mV, 77.7 deg, 747 Hz, 96.4 dB | 0.354 mV, 82.2 deg, 768 Hz, 100.9 dB | 3.86 / 2.98 mV |
  | tt | 0.478 mV, 75.0 deg, 877 Hz, 90.5 dB | 0.519 mV, 78.3 deg, 893 Hz, 92.6 dB | 3.13 / 2.19 mV |
  | fast | 0.913 mV, 70.8 deg, 1001 Hz, 78.7 dB | 1.059 mV, 73.2 deg, 1015 Hz, 79.0 dB | 2.47 / 2.00 mV |
  At the corners' own supplies (the row): PM 76.87 / 77.72 / 73.21 deg at tt / slow / fast, 92.4 / 96.4 / 79.0 dB. T's
  phase at 1 uHz is 0.00 deg at all six points, nowhere below -90 deg under 1 Hz. The change of the offset over the
  supply falls from 0.88 / 0.93 / 0.46 mV to 0.001 / 0.04 / 0.15 mV. What is left at fast (~1 mV, +0.15 over the range)
  is mostly gate current into X: with the start-up's reference stack (12 x W 0.5 L 5, 30 um^2 of gate on X) on VDD in a
  scratch copy the offset was 0.37 / 0.41 mV; the kick switch's leakage moved it by 4 uV.
- Steady at tt (signoff sim, build/steady3_tt): V_ref 494.26 mV (502.20 with the first cut's OTA: the ~2.6 mV offset was
  ~8 mV of V_ref), ripple 0.78 mV, idd 167.4 nA (169.5), VGP ripple 0.26 mV, 129.6 points a period; slow 505.62 mV
  (520.77), 0.44 mV, 144.8 nA; fast 496.60 mV (500.00), 1.54 mV, 226.2 nA (227.2, not judged at fast); all ran through.
  The planted fault miller_cap_missing (patch regenerated for the new lines) still fails the loop: -111 deg at tt.
  Not rerun on these cells: supply_step, wake, tempco, trim and the records vgp_quiet and wake_analog (rewired only).
- Line (signoff sim, extracted core; period means of the last 25 periods of each 1.8 ms plateau, settled within 0.09 mV
  per 125 us):
  | corner | 1.08 V | 1.2 V | 1.32 V | line | first cut's OTA |
  |---|---|---|---|---|---|
  | slow (build/line3_slow) | 505.60 | 496.80 | 494.72 mV | 9.08 %/V | ~13.4 %/V (extrapolated), no figure in CI (stop) |
  | tt (build/line3_tt) | 498.25 | 494.31 | 493.78 mV | 3.76 %/V | 7.32 %/V (CI of 737c3b9) |
  | fast (build/line3_fast) | 493.83 | 493.52 | 496.63 mV | 2.62 %/V | 1.73 %/V (CI of 737c3b9) |
  Missed at every corner; all three ran through. The offset's share is gone (slow's ~2.7 mV of V_ref is now ~0.005 mV),
  and what is left is the first cut's ladder and clock, which attempt 2 had removed and which are not in this tree:
  R18 (the ladder's shorting switches on VH, R_on following VDD - VH: 4.6 / 9.8 / 3.1 mV over the range at code 16,
  record trim_steps of the first cut) and R21 (~1 mV). At fast the first cut's offset fell with the supply (~1.5 mV of
  V_ref) against the ladder's rise, so removing it made fast worse (1.73 -> 2.62 %/V).
- Attempt 3 with attempt 2's ladder and clock rail (a scratch tree; not in the cells): attempt 3's cells
  with cells/ckrail, clkdrv, net_ref and trim_ladder of commit b36e116, the top's `XCR VGP VCK VDD VSS ckrail` and
  clkdrv's VCK pin (15 fF on VCK), ckrail in signoff/meitra.toml's cells, and the steady bench's replica driver on a
  replica rail (as in b36e116). signoff sim, extracted core; all ran through:
  | corner | 1.08 V | 1.2 V | 1.32 V | line |
  |---|---|---|---|---|
  | slow | 493.41 | 493.49 | 493.65 mV | 0.21 %/V (the 1.2 and 1.32 V plateaus still falling ~0.1 mV per 125 us) |
  | tt | 493.75 | 493.96 | 494.21 mV | 0.39 %/V |
  | fast | 506.05 | 506.64 | 507.21 mV | 0.96 %/V |
  Met at every corner, fast with 4 % to spare. Steady: tt 493.87 mV, ripple 0.73 mV, 173.1 nA (clock driver and rail
  replica 34.4 nA), VGP 0.18 mV, 134.6 points a period; slow 493.59 mV, 0.43 mV, 152.9 nA: its operating point at t = 0,
  which stopped attempt 2's steady at slow, passed in this one run. Not landed here: attempt 2's records (trim_steps and
  the tester's step tables, boost_leak, unit_g and the loop bench's unit conductances with VCK-high pulses) belong with
  those cells, and its stops (three of five line runs) were a reason to take it back; five whole-macro runs of the
  combination ran through, a small sample (R14).
- Left after both: fast's +1.2 mV over the range (the loop bench puts ~0.5 mV of it on the offset's +0.15 mV, the gate
  current of the start-up's reference stack on X); the stops (R14); R10 and R20 as attempt 2 left them.

### Attempts 2 and 3 together in the cells: line met, but no start with EN after the supply (not landed)
- Built (branch line-23, commit 99004dc and merge 18aae64): attempt 3's cascoded OTA (branch line-3) with attempt 2's
  cells of commit b36e116 (cells/ckrail, the clock driver's switch outputs on VCK, the trim ladder below R_ref's switch)
  and their records (trim_steps and the tester's step tables, boost_leak, unit_g, unit_g_supply, the loop bench's unit
  conductances); the clkdrv record was not remade (its thresholds are VDD's, the outputs now swing to VCK).
- Run: `.ci/run` on a clean clone of line-23 (trapezoidal integration at xtrtol 10, extracted core): SIGNOFF PASS core,
  SIGNOFF OPEN meitra, 1964 s wall, 183 CPU-minutes. Line met at every corner: 0.38 / 0.22 / 0.99 %/V at tt / slow /
  fast (493.77 / 493.97 / 494.22, 493.39 / 493.50 / 493.65, 506.09 / 506.65 / 507.30 mV at 1.08 / 1.2 / 1.32 V);
  steady 493.88 / 493.58 / 506.84 mV, ripple 0.73 / 0.43 / 1.37 mV, idd 173.2 nA at tt (met); supply_step ring count
  1 / 1 / 1; loop and both planted faults as on the present cells.
- Symptom: wake with EN rising 1.5 ms after the supply gave no start at tt and slow (the final V_ref -42 and -177 mV,
  both ramps) and at fast no settled value (period means still 1.2 to 1.7 % off in the run's last 0.5 ms); with EN
  rising with the supply it woke (tt 1.13 / 1.23 ms, pre_err +5.1 % with the 1 ms ramp; fast 0.64 / 1.26 ms; slow
  1.475 ms with the 10 us ramp, the 1 ms ramp void by the co-simulation's time reversal as on the present cells).
- Cause (not traced; a reading of the cells): the rail VCK is fed only by three mirror units on VGP, which the
  start-up parks at VDD while EN is low, so VCK has no source for the 1.5 ms before EN; after EN's rise the unit
  switches are driven from a rail that is not up, and nothing in ckrail or the start-up sets it.
- Decision: not landed; the line row stays pending with these figures. Next: a start for VCK independent of the core's
  current (or CORE_OK held low until VCK is up), then the same CI run. Branch line-23 keeps the tree.

### wake in CI: the co-simulation's "time reversal", and the sign-off over its budget
- Symptom 1: in the clean-clone CI runs of 4969fcb and e32a43b, wake at slow with the 1 ms ramp (EN with the supply)
  gave no figure: ngspice "Error: time reversal (0.000612526694->0.0006125260792) in Icarus Shim VPI!" at 0.6125 ms, a
  CLK rising edge during the ramp (VDD ~0.66 V), the same time in both runs; the same condition ran through by hand on
  gear at xtrtol 7 (signoff sim of c3aeaf0, settle_ms 1.075), and in the CI run of line-23 it stopped at the same time.
- Cause, as far as read: a time step was rejected after the co-simulated sequencer (XSPICE d_cosim in Icarus,
  benches/seq_cosim.inc) had been advanced to its end; the Icarus shim cannot go back (seen once before with reltol
  1e-3, entry "With any XSPICE element..."). Not traced further.
- Fix: none yet; the row stands in signoff/pending. Leads: the sequencer at transistor level (seq_transistor_level),
  or a co-simulation advanced only at accepted time points. A tolerance is not chosen to make it go away.
- Symptom 2: with wake's 12 runs in the sign-off, .ci/run on a clean clone took 1797 s and 171 CPU-minutes (4969fcb)
  and 2193 s and 203 CPU-minutes (e32a43b, the same benches and figures) against 30 minutes on 8 cores and 200
  CPU-minutes. Cause: wake is ~57 simulated ms at ~95 CPU-s per simulated ms (~80 CPU-minutes). Fix: none yet
  (signoff/pending, repairs_open): the cost per simulated ms toward its target of 60, or fewer simulated ms.

### The wake over mismatch fails at slow (review R6)
- Symptom: a whole-macro run outside the project's benches (no bench or record of it is committed): extracted core,
  slow corner, 10 us supply ramp with EN rising with the supply, code 16, VREF loaded by 2 pF and 10 pA, one mismatch
  sample of the kit's statistics, judged as the specification measures wake. V_ref was not within 1 % of its final value
  by 3 ms after the supply reached 1.08 V, and at BOOST's fall it was more than 10 % below it. Without mismatch the
  wake row's conditions wake at every corner (row wake: 11 of 12 runs met in CI, the slow 1 ms-ramp run void there and
  met by hand; signoff/pending).
- Cause: the OTA's tail (cells/ota.spice, XMT) is one W 0.15 L 0.13 NMOS copying a diode of seven such devices in weak
  inversion; its threshold mismatch moves its current exponentially, and the loop's slew (I_tail/C_M) and bandwidth
  follow that current, so in a sample whose tail current lies far below nominal the core is still far from its current
  when BOOST ends. The project's benches missed it: they run no whole-macro mismatch sample apart from the trim
  bench's three parts (one of which returned slowly from a supply step, not traced: signoff/pending, trimmed).
- Fix: none yet; signoff/pending (wake, records_more) keeps it open as failing.

## Step 2, part C: the drawn core (first cut)

`scripts/draw_core.py` (`make core-layout`) draws what `cells/core.spice` holds with the kit's PCells (npn13G2,
pmos, nmos; library SG13_dev, one variant each) and wires them with straight Metal1 and Metal2 and Via1; its
picture is `docs/core_layout.png`. 93.2 x 45.9 um (4278 um^2 in LVS), three substrate-tap compartments side by side:
- npn: 3x3 at a 10 um pitch, Q1 in the middle; each device's collector and base bars joined on its left (a diode);
  the Q2 emitters on Metal2 rows joined outside the array (E2), Q1's emitter to the VSS strip, A out on Metal2.
- PMOS: one column in one NWell, D A B A B O A B O B A B A D (A = MA, B = MB, O = MOUT, D a dummy unit with every
  terminal on VDD, which LVS drops as shorted): centroids 6.4, 6.6 and 6.5 unit pitches. Five and five units in one
  row cannot share a centroid exactly (the ten places sum to an odd number of halves).
- Input pair: each side's two devices split into W 5 halves, the halves placed D X1 X2 X2 X1 D (D a dummy half,
  every terminal on VSS); the L 10 device at the TAIL side beside the L 0.3 device at the drain side; the halves'
  middle nodes joined on Metal2 (nP1, nP2).
- Not drawn: the OTA's bias copy (one mirror unit on VGPB in cells/ota.spice); drawn since, in the column (below, "The
  extracted core in the whole-circuit benches").

Checks (`signoff run signoff/core.toml`, kind analog): DRC 0 errors in the kit's deck (one thread); LVS matches
uniquely (40 devices, 24 nets, after the halves merge); extraction "c": 164 fF of wiring in all, A 22.9 fF and
B 31.4 fF to VSS, VGP 52 fF to VDD (mostly the gate strips over the column), nP1 and nP2 5.8 and 5.2 fF. The stack
nodes between a unit's two PMOS get 0.39 fF each of wiring from extraction, under the 1 fF estimated per node in the schematic (R14): a whole-circuit
run on the extracted core is where to see whether the stops come back. LVS compares `build/lvs/core.spice`, the
schematic less its XW* wire loads (ideal capacitors that no layout draws), made by `make core-layout`.
The core alone at DC (benches/core_dc.sp, row core_mirror, on the extracted netlist): I_MOUT / I_MB is 2/5 within
0.011 / 0.067 / 0.004 % at tt / slow / fast (no mismatch); delta-VBE is 2.3 / 2.0 / 3.1 % above VT ln 8, the npn
model's own.
The kit's deck has no LU.b and no wide-line space rule: `scripts/check_core_rules.py` (`make core-rules`,
docs/records/core_rules.txt) measures both on the GDS: 0 places. It is a record, not a row: a signoff bench
command must read the simulated netlist, and this one reads the GDS.

To run the whole-circuit benches on the drawn core, `signoff/meitra.toml` would give the core its layout:
`[[cell]] name = "core"`, `layout = "build/gds/core.gds"`, `schematic = "build/lvs/core.spice"`; signoff then
extracts it and simulates the extracted core in place of cells/core.spice, the other cells staying schematic.

### The PMOS column's far drains were 25 um from the well tie (LU.a)
- Symptom: the kit's deck gave 14 LU.a errors ("P+Activ inside NWell ... to an nSD-NWell tie = 20.00") on the first
  GDS, at the right-hand devices of the column.
- Cause: the only well tie was the VDD n-tap rail on the column's left; each unit is two W 1 L 10 devices side by
  side, 22.6 um wide.
- Fix: n-tap strips below and above the column as well, joined to the rail, and the unit pitch cut from 2.6 to 2.4 um
  so that the middle units lie within 20 um of them (18.4 and 18.7 um).

### The stops after the cures: rarer, not gone
- Runs since the cells' wire loads (R14 above), whole macro, schematic core unless named: with trtol 1 (XSPICE's) about 15 runs and
  ~45 simulated ms (steady at every corner on four trees, line and supply_step at tt, the fast start's steady) without
  a stop; with xtrtol 7 about 12 runs and ~45 ms (the tolerance and cost records, two CI runs), two stops: steady at
  slow with the extracted core (2.1525 ms, CI run of 96d40e9) and line at tt with the schematic core (2.1975 ms, CI run
  of 05f0ff0), both at CLK rising edges, both on Q1. Too few to tell whether xtrtol 7 makes them likelier; the record
  chose it on accuracy alone, and it stays until a count over more runs says otherwise.
- A stop in CI is a failed check unless its row is pending; every CI run is a further sample.

### The stops at CLK edges: a skipped edge, a Newton run-away, a NaN that stays (traced, not cured)
- Symptom: wake at slow, 1 ms ramp (signoff sim of benches/long.toml on 1c49e5c) stopped with "Timestep too small ...
  timestep = 6.25e-19: trouble with ... xq1" at 4.3225 ms, a CLK rising edge; line at tt stops the same way at
  2.1975 ms, deterministically (CI run of 1c49e5c and a scratch rerun of its deck).
- What was run (scratch copies of the stopping decks, ngspice 45 as signoff calls it): `set ngdebug` printed "node clk
  is nan" at every step after the failure; a scratch LD_PRELOAD wrapper around the kit's OSDI models' transient load
  (a diagnostic only, never in the project) logged, for each Newton iteration, the time, the step's integration
  coefficient and the largest node voltage. On the line deck: the step accepted at the rising edge's start (2.1975 ms)
  was followed by one of 50 ns straight to the fall's start, the 5 ns edge skipped: the whole 1.2 V swing of CLK in one
  step. The iteration then ran the stack nodes (OTA input pair, the start-up's PMOS chain) to kilovolts and on to
  1e80 V and NaN within its 100 iterations (the kit's PSP and rppd models are compiled Verilog-A without voltage
  limiting). The NaN stays in the solution vector that the OSDI models read at the next try (ngspice's OSDI load hands the
  models the last iterate, not a prediction from the accepted state: osdiload.c, read in the upstream source; the log
  shows NaN in that vector at every retry), so every smaller step fails too, down to ngspice's
  floor (1e-11 x TMAX = 5e-18 s, then 6.25e-19 s and the stop). The device named ("xq1") is only the first that fails
  its own convergence test on NaN.
- Skipped edges are not rare stops only: the time points of a wake run at tt that ran through (signoff sim of 1c49e5c)
  have no point inside 3 of 989 rising edges; those steps happened to converge.
- Tried (scratch, one run each, chaotic so a pass proves little): the CLK source as an XSPICE d_source and dac_bridge
  (same waveform within 0.3 pV): the line deck ran past its stop, but the wake deck at slow then stopped at 0.9275 ms the
  same way (the step after the rise's start again 50 ns); a pwl clock with an extra corner 50 ns before each rise: the
  line deck ran past, the wake deck stopped at 1.0097 ms (the pwl's repeat gave the high level at a pattern boundary);
  selft=1 on the core's HBTs and rshunt=1e12: both stopped earlier (2.02 and 2.41 ms). All taken back.
- How often, this session (whole macro, extracted core, signoff sim and the CI run of 737c3b9): at slow, 4 of the 8
  temperature runs of tempco, line and supply_step stopped at CLK rising edges; at tt and fast every run of tempco,
  steady, line and supply_step ran through.
- Open (R14) when written: a clock stimulus whose edges the step control cannot skip, or a circuit whose Newton iteration
  survives a whole CLK swing in one step. Since: the skipped edge's cause found in ngspice's pulse source, and a
  breakpoint guard in every bench (next entry).

### ngspice's pulse source skips clock edges: the cause of the stops, and the guard (review R14)
- Symptom: the stops above, a step from a CLK rise's start straight over its 5 ns edge (traced, not cured).
- Cause: ngspice's pulse source, not the circuit. At each accepted time point the source (VSRCaccept, read in
  ngspice's upstream source, devices/vsrc/vsrcacct.c) asks for its next corner: it takes t - TD, removes whole periods
  with floor((t - TD) / PER) and picks the next corner from the remainder. At a rise's start the remainder should be
  0, but t is a sum of earlier time steps, so (t - TD) / PER can come out a hair below the whole number; floor then
  counts one period fewer, the remainder reads as a whole period less an ulp, and the source asks for a "next pulse"
  an ulp away, which ngspice drops as too close. The rise's end then is no breakpoint, and the next step is as long
  as the step control allows: over the edge. The macro's own charges usually hold the step short enough; where they
  do not, the step swings CLK through its whole range at once and the Newton iteration runs away (entry above).
  Shown without any circuit: record docs/records/clk_breakpoints.txt (`make docs/records/clk_breakpoints.txt`,
  benches/records/clk_breakpoints.sp): the benches' CLK source into 10 kOhm, 6 ms, TMAX 0.5 us: of 1200 pulses, 295
  had no time point at their rise's end.
- Fix: every deck with the benches' CLK source carries a second pulse source of zero amplitude, VBRK (node clkbrk,
  nothing else on it), whose corners fall on CLK's: `pulse(0 0 2.555u 4.945u 45n 5n 5u)`, its period starting at
  CLK's fall end, then 4.945 us to CLK's rise start, 5 ns (its top) to the rise's end, 45 ns (its fall) to CLK's fall
  start. At CLK's rise start VBRK is mid-period, where the floor() cannot slip, so it always asks for the rise's end;
  at its own period start (CLK's fall end, where it could slip) CLK itself asks for the next rise, and VBRK repairs
  its own chain at the next point, microseconds before the next rise. Its corners coincide with CLK's within
  ngspice's minimum breakpoint distance, so they add no time points.
- Record docs/records/clk_breakpoints.txt (same figures at each corner): without the guard 905 of 1200 rise ends have
  a point, 36697 points in all; with the guard 1200 of 1200 rise and fall ends, 42007 points (35 a period, the same
  as a scratch copy whose source times are exact binary fractions, which skips nothing and needs no guard). The guard
  was first written with its top and fall swapped (`... 4.945u 5n 45n 5u`: corners at the rise's start, 45 ns and
  50 ns after it); that form also put a point on every rise end (1200 of 1200: after a breakpoint ngspice cuts the step
  to a tenth of the gap to the next one, 4.5 ns, so the next point lands inside the 5 ns rise and CLK then asks for
  its rise end itself) but cost 3.2 points a period more (45906). The runs below used that first form.
  Decks: benches/steady.sp, line.sp, supply_step.sp, wake.sp, trim_point.sp (trim and tempco), records/en_cycle.sp.
- Runs since (signoff sim, extracted core, this tree): supply_step at slow, which had stopped at 4.6425 ms in two runs,
  ran through (ring count 0; 959 periods, each with a time point on all four CLK corners); line at slow, which had
  stopped at 2.4225 ms, ran through (13.45 %/V: 520.75 / 508.44 / 504.26 mV at 1.08 / 1.2 / 1.32 V).
- Not changed by this: the Newton iteration still has no defence against a whole CLK swing in one step (the kit's
  compiled Verilog-A models have no limiting); the guard makes sure that step is never taken on a CLK edge.

### The extracted core in the whole-circuit benches stopped ngspice at slow
- Symptom: with the core's layout key in signoff/meitra.toml (its extraction in place of cells/core.spice), steady ran
  through at tt (502.20 mV against 502.27 mV on the schematic core; signoff sim of a copy of commit 170fa74) but the CI
  run of commit 96d40e9 stopped steady at slow with "Timestep too small" at 2.1525 ms, a CLK rising edge, on Q1.
- Cause, as far as traced: not separated from the other change of that run (xtrtol 7 from the tolerance record). The
  extraction gives the PMOS stack nodes 0.39 fF of wiring where the schematic carries a 1 fF estimate, and nodes with
  little capacitance of their own were the stops' cause (R14 above).
- Fix for now: the whole-circuit benches simulate the schematic core again (signoff/pending, core_layout); next, a
  slow run with the extraction and trtol 1, and the drawn stack nodes given their own capacitance (wider shared
  metal, or the two series devices of a unit drawn in one active area, gate beside gate, so that the shared
  diffusion and its contact add their own junction capacitance).
- Since: a second cause found in the extraction itself, and both mended (next entry).

### The extracted core in the whole-circuit benches (second cut of the drawing)
- Symptom 1 (the stop above): the first cut's extraction gave each mirror unit's stack node 0.39 fF of wiring, the
  schematic 1 fF (R14's cure).
- Symptom 2: with the new drawing's extraction in signoff/meitra.toml, loop at fast found no operating point
  ("Transient op failed, timestep too small", every node NaN; signoff sim, extracted), after ngspice's "The
  temperature limiting function received NaN. Please check your power dissipation ... Rth!". tt and slow converged.
- Cause of 2: the extraction carries no model switch: its npn13G2 instances came out as `npn13g2 nx=1`, so every HBT of
  the extracted core ran with the kit's default selft=1 (a thermal node per device, rth ~11 kK/W, at nA), where
  cells/core.spice sets selft=0 for that reason (the kit's thermal node stalls at such currents). The first cut's
  extracted runs, the stop at slow on Q1 among them, all had it too. Which of the two caused that stop is not
  separated: the steady run at slow with the plates below and selft=1 ran through (520.77 mV), as did the one with both.
- Fix:
  - build/extracted/core.spice (`make core-layout`): `signoff extract signoff/core.toml core`, then selft=0 appended
    to each npn13g2 line; signoff/meitra.toml's [[cell]] core names it (`extracted`; `signoff help drawn`: a project's
    own extraction must match the schematic and hold at least half of Magic's capacitance: it is Magic's netlist, one
    instance parameter added). signoff/core.toml still judges Magic's netlist as it is (its core_dc
    row is DC; the key there would make `signoff extract` refuse until the file exists).
  - Stack-node plates (scripts/draw_core.py): each unit's middle node has a Metal2 plate over its second device
    (10.96 x 1.45 um) under a Metal3 sheet on VDD, tied down to the n-tap strips. Extraction: 1.83 fF to VDD,
    0.97 fF to VGP (the gate strap and poly below), 0.49 fF to each neighbour's plate, ~4.3 fF in all per node (first
    cut 0.39 fF). To VDD because the node sits ~20 mV below VDD and follows it. A first try with 2.1 um tall plates
    gave 2.1 fF to VDD but 1.7 fF to each neighbour (0.3 um gaps); the plates were cut to 1.45 um.
  - The OTA's bias copy (a mirror unit, I/5 into the OTA's NMOS diode NB) moved from cells/ota.spice into the core and
    its column: order D A B A B B O I O A A B A B D (I the bias copy at the middle), where A, B, O and I share one
    centroid and A and B also their second moment (the first cut: centroids 6.4 / 6.6 / 6.5 of 14 places). The core
    has a port NB, the OTA's VGPB pin became NB; the loop bench's break still cuts every path (the copy's gate is the
    core's VGP, on the far side). 93.2 x 48.3 um (4502 um^2), LVS 43 devices and 26 nets, unique.
  - The top's estimated wire loads (cells/meitra.spice) keep only what the extraction does not carry: A (wholly in the
    core) none, B 10 fF, E2 20, VGP 30, VH 25 (were 20, 30, 30, 50, 30); the core's own share is extracted (A 40 fF,
    B 53, E2 14, VGP 72, VH 2).
  - loop's nodesets: the OTA's bias nodes are the top's nb and the core's xcore.nbi, a name the extraction keeps
    (signoff names a net by the schematic where the match is unique; the other units' stack nodes are interchangeable
    and get names of their own, so they take no nodeset).
- Figures (signoff sim, extracted core with selft=0 and the plates, the other blocks schematic; tt / slow / fast):
  - loop: op_ok 1 / 1 / 1, PM 76.34 / 77.36 / 72.68 deg at 943 / 802 / 1060 Hz, 83.7 / 81.0 / 80.1 dB, analog
    current 144.0 / 124.8 / 191.6 nA (schematic core, CI run of 05f0ff0: 76.3 / 77.3 / 72.6 deg).
  - steady: V_ref 502.20 / 520.77 / 500.00 mV, ripple 0.79 / 0.46 / 1.55 mV, idd 169.45 / 147.82 / 227.15 nA, VGP
    0.27 / 0.10 / 0.75 mV pp, 133 / 127 / 131 points a period; all three ran through 2.7 ms with no stop
    (schematic core, CI run of 05f0ff0: 502.27 / 520.59 / 500.07 mV, 0.79 / 0.45 / 1.55 mV, 169.5 / 147.8 / 227.2 nA).
  - With the plates but selft=1 (the extraction as Magic gives it), steady at slow ran through too: 520.77 mV, 0.455
    mV, 147.82 nA, equal to the selft=0 run within 0.01 mV (self-heating at nA is indeed negligible).
  - The planted fault output_mirror_unit_missing now leaves the unit out of the schematic and the drawing alike (its
    build remakes the GDS and the extraction): LVS matches, core_mirror reads -50.0 %, and steady at tt on the faulty
    extraction gives 252.59 mV (vref_typ 485 to 515: caught; signoff sim of a patched copy).
  - Further benches on the extracted core (signoff sim): line ran through 4.3 ms at every corner, 2.59 / 4.62 / 2.44
    %/V at tt / slow / fast (the row is pending; schematic core in CI of 05f0ff0: a stop at tt, 4.37 and 2.42 %/V);
    supply_step at tt and fast ran through, ring count 0 and 1 (limit 2; schematic 0 and 1).
  - A stop: supply_step at slow on the extracted core stopped with "Timestep too small; time = 0.0046425, timestep =
    6.25e-19: trouble with ... xdut.xcore.x42" (a Q2 unit of the extraction), a CLK rising edge 0.89 ms after the
    supply's down step; the schematic core ran this bench through in the CI run of 05f0ff0 (ring count 0). A second run
    stopped at the same time on the same device (deterministic). Recorded, not tuned away. A diagnostic copy of the same deck without `set xtrtol=7` (ngspice's trtol 1 for XSPICE decks; a
    scratch copy, not a change) ran through at slow, ring count 0. With the entry "The stops after the cures", that
    makes three stops with xtrtol 7 in ~23 whole-macro runs (11 of them here, the --schematic run below not counted)
    and none with trtol 1 in ~16: still too few to choose a tolerance by, and a tolerance is not chosen by the stops
    (R14). The supply_step row stands in signoff/pending while its slow run stops.
  - A trap met on the way: `signoff sim --schematic` simulates the [[cell]]'s `schematic`, build/lvs/core.spice, the core
    with no wire load at all (its XW* stripped for LVS). That view of this tree stopped supply_step at slow at
    0.5475 ms on Q1, during the wake (a CLK rising edge): the R14 stops on nodes with no capacitance of their own, not
    a figure of the design. The schematic view with its loads is cells/core.spice, which no signoff bench reads now.
  - These are single runs: a stop is chaotic (R14), and every further run, in CI too, is a sample.

### R14: where a period's points go, and cheaper tolerances that stopped the macro
- Symptom: steady at tt on main (1c49e5c, signoff sim, gear reltol 1e-4, xtrtol 7) cost 528 CPU-s for 2.7 ms (196
  CPU-s per simulated ms) at 132.8 time points a period, against 60 CPU-s and 80 points (architecture section 9).
- Measured (scratch copy of that run folder, 0.6 ms, the sequencer compiled with PRE = SETTLE = 20, `rusage all`):
  15340 accepted and 4460 rejected points (22.5 %), 74032 Newton iterations (4.8 an accepted point, 3.7 a try; no
  Newton failures: itl4 100 changed nothing in the cell's scratch runs, so the rejections are truncation-error ones);
  device loading 91 % of the analysis time, ~8 ms of CPU an accepted point; ~132 points a period from the first
  periods on (the BOOST and CKL phases cost no more). Where they sit (phase after CLK's rising edge, last 25 periods):
  0-5 ns 35, 5-10 ns 9, 10-50 ns 11, 50-55 ns 33, 55-60 ns 13, 60-100 ns 10, 0.1-1 us 12, 1-5 us 9. Side by side on the
  same machine load: the sequencer held at fixed levels (no XSPICE element) -9 % CPU and -1 point; the bench's
  clock-driver replica (44 of the run's 260 MOS) left out -17 % CPU and -4 points.
- Cause, in scratch runs of the record bench's circuit (the cell with the macro's loads, tt, trtol 7, gear): 119
  points a period, of which the CLK source alone into 5 fF holds 46 (at each of its four corners ngspice resets the
  order to 1 and cuts the step to a tenth of the last one, and a step at most doubles a point: ~10 points a corner
  however quiet the circuit), two inverters driving CKD 87, with CKD_B 100, with the BOOST and CKL gates 104, with
  the one-shot 119 (its ramp 7, its recovery 6); the outputs' 25 and 20 fF wire loads hold ~30 (90 without them).
  ngspice's truncation test (cktterr.c) holds each charge to reltol x max(|q|, chgtol) and, at order 2, takes the
  step from its third difference, so a transition costs about the same number of points whatever its speed (~16 for
  a tanh edge into 35 fF): output devices W 0.15 to 0.6 um and L 0.13 to 0.45 um, input PMOS L 0.13 to 0.5 um, CKD_B's
  edges matched to CKD's, a pull-down of a through ckn (2 devices fewer): 117 to 133, faster edges worse; order 1
  only (maxord 1): 384, so the edges already run at order 2. One-shot: resets on every line node, recovery -7 and
  falling edge +4.6 (117.2, 5 devices more); resets on the lower half alone stopped ngspice (timestep too small at
  31 us, scratch); a thick-oxide line (sg13_hv_pmos, ~5x less gate charge) gave a stuck width of 57 to 151 ns over
  the corners. So at these tolerances the specified CLK source and two loaded edges alone hold ~90 points a period:
  80 is out of reach of the driver, and the cell is unchanged. The same circuit with other methods (scratch): trap 97,
  gear trtol 14 103, gear trtol 20 92, trap trtol 14 76.
- Tolerance record rerun on the present cells (docs/records/tolerance.txt; tight: gear, reltol 1e-5, TMAX 0.1 us,
  trtol 1, 502.2893 mV, 484 points): gear xtrtol 7 -0.017 mV (132.8 points, 482 CPU-s), gear xtrtol 14 +0.031 (110.0,
  392 s), trap xtrtol 7 -0.026 (104.4, 374 s), trap xtrtol 10 -0.003 (96.0, 383 s), trap xtrtol 14 +0.068 (83.9,
  fails); ripple and idd within 0.3 % in every run; none stopped. The script first stopped at once ("Cannot overwrite
  a value": signoff/meitra.toml's steady has its own `minutes` line now); it now drops that line.
- The looser settings stopped the macro. trap (xtrtol 7): steady ran through at tt, slow and fast (104.4 / 99.7 /
  103.4 points, 414 / 371 / 420 CPU-s, V_ref 502.26 / 520.58 / 500.10 mV), line at tt too (2.63 %/V), but supply_step
  at tt stopped: "Timestep too small; time = 0.0031375, timestep = 6.25e-19: trouble with node clk". gear xtrtol 14:
  steady ran through at tt, slow and fast (110.0 / 108.6 / 110.6 points, 430 / 418 / 460 CPU-s, V_ref 502.32 / 520.62 /
  500.09 mV), line at tt (2.47 %/V) and supply_step at tt and fast (ring count 0 and 1) too, but supply_step at slow
  stopped: "Timestep too small; time = 0.0034125, timestep = 6.25e-19: trouble with xdut.xcore.xq1" (both at CLK
  rising edges; signoff sim of this tree with the setting in place). The same supply_step at slow with xtrtol 7 ran
  through (ring count 0, 657 CPU-s), as did supply_step at every corner in the CI run of 05f0ff0. Cause, as far as
  read: the CLK input is a stiff node (10 kOhm into a few fF, ~30 ps); the trapezoidal rule does not damp such a mode
  at steps far longer than its time constant, and a looser truncation bound lets the steps into a clock edge grow
  longer; both then leave Newton a harder point to solve (R14 above). Too few runs to say more than that each looser
  setting stopped once in four to five runs where xtrtol 7 did not.
- Fix: none adopted. gear, reltol 1e-4, xtrtol 7 stay (a cheaper setting that stops a bench the present one runs
  saves nothing); the clock driver is unchanged. steady now prints its points by phase (points_rise, _high, _fall,
  _low) and the cost record carries them; the tolerance record holds the new comparisons (trap and xtrtol 14 are in
  scripts/tolerance_record.sh's settings, with this entry for their stops).
- Cost, record docs/records/cost.txt (gear xtrtol 7, signoff sim of this tree, two runs at a time); in brackets xtrtol 14
  and trap, the settings that stopped supply_step:

  | corner | CPU s (2.7 ms) | CPU s per ms | points a period | 0-10 ns | 10-50 ns | 50-100 ns | 0.1-5 us | vref_mv | ripple_mv | idd_na | clk_na | vgp_ripple_mv |
  |---|---|---|---|---|---|---|---|---|---|---|---|---|
  | tt | 508 | 188 | 132.8 (110.0, 104.4) | 45.8 (37.6, 36) | 10 (8.4, 8) | 56 (45, 42) | 21 (19, 18.4) | 502.27 | 0.789 | 169.5 | 21.4 | 0.27 |
  | slow | 485 | 180 | 127.0 (108.6, 99.7) | 46.6 (39.3, 34.6) | 10 (7, 8) | 50 (44, 39.7) | 20.4 (18.4, 17.5) | 520.59 | 0.455 | 147.8 | 19.1 | 0.10 |
  | fast | 511 | 189 | 130.7 (110.6, 103.4) | 44.9 (36.2, 35) | 9.7 (8, 8) | 54.7 (47, 42) | 21.4 (19.4, 18.4) | 500.07 | 1.551 | 227.2 | 31.5 | 0.76 |

  The same figures as the CI run of 05f0ff0 (the circuit and setting are those of main); no stop. CPU moves by
  +-10 % with the machine's load (tt: 482 to 528 s in three runs of the same deck).
- Left: ~130 points a period and ~180 to 200 CPU-s per simulated ms against 80 and 60. What is left to take, largest
  first: the CLK source's own corners (~46 points at any setting, the bench's specified input); the replica clock
  driver in steady (17 % of its CPU; its figure could come from the clkdrv record instead, a bench decision not taken
  here); a one-shot with no slow recovery (~6 points); the co-simulation (9 % of CPU); a start from a saved state
  instead of from zero in every run; and the stops, whose cause at a clock edge is still the lead to a cheaper setting.

### The trim bench: one live run a part (architecture section 9, "Few starts")
- Symptom: the command bench `trim` cost four whole-macro runs from zero a part (code 16 at 1.2 V, then the chosen code
  at 1.08, 1.2 and 1.32 V; 2.7 ms each): 10.8 simulated ms a part, ~324 ms for the 30 samples of `trimmed` and
  `spread`; three of the four runs repeat the same wake.
- Fix (meitra/trim_bench.py, meitra/live.py, benches/trim_live.sp): each part is one transient, driven from Python
  through ngspice's pipe mode (`ngspice -p`, the deck sourced, its .control running no analysis). The macro wakes at
  code 16 and 1.2 V; `stop when time > 2.7m` pauses it; `wrdata` and meitra.meas.period_means give the reading (the
  mean of the period means over the 25 whole periods that end at the stop, as steady's); meitra.tester.run chooses the
  code from the step table; the trim pins' pwl sources are `alter`ed to it (each corner list repeated from t = 0, the
  new edge 1 us long from 1 us after the stop, between clock pulses, so after the point where ngspice paused, at most
  TMAX past the stop); `delete all` (or the old stop fires again at once), the next stop, `resume`. The 1.2 V reading
  ends 1.8 ms after the code's edge; then VDD, EN, the high trim pins and CLK's high level step to 1.08 V (1 us edges;
  CLK's from its next pulse), a reading 1.8 ms later; then to 1.32 V, a reading 1.8 ms later: 8.1 ms a part. 1.8 ms is
  the line bench's plateau ("The line bench measured the settling after each step, not the line": six time constants
  at slow, nine at tt). A code that stays at 16 needs no settling: its 1.2 V reading is the next 25 periods (6.425 ms
  a part). A reading whose period means drift by more than 0.05 mV over its window (the least-squares line's rise;
  0.4 mV a ms, inside the wake row's "settled": +-0.05 % over 0.5 ms) moves on by 25 periods until they do, for at most
  1.3 ms, and is then taken as it is; each reading's drift and window end are printed. Each window is checked for
  the supply and the trim pins asked for; an ngspice error line, "Timestep too small", a transient that ends before
  its stop, a pause past the edge's start, a missing or garbled file give `error: ...` and exit 1. The former batch
  runner (one deck and `ngspice -b` a reading) stays for the tempco bench.
- Settling seen in the tt run without mismatch (period means after each supply edge): 1.2 -> 1.08 V dips by 31 mV
  within 0.1 ms and comes back with ~0.19 ms (508.34 / 508.60 / 508.71 / 508.755 mV at 1.2 / 1.4 / 1.6 / 1.8 ms);
  1.08 -> 1.32 V rises by 53 mV and comes back the same way (500.27 / 500.02 / 499.93 / 499.89 mV): within ~0.03 mV
  of the final values at 1.8 ms, as the printed drifts (0.024 and -0.017 mV) say.
- Seen at the first stop of every whole-macro run: ngspice printed "doAnalyses: Too many iterations without
  convergence" in place of "pause requested", at a point it had accepted (2.70005 ms); each run resumed and went on,
  and the reading there equals the batch run's to 0.0001 mV. The bench does not take that line for an error; a
  transient that did end is caught by its time (`live_now`) short of the stop. The CLK guard holds across the
  `alter`s: the tt run below has a time point inside each of its 1285 rising edges.
- Runs (signoff sim benches/long.toml trim, extracted core, this tree; the former bench, four runs from zero, by a
  scratch configuration in build/ with the link fix of the next entry). Drifts in mV over the window, in the order
  16 at 1.2 V, then the code at 1.2, 1.08, 1.32 V:

  | run | code | vref_mv | v120 | v108 | v132 | err_mv | drifts | windows end (ms) | simulated ms | CPU s |
  |---|---|---|---|---|---|---|---|---|---|---|
  | former bench, tt, no mismatch | 16 | 502.18 | 502.18 | 508.75 | 499.83 | 8.75 | not printed | 2.7 in each of 4 runs | 10.8 | 1609 |
  | live, tt, no mismatch | 16 | 502.18 | 502.18 | 508.74 | 499.89 | 8.74 | 0.006, 0.002, 0.024, -0.017 | 2.7, 2.825, 4.625, 6.425 | 6.425 | 921 |
  | the same, again with the settling rule (TSTOP 13.3 ms) | 16 | the same to 0.000001 mV | | | | | the same | the same | 6.425 | 831 |
  | live, tt, sample 1 | 23 | 485.58 | 499.18 | no figure | | | 0.004, 0.004 | 2.7, 4.5 | stopped at 5.8725 | |
  | live, tt, sample 2 | 8 | 522.29 | 501.00 | 507.32 | 499.33 | 7.32 | 0.053, 0.003, 0.255, -0.243 | 3.95, 5.75, 8.8, 11.85 | 11.85 | 1618 |
  | live, tt, sample 3 | 21 | 490.32 | 500.27 | 503.49 | 499.10 | 3.49 | 0.003, 0.004, 0.011, -0.001 | 2.7, 4.5, 6.3, 8.1 | 8.1 | 1095 |

  The reading at code 16 and 1.2 V is the same transient up to 2.7 ms (502.1811 mV in both, no mismatch); 1.08 V
  agrees within 0.01 mV; 1.32 V reads 0.06 mV higher live than from zero (the line bench, after its 1.8 ms plateau
  on the extracted core: 499.91 mV). ~135 to 145 CPU-s per simulated ms either way, so a part costs 0.6 to 0.75 of
  the former bench's CPU (1.1 with sample 2's late readings). The samples ran by `signoff sim ... --samples 3 -j 2`
  (two parts at a time, one ngspice each): 31.5 minutes of wall time, 58 CPU-minutes. The row is still missed (the
  line: 8.7 mV at tt without mismatch, 3.5 and 7.3 mV in samples 3 and 2).
- A stop (R14), sample 1 at tt (seed 1, code 23): "Timestep too small; time = 0.0058725, timestep = 6.25e-19: trouble
  with xdut.xcore.x42" (a Q2 unit, the device of supply_step's stop at slow), a CLK rising edge 1.37 ms after the
  supply's step to 1.08 V; the same in two runs (the second with the settling rule, whose readings there were the
  same). Recorded, not tuned away. The former bench would have met this part at 1.08 V from zero instead; whether it
  stops there is not known.
- Sample 2 settles slowly. Its wake reading still rose 0.36 mV over the window at 2.7 ms (520.58 mV, in a run of the
  fixed schedule before the settling rule; 522.29 mV at 3.95 ms with the rule, the latest it waits), so a reading at
  2.7 ms, the former bench's, lies ~1.7 mV low there. Its supply steps kick V_ref by -41 and +87 mV (no mismatch: -31
  and +53 mV) and it returns with ~0.65 ms (no mismatch: ~0.19 ms), so its 1.08 and 1.32 V readings are ~1 mV short of
  settled after 3.05 ms, as their drifts say. Cause not traced (a mismatch sample's loop; the wake, supply_step and
  line rows have no mismatch runs yet).
- Tempco: its code-finding run (code 16 at 27 C and 1.2 V, the corner's process) is already one start, and at tt the
  same transient as this bench's first 2.7 ms; the live form fits it as it is (Session.run_to(2.7 ms), the settling
  rule and window_reading on this template, the temperature set by the header's `.temp`), but it saves no start: the
  eight temperature runs cannot continue that transient, since ngspice sets the devices' temperature once, when an
  analysis starts (no `alter` of the temperature during a run). Not changed. What a live form could do there instead:
  start the eight temperature runs at code 16 beside the code-finding run and apply its code live at 2.7 ms (a reading
  1.8 ms later): less wall time, but 1.8 ms more simulation in each of the eight runs whenever the code is not 16 (tt
  16, fast 17, slow 13 in the tempco runs of signoff/pending).

### The command benches ran without their sequencer where the project's path has capitals
- Symptom: in a clone under a folder with capitals, the trim and tempco benches' ngspice logs read
  ".../build/seq/seq.vvp: Unable to open input file" (the path in lower case) and "mismatched XSPICE/co-simulator input
  counts: 3/0"; the run went on with BOOST and READY held, gave figures (502.2336 mV at code 16 and 1.2 V, tt, against
  502.1811 with the sequencer) and no error.
- Cause: ngspice lowers the case of the path in d_cosim's sim_args. signoff's own deck runs link such a file into the
  run folder; the command benches named it by its full path ($ROOT inlined by meitra.trim_bench.with_project_files).
  The figures recorded before (trim and tempco, 502.19 mV at code 16, tt) match the runs with the sequencer.
- Fix: with_project_files(..., folder) links each project file named in sim_args into the run folder as
  cosim<N>.vvp and names it ./cosim<N>.vvp, for the live trim and the batch runner alike (tempco); a missing file is an
  error. A test case under a folder with capitals (tests/test_trim_bench.py).
## Simulation cost, second cut (review R14)

### ngspice's pulse source skips clock edges; the guard missed CLK's rise end
- Background (commit bb93d57, the benches' comments): ngspice 45's pulse source can lose the breakpoint of its rise's end
  when (time - TD) / PER rounds just below a whole number at a rise's start; the step then runs over the whole edge, the
  R14 stop's first link ("The stops at CLK edges" above). Every whole-macro bench got a guard source VBRK whose corners
  were to fall on CLK's, so that those breakpoints are set whatever CLK's source computes.
- Symptom: the guard VBRK that every whole-macro bench carries beside its CLK pulse, `pulse(0 0 2.555u 4.945u 5n 45n
  5u)`, put its corners at 7.5, 7.545, 7.55 and 7.555 us of the first period (scratch deck with a 0 -> 1 copy of it,
  its time points printed), where CLK's are at 7.5, 7.505, 7.55 and 7.555 us: CLK's rise end, the breakpoint that
  ngspice's pulse source can lose, was not guarded, and a breakpoint 5 ns before CLK's fall start was added. In a
  scratch deck of the clock driver with the macro's loads (the clkdrv record's circuit, steady's CLK) it cost 1 to 3
  points a period (CLK source alone 52.6 with it, 49.7 without; the driver 124.0 and 122.9).
- Cause: ngspice's pulse takes TD TR TF PW PER and runs rise, high (PW), fall (TF); the guard's TF and PW were swapped.
- Fix: `pulse(0 0 2.555u 4.945u 45n 5n 5u)` in steady, line, supply_step, wake, trim_point and the en_cycle record:
  corners at 7.5, 7.505, 7.55 and 7.555 us (the same printout), and the guard then costs no point (49.7 and 122.9,
  as without it). Every whole-macro run before this fix ran with CLK's rise end not guarded by VBRK itself; the record
  docs/records/clk_breakpoints.txt (entry "ngspice's pulse source skips clock edges: the cause of the stops, and the
  guard" above, where the same swap was found and mended independently) shows that the first form still put a point on
  every rise end, by ngspice's cut of the step after a breakpoint to a tenth of the gap to the next, at 3.2 more points
  a period in that record.

### R14: the tolerances again, with the guard: trapezoidal integration at xtrtol 10
- Symptom: gear at xtrtol 7 (132 points a period, ~185 CPU-s per simulated ms) was kept because xtrtol 14 and trap, which
  met the tolerance record, each stopped supply_step at a CLK rising edge (entry "R14: where a period's points go"); those
  runs had no guard, and the guard added since did not guard CLK's rise end (entry above).
- Record remade on this tree with the mended guard (docs/records/tolerance.txt, scripts/tolerance_record.sh, one run at a
  time; gear xtrtol 10 added to its settings). Tight run (gear, reltol 1e-5, TMAX 0.1 us, trtol 1): 502.2171 mV, 0.7909 mV
  ripple, 169.42 nA, 481 points a period (the previous record's tight run, without any guard: 502.2893 mV). Against it:

  | setting | points a period | CPU s (2.7 ms) | dV_ref mV | d ripple % | d idd % | criterion |
  |---|---|---|---|---|---|---|
  | gear xtrtol 7 | 132.0 | 498 | -0.031 | -0.2 | +0.02 | meets |
  | gear xtrtol 10 | 119.0 | 440 | -0.030 | -0.2 | +0.01 | meets |
  | gear xtrtol 14 | 110.0 | 412 | -0.051 | -0.2 | +0.03 | fails (V_ref) |
  | trap xtrtol 7 | 104.0 | 389 | -0.027 | -0.0 | +0.09 | meets |
  | trap xtrtol 10 | 96.0 | 338 | -0.008 | -0.2 | -0.02 | meets |
  | trap xtrtol 14 | 85.0 | 315 | +0.056 | -0.1 | +0.00 | fails (V_ref) |

  None stopped. gear xtrtol 14 met the previous record (+0.031 mV) and misses this one by 1 uV: the criterion's 0.05 mV is
  near the reltol 1e-4 runs' own error (-0.03 mV at xtrtol 7), so neighbouring settings are not ordered by it.
- Then supply_step at slow, the run that stopped before (4.6425 ms with gear xtrtol 7, the xtrtol 14 run at 3.4125 ms),
  with the cheapest setting that met it, trap xtrtol 10 (signoff sim of a copy of the deck and configuration with that
  setting, build/runs): ran through 4.8 ms, ring_up 0, ring_down 0, ring count 0 (limit 2), 449 CPU-s (94 CPU-s per
  simulated ms).
- Fix: `options = "method=trap reltol=1e-4"` in signoff/meitra.toml and `set xtrtol=10` in every whole-macro deck (steady,
  line, supply_step, wake, trim_point, the records en_cycle and stuck_clock). Chosen by the record; one supply_step run
  at slow is not a count of stops: line, wake and tempco have not run on it yet.
- On the committed tree (commit 851e1c0: this setting, steady without its replica), `signoff sim signoff/meitra.toml
  supply_step` at every corner ran through 4.8 ms: ring count 0 / 0 / 1 at tt / slow / fast (limit 2), 514 / 482 / 490
  CPU-s (two runs at a time), so the row leaves signoff/pending; each CI run is still a further sample of the stops.

### The clock driver: where its points go, and the cheaper drivers tried (none kept)
- Symptom: the macro's points are nearly all the clock driver's: the steady bench at tt without its replica, 0.6 ms scratch
  copy with PRE = SETTLE = 20 (gear xtrtol 7): 128 points a period (0-10 ns 45, 10-50 ns 10, 50-100 ns 52, 0.1-5 us 21);
  the clock driver alone with the macro's loads and steady's CLK (scratch copy of the clkdrv record's circuit, tt, gear,
  trtol 7): 122.9 (40 / 10 / 49 / 24); the CLK source alone into 5 fF 49.7 (13 / 3 / 20 / 14).
- Cause, by parts of the cell (same scratch bench, points a period): a NAND2 and one inverter driving CKD's load 90.7, of
  which CKD's 25 fF wire capacitor holds 25 (65.6 without it: ngspice's truncation test holds each capacitor to reltol x
  max(|q|, chgtol), chgtol 10 fC, so the switch gates, each below 10 fC, cost little and a 30 fC wire load the full
  ~20 points an edge); the whole cell without the one-shot 107.9 (without CKD_B -8, without CKL -2, without the BOOST
  outputs and latch -1); the one-shot +15 (its line filling during the pulse +7, us refilling and m, l1, l2 draining
  after it +7). With trap and trtol 10 the same bench gives 45.7 / 70.7 / 81.5 / 92.7 (source, CKD only, no one-shot,
  whole cell). Per transition the cost is set by the shape, not the speed, and by whether the steps have grown again
  before the source's next corner (each corner cuts the step to a tenth of the last one).
- Tried (scratch, points a period at gear trtol 7 against the cell's 122.9, stuck-clock width at tt): the one-shot
  - with resets on m, l1 and l2 (gate ckn): 126.2 (91.9 ns); on l2 only 128.9;
  - without its upper half, XSW from VDD into 3, 4 or 5 line devices, with or without resets: 128.1 to 153 (the pulse
    clipped at 44 to 47 ns with 3 devices; 77 to 103 ns with 4 or 5), 0.4 to 2.5 nA more;
  - one long PMOS (L 10 um) as a current source into a 37 fF capacitor, reset by ckn: 150.6, 41 ns, 35 nA (strong
    inversion gives ~0.5 uA: an 85 ns limit would need ~70 fF and ~5 nA);
  - mirrored, an NMOS line discharging tx from VDD, switched and precharged by CLK itself (no ckn, no detector, 7
    devices fewer): 135.9, clipped at 54 ns, 32 nA;
  - lines of 1 + 2, 2 + 2 and 1 + 3 devices (L 8 to 10 um): 124.9, 121.9, 124.9 (69.5, 71.7, 84.8 ns);
  - and the outputs: input PMOS at L 0.13 um 123.9; CKD's devices W 0.3 um 124.9; five sizings of b and CKD_B's driver
    (CKD_B edges 0.37 to 1.16 ns, skew -0.18 to +0.15 ns) 126.9 to 130.9; CKD_B taken from node a directly (saves
    two devices) +3 against +8 but with CKD_B ~1 ns ahead of CKD at both edges, which moves the units' fixed charge (R4,
    R21), not pursued.
- Fix: none; cells/clkdrv.spice is unchanged. No variant kept every function of the record (pulse width, stuck limit
  <= ~100 ns, READY gate, BOOST latch, CKL) at its current and cost fewer points. What is left for the cell: a stuck-
  clock timer whose nodes neither fill with curvature during a normal pulse nor recover after it (the line's two +7),
  at ~3 nA; CKD_B switching with CKD's shape as well as its time (+8). Not taken: splitting a wire load into pieces
  below chgtol would pass the truncation test with fewer points, a looser tolerance under another name.

### The steady bench's clock-driver replica removed
- Symptom: 44 of the steady run's ~270 MOS were a replica of the clock driver on its own supply, there only to print
  steady.clk_na; its transitions, at moments a little apart from the macro's driver's, added points.
- Measured (scratch 0.6 ms copy, tt, gear xtrtol 7): with it 132 points a period, 112 CPU-s; without 128 points, 89
  CPU-s (-21 %); V_ref 551.26 / 551.24 mV, idd 170.59 / 170.60 nA (the copy stops before V_ref settles; the figures
  only compare).
- Fix: the replica is gone from benches/steady.sp. The clock driver's share is printed by the clkdrv record
  (docs/records/clkdrv.txt, `make records`): idd_ready_na, READY high and BOOST low as in steady's window, with the
  macro's loads: 20.4 / 17.5 / 31.2 nA at tt / slow / fast (the replica printed 21.4 / 19.1 / 31.5 nA with its loads
  as plain capacitors). README's supply-current row quotes it.

### R14: the cost record on trap xtrtol 10, without the replica
- Record docs/records/cost.txt remade (`make cost`: steady by signoff sim at each corner, extracted core, all three ran
  through 2.7 ms; the previous record, gear xtrtol 7 with the replica, in brackets):

  | corner | CPU s (2.7 ms) | CPU s per simulated ms | points a period | 0-10 ns | 10-50 ns | 50-100 ns | 0.1-5 us | vref_mv | ripple_mv | idd_na | vgp_ripple_mv |
  |---|---|---|---|---|---|---|---|---|---|---|---|
  | tt | 263 (508) | 97.4 (188) | 93 (132.8) | 32.6 | 7.5 | 35.5 | 17.4 | 502.20 (502.27) | 0.789 | 169.38 | 0.27 |
  | slow | 253 (485) | 93.7 (180) | 90 (127.0) | 30.6 | 7.5 | 35.5 | 16.4 | 520.80 (520.59) | 0.456 | 147.97 | 0.10 |
  | fast | 273 (511) | 101.1 (189) | 90 (130.7) | 30.6 | 7.5 | 34.5 | 17.4 | 500.07 (500.07) | 1.558 | 227.46 | 0.75 |

  Ripple, idd and VGP's ripple equal the previous record's within 1 %; the supply current is met at tt (169.4 nA
  against 220). The scripts now print ripple and idd too. CPU moves by +-10 % with the machine's load.
- Left: 90 to 93 points a period against 80 and 94 to 101 CPU-s per simulated ms against 60 (architecture section 9).
  At this setting the CLK source alone costs ~46 points (clock driver bench above), CKD's two loaded edges ~25, the
  one-shot ~11, CKD_B, CKL and the BOOST outputs ~11: the leads are a one-shot with no curved fill and no recovery,
  CKD_B switching with CKD's shape, the co-simulation (~9 % of CPU), and a start from a saved state instead of from
  zero in every run (the steady run spends 1.5 of its 2.7 ms waking).

## What the rest of step 2 and step 3 will find hard

- Simulation cost is still the budget: ~130 points a period and ~3 CPU-minutes per simulated ms (R14 above); the
  wake row (12 runs of ~4 ms), tempco (nine runs a corner) and trim (30 samples) do not fit CI yet. The CLK source's
  own corners hold ~46 points; a steady state shared between benches (or a shorter READY) is the next cut, then the
  one-shot's slow recovery (~6 points).
- The stops: their mechanism is traced (a CLK edge skipped by ngspice's step control, then a Newton run-away to NaN in
  the kit's Verilog-A models and the NaN kept at every smaller step; "The stops at CLK edges" above), not cured. A
  stimulus whose edges cannot be skipped, or a circuit whose iteration survives a whole CLK swing in one step, is the
  next step; until then every whole-macro run is a sample, and the looser tolerances that would cut the cost stop more.
- The OTA's systematic offset (2 to 4 mV, ~3x in V_ref), its change over temperature at slow, and over the supply: with
  the line bench settled (its plateaus were too short), the first cut's line is ~7 / 13 / 2 %/V at tt / slow / fast;
  attempt 2 (ladder below R_ref's switch, clock rail) removed the ladder's and the fixed charge's terms but lost steady
  at slow; what is left is the offset following VDD (~2.7 mV at slow), and attempt 3 (cascoded input pair) must first
  be made stable at every corner and supply.
- The drawn core's extraction is in the whole-circuit benches, with its stack nodes on drawn plates (~1.8 fF to VDD)
  and selft=0 on its HBTs; one run a corner ran through: every CI run is a further sample.
- The model (step 3) must carry the offset, the fixed charge and the boost hand-over; the logic's power-down (R17).

## What step 2 will find hard (written at the end of step 1)

- Simulation time first: the tc, wake and trim rows need either a faster set-up (start each steady run from
  a saved state of the hold capacitors and a settled sequencer, sweep temperature by a faster macro-level
  method, run the 30 samples in parallel) or a budget of their own outside CI with recorded results.
- The sequencer at transistor level (above): an ngspice or model-card question to take up, or a different
  flip-flop with no floating stacked nodes.
- Leakage at ff, 70 C: the network switches (75 pA each against a 2 pA budget for a PTAT switch), the
  clock driver (7.8 nA with EN low at fast) and the idle boost paths; TC at the fast corner will show it.
- Mismatch: the mirrors run in weak inversion (gm/I ~ 29/V), so a unit's current mismatch is ~3 % of its
  threshold mismatch per mV; the plan's sigma(m) <= 0.6 % needs moderate-to-strong inversion (VSG ~0.6 V),
  which lowers VGP and changes the OTA's output range. The OTA's load mirror (W 1 L 10) adds offset too.
- The unit's fixed charge term (R4: 1 % at tt) and its change over temperature at the fast corner.
- The core as drawn: the 3x3 npn array, the long PMOS stacks and the 200 um^2 input pair, then extraction;
  the self-cascode devices and the stacked switches add nodes that extraction will load.
