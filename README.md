# MEITRA

MEITRA is a trimmed 500 mV nanopower voltage reference hard macro on IHP SG13G2, for the always-on
domain of a power-management chip: at most 220 nA, awake within 3 ms, with a 5-bit trim. It is a
current-mode (Banba) bandgap whose large resistors are duty-cycled rppd strips (switched for 50 ns in
each 5 us clock period and held by cap_cmim capacitors), so that tens of megohms fit in little area;
every network shares one clock phase, so V_ref depends on resistor ratios and the duty cancels.
The requirements are in the specification (`../shared/specification.md`, rows in
`signoff/meitra.limits.toml`); this is step 2 of 3 under way: the first cut with the review's repairs so far (a quiet
VGP, the stops cured by estimated wire loads, a clock driver of two stages, the fast start, the tolerances from a
recorded comparison) and the core drawn (first cut).

```
 VDD ──┬────────────┬─────────────────────┬───────────────────────────┐
       │ core: PMOS mirror units on VGP (MA, MB x5, MOUT x2), NMOS pair │
 startup ─(X to VGP while CORE_OK is low)─► ota: 5T stage -> X -> PMOS CS -> VGP (Miller C_M, R_Z)
 CORE_OK ◄─ current sense (core vs OTA copy)│ MA          │ MB               │ MOUT (m = 2/5)
                     A ▼                B ▼                            VH ▼
                 Q1 (x1)         Q2 (x8) ─ E2: net_ptat (9 units)   net_ref: trim_ladder, R_ref strip, C_H,
                                 net_ctat (1 unit) at B              boost units, R_F (rhigh) ─ VREF ─ C_F
 CLK ─► clkdrv (NAND3 gate, one-shot) ─► CKD, CKD_B (every unit switch and dummy), CKX/CKX_B (boost), CKL
 EN ──► seq (rtl/seq.sv) ◄─ CORE_OK  ─► BOOST, READY         TRIM4..0 ─► trim_ladder
```

Blocks, one file each in `cells/`: `core` (npn13G2 1:8 array, PMOS mirror units, the OTA's input
pair; drawn by `scripts/draw_core.py`), `ota`, `dcr_unit` (one duty-cycled unit), `net_ctat`, `net_ptat`,
`net_ref`, `trim_ladder`, `startup`, `clkdrv`, `ckrail` (the switch clocks' rail), `seq` (generated from `rtl/seq.sv` by
`scripts/gen_seq.py`), and `meitra` (the top). Each device carries the reason for its size.

## Results

All figures are **schematic** simulations with the kit's models (the drawn core is judged on its own, below), from the
CI run of commit 05f0ff0 (`.ci/run` on a clean clone: `signoff run signoff/meitra.toml`, whose tables are written to
`build/signoff/meitra/spec/`) unless the row names another run. The whole-circuit benches run the sequencer as its RTL in
Icarus (see `benches/seq_cosim.inc` and `signoff/pending`); every other block is transistor level.

| Row | Limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 70 C) | State |
|---|---|---|---|---|---|
| vref_typ: V_ref at code 16 | 485 to 515 mV | 502.27 mV | (520.59 mV, not judged) | (500.07 mV, not judged) | met |
| vref_trimmable | 460 to 540 mV | 502.27 mV | 520.59 mV | 500.07 mV | met |
| ripple | <= 5 mV pp | 0.79 mV | 0.45 mV | 1.55 mV | met |
| supply_current | <= 220 nA | 169.5 nA (clock driver 21.4 nA, replica) | (147.8 nA) | (227.2 nA, not judged) | met |
| phase_margin | >= 50 deg | 76.3 deg at 957 Hz | 77.3 deg at 815 Hz | 72.6 deg at 1074 Hz | met |
| supply_step: ring count | <= 2 | 0 | 0 | 1 | met |
| line | <= 1 %/V | no figure: ngspice stopped at 0.5475 ms | 2.37 %/V | 1.03 %/V | open (missed; attempt 2, signoff sim of branch line-fix) |
| VGP ripple (review R12, target <= 2 mV) | | 0.27 mV | 0.10 mV | 0.76 mV | |
| points a period (R14, target <= 80) | | 133 | 127 | 131 | |
| wake | <= 3 ms | analog record only: 1.11 ms (10 us ramp) | 1.27 ms | 1.06 ms | open |
| tc, trimmed | see the specification | benches built (`tempco`, `trim`), not in CI yet | | | open |
| model_agreement, noise, spread, logic rows | | not built yet (step 3) | | | open |

The line row is from signoff sim runs of attempt 2 (the trim ladder below R_ref's switch, the switches' clock on the
rail VCK of cells/ckrail, which does not follow VDD) on the line bench with 1.8 ms plateaus: the CI run of 05f0ff0 (2.4
/ 4.37 / 2.42 %/V) measured the settling after each step, not the line (design notes, "Line sensitivity"). Steady at tt
on these cells: 501.99 mV, 175.6 nA.
The wake figures are from the analog part's record (benches/records/wake_analog.sp, `make docs/records/wake_analog.txt`,
source-driven clocks, docs/records/wake_analog.txt), not the whole-macro wake bench, which is not run on these cells yet.
The supply current leaves out the sequencer's own current, since its RTL stands in for it: the standard-cell
sequencer's leakage after READY, simulated on its own, is 9.2 nA at tt (docs/design-notes.md).

The core is drawn (first cut, `docs/core_layout.png`): `make core-layout` builds build/gds/core.gds from
`scripts/draw_core.py` on the kit's PCells, and `signoff run signoff/core.toml` (kind analog) passes DRC, LVS,
extraction (capacitance) and one row on the core alone (the output mirror's 2/5 on the extracted netlist) and catches
its planted layout fault; 93.2 x 45.9 um. `make core-rules` checks LU.b and the wide-line space, which the kit's deck
does not run. The whole-circuit rows above are on the schematic core: with the extraction in their place, steady
stopped at slow (design notes).

Open rows and parts not built yet are listed, with their reasons, in `signoff/pending`;
`docs/design-notes.md` records each design failure (symptom, cause, fix) and
`docs/review.md` maps each design-review finding to the run that covers it.

## Commands

Tools this project needs, all on this kind of machine: ngspice 45 (with XSPICE d_cosim and
Icarus Verilog), Yosys (with read_slang), Python 3 with numpy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and **signoff**, the project's sign-off command. The last line that `signoff` prints is
the verdict, and only a last line of `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that all
that fails is listed in `signoff/pending`).

The main job, the macro at typical (one steady run: V_ref, ripple, supply current):

    make macro

The tests (the measurement and tester code's unit tests, then the whole sign-off):

    make test

`make test` runs the unit tests, the own layout checks of the drawn core (`make core-rules`), then
`signoff run signoff/core.toml` (the drawn core: DRC, LVS, extraction, its row and its planted layout fault) and
`signoff run signoff/meitra.toml` (the macro; its verdict is the last line). `.ci/run` (what CI runs) installs the
Python packages, prints `signoff/pending` and runs `make test`, and prints its wall and CPU time. On a clean clone with 8
cores, commit 2f0eb96's `make test` ended `SIGNOFF PASS core` and `SIGNOFF OPEN meitra` in 1818 s of wall time and
111 CPU-minutes (line at tt stopped there as in 05f0ff0's run, a pending row); the budget is 30 minutes on 8 cores
and 200 CPU-minutes.

`make records` remakes the record tables in `docs/records/` (VBE(T), the unit's conductance, the
clock driver, the trim step table with the tester's step tables, the boost path, VGP's ripple);
`make cost` the simulation-cost record (steady at each corner: CPU s per simulated ms, points a period); `make tolerance` the
solver-tolerance record (steady at tt under a tight setting, the present one and cheaper candidates, docs/records/tolerance.txt,
from which the whole-macro decks' `set xtrtol=7` comes); `signoff sim benches/long.toml BENCH --corner tt` runs one of the benches that are
not yet in CI (wake, tempco, trim); `make macro-records` the whole-macro records of a stopped clock (R9) and of EN
off and on again (R7); `make unit-supply` the unit record over the supply (R21).
