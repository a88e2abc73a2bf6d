# MEITRA review table

Each finding of the design review of the plan (R1 to R11) and of its review of the first cut (R12 to R21), and the
test or run of this project that covers it. "Row" means a row of `signoff/meitra.toml` (judged by `signoff run` in CI); "record"
means a record bench under `benches/records/` whose table is made by `make records` into
`docs/records/`; "not built yet" names the part it waits for. Rows that are still open stand in
`signoff/pending`.

| Id | Finding (short) | Covered by | State |
|---|---|---|---|
| R1 | TC: the kit's VBE slope (-1.7 mV/K) sets n_p/n_c, not the textbook one | record `vbe` (VBE(T), dVBE(T) at the core's currents, tt/slow/fast); n_p chosen from a DC temperature sweep of the loop (design notes); row `tc` (command bench `tempco`, meitra/tempco_bench.py) | record taken; `tempco` built, not yet run nor in CI (pending: too long for CI at the present cost) |
| R2 | Supply current: the clock driver's share | row `supply_current` (`steady.idd_na`, tt); record `clkdrv` (current at tt, slow, fast; idd_ready_na is the share in steady's window: 20.4 / 17.5 / 31.2 nA); the steady bench's replica clock driver (`clk_na`) is gone, 17 to 21 % of its CPU (design notes) | in CI (row); record taken |
| R3 | Phase margin and supply steps: composite B/E2 pole, Miller capacitor, second pole | rows `phase_margin` (`benches/loop.sp`, .ac by double injection, every corner) and `supply_step` (`benches/supply_step.sp`, every corner) | in CI |
| R4 | Fixed per-switch terms (leakage, charge) do not cancel | record `unit_g` (averaged conductance at 73 mV, 0.5 V, 0.58 V; tt/slow/fast); rows `tc`, `line` | record taken: 1.0 % at tt, 2.2 % at fast against the plan's 0.2 % (open, design notes); `line` in CI; `tc` pending |
| R5 | Wake at slow: precharge too short, C_F and C_load left out of the slow pole | row `wake` (`benches/wake.sp`: settle_ms, pre_err_pct at BOOST's fall, ready_ms); a run at codes 0, 16 and 31 | `wake` bench in CI (12 runs; one void, signoff/pending); the code-0/16/31 run is not built yet |
| R6 | Start-up: Banba's resistive false state; voltage sense cannot tell it apart | one R_CTAT at B only (no network at A); current-sensed CORE_OK with hysteresis; every whole-circuit bench starts from zero; row `wake` | steady, line, supply_step start from zero at every corner in CI; wake over mismatch fails at slow: a sample with its OTA tail current far below nominal is not within 1 % by 3 ms and is released over 10 % low (no bench yet) |
| R7 | EN off/on: CORE_OK from a held node, runt resets | CORE_OK from the core's current (EN low parks VGP and empties the sense node); the logic qualifies CORE_OK; record `en_cycle` (EN off 10 us, 100 us, 1 ms after READY; `make macro-records`, benches/records.toml) | record taken (docs/records/en_cycle.txt, `make macro-records` on commit ad07b97 with the CLK breakpoint guard, gear xtrtol 7, extracted core, tt): EN off 10 us, 100 us and 1 ms after READY: CORE_OK and READY fall (0 V), READY rises again 1.49 / 1.52 / 1.54 ms after EN's return, V_ref back within 0.001 / 0.004 / 0.005 mV of its value before; the logic's own bench is step 3 |
| R8 | Idle boost paths leak into VH at ff, 70 C | boost paths cut at both ends (net_ref); row `tc` at fast; the model's leakage term | `tc` pending; the model is not built yet (step 3) |
| R9 | CLK stuck high or low | one-shot in `clkdrv`: record `clkdrv` prints the pulse width with CLK held high (stuck_width_ns); record `stuck_clock` (CLK stopped high and low for 1 ms after READY, then running; `make macro-records`) | one-shot record taken; macro record taken (docs/records/stuck_clock.txt, `make macro-records`, same runs): with CLK stopped low or high for 1 ms after READY, V_ref rises to 718.7 / 718.8 mV (VH 217 mV up: the held charge leaks while no unit is refreshed) and READY stays high (1.2 V) throughout; 0.5 ms after the clock's return V_ref is still 29.0 / 28.8 mV low: V_ref and READY need CLK (a limit of use for the datasheet, step 3); no detection of a stopped clock in the design |
| R10 | Trim step and reach; tester dividing by a fixed step | tester procedure uses a step table (`meitra/tester.py`, tests with unequal steps); row `trimmed` (command bench `trim` in `benches/long.toml`); trim step table over all 32 codes | tester code and tests in CI; the step table and the `trim` bench are not yet run (pending) |
| R11 | Period mean vs the current-setting voltage; rectification at A | no network at A; C_B/C_E2 = I_C/I_P; row `model_agreement` | not built yet: the model (step 3) |
| R12 | VGP kicked ~62 mV at every clock pulse by the OTA's duty-cycled sink | the sink is a cascode into a unit behind its own hold capacitor and rhigh (`cells/ota.spice`); the sense node has no switched element (`cells/startup.spice`); record deck `vgp_quiet` (analog part, source clocks, each corner; `make records`); the steady bench prints vgp_ripple_mv (row steady, every corner) | fixed: 0.27 / 0.10 / 0.76 mV at tt / slow / fast against 2 mV in the CI run of 05f0ff0 (steady); earlier 0.31 / 0.12 / 0.85 mV (record deck runs, design notes; its table is not regenerated in docs/records yet) |
| R13 | Slew-limited start: V_ref 10 % low at BOOST's fall | the kick leaves the Miller capacitor at its operating voltage (the OTA's second stage at the mirror's density), a boost mirror of six core units (kb = 3.000), boost strips sized for the hand-over, PRE 180 and SETTLE 100 (design notes); record `wake_analog` (analog part, source clocks; docs/records/wake_analog.txt); row `wake` | analog record: within 1 % at 1.11 / 1.27 / 1.06 ms, precharge error +1.0 / -0.3 / +1.7 % at tt / slow / fast (10 us ramp); the 1 ms ramp at slow 6.3 % low at BOOST's fall (open); the whole-macro wake bench (signoff sim of benches/long.toml, schematic, cells of 1c49e5c): tt within 1 % at 0.855 / 1.28 / 1.37 / 1.36 ms (1 ms ramp, 10 us ramp, 10 us with EN at 1.5 ms, 1 ms with EN at 1.5 ms), pre_err +1.07 to +1.15 %; slow 10 us ramp 1.365 ms, +0.68 %; slow 1 ms ramp stopped (R14) |
| R14 | Stops at clock edges; ~325 points a period, ~6 CPU-min per simulated ms | stops: first traced to stack and logic nodes with no capacitance of their own (1 fF estimated wire loads on every internal node, then drawn plates on the core's stack nodes); the remaining stops' cause found in ngspice 45's pulse source, which loses the breakpoint of a rise's end when (t - TD)/PER rounds below a whole number, so that a step runs over a whole CLK edge and the Newton iteration runs away to NaN: record `make docs/records/clk_breakpoints.txt` (the benches' CLK source alone: 295 of 1200 rise ends without a time point; none with the guard), cured by a zero-amplitude guard source VBRK with its corners on CLK's in every whole-macro deck (design notes 'ngspice's pulse source skips clock edges'); cost: the clock driver with fewer stages, tolerances from a recorded comparison with a tight run (`make tolerance`, docs/records/tolerance.txt, remade with the guard): trapezoidal integration and `set xtrtol=10` in every whole-macro deck, the cheapest setting that met it; the steady bench's clock-driver replica removed (its figure from the clkdrv record); simulation-cost record `make cost` (docs/records/cost.txt, points split by phase); `.ci/run` prints the sign-off's wall and CPU time | stops at skipped edges cured: with the guard every whole-macro run by hand ran through where runs had stopped before (supply_step and line at slow, tempco at slow 8 of 8, wake 12 of 12, records R7 and R9), each with a time point on every CLK corner where counted; one stop of another kind seen since: the trim bench's mismatch sample 1 stopped at 5.8725 ms on a CLK rising edge in two runs with the guard holding (a point inside every rise), not traced (signoff/pending, trimmed); cost above its target: 90 to 93 points a period, 94 to 101 CPU-s per simulated ms against 80 and 60 (cost record); the clock driver's variants tried did not cost fewer points (design notes) |
| R15 | The wake post read `v(boost)`, the deck wrote `v(xdut.boost)` | meitra.meas.wake reads the deck's own column; tests/test_meas.py; the wake bench run end to end at tt at all four conditions and at slow (10 us ramp) on the present cells (pending row wake) | post fixed and tested; wake in CI since this step (signoff/meitra.toml): in the clean-clone CI run of 4969fcb 11 of its 12 runs met (0.855 to 1.565 ms), the slow 1 ms-ramp run void by the co-simulated sequencer's time reversal (signoff/pending) |
| R16 | Loop bench's networks at R/duty, not the unit's averaged conductance | benches/loop.sp takes mavg from the unit record at each corner; prints idd_op_na (analog current) beside the transient's (record `vgp_quiet`: within 1.2 % at every corner) | in CI (row phase_margin); the loop's systematic offset V(A) - V(B) (vab_mv, 0.7 to 1.8 mV) and its share of the corner spread and TC: design notes (~29 ppm/C at the slow process) |
| R17 | The sequencer's leakage after READY | power-down of the logic after READY (step 3) | not built yet (step 3) |
| R18 | Trim switches' R_on follows VDD - VH | record `trim_steps` (32 codes at 1.08, 1.2, 1.32 V, each corner); row line | attempt 2 (commit b36e116, taken back: steady at slow gave no figure and line runs stopped on it; design notes): the ladder below R_ref's switch and the switches' clock on the VDD-independent rail VCK (cells/ckrail): R_ref adds 0.19 / 0.15 mV at code 16 over the range at tt / fast (slow's 1.32 V runs void); line 2.37 / 1.03 %/V at slow / fast, tt stopped; steps 2.90 / 3.18 / 2.80 mV (R10 at tt only); line attempts 3 (branch line-3) and 2 with 3 (branch line-23: line met in CI, 0.38 / 0.22 / 0.99 %/V, but no start with EN after the supply) recorded in the design notes, not landed |
| R19 | Step ~2.3 mV, reach too narrow | record `trim_steps`; the tester's tables `docs/records/trim_steps_<corner>.csv` (scripts/trim_table.py); row trimmed | record taken: mean step 2.29 mV at tt, 1.2 V, steps 1.4 to 6.0 mV (first cut's ladder); open |
| R20 | Idle boost paths leak into VH; boosted ratio off | record `boost_leak` (idle leakage at each corner, kb, precharge error at codes 0, 16, 31); record `wake_analog`; row wake | the boost mirror is now six core units behind a source cut (kb = 3.000 at tt, design notes, R13); the `boost_leak` record is still from the first cut's path (idle leakage 100 pA at fast, kb 2.44 to 2.81) and not regenerated; the rebuilt strips' idle cut of 7f1830f is not in the tree; open |
| R21 | The unit's fixed charge follows the supply | record `make unit-supply` (docs/records/unit_g_supply.txt: the unit record at 1.08, 1.2, 1.32 V at each corner); row line | attempt 2 (commit b36e116, taken back; design notes): with the clock on VCK the spread no longer follows the supply (tt 2.19 / 2.17 % at 1.08 / 1.2 V) but is larger (2.2 / 2.4 / 4.1 % at tt / slow / fast): open for TC; line attempts 3 (branch line-3) and 2 with 3 (branch line-23: line met in CI, 0.38 / 0.22 / 0.99 %/V, but no start with EN after the supply) recorded in the design notes, not landed |
