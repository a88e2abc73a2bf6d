# MEITRA

MEITRA is a trimmed 500 mV nanopower voltage reference hard macro on IHP SG13G2, for the always-on
domain of a power-management chip: at most 220 nA at typical (1.2 V, 27 C), awake within 3 ms at every
corner without mismatch, with a 5-bit trim. It is a current-mode (Banba) bandgap whose large resistors are
duty-cycled rppd strips (switched for 50 ns in each 5 us clock period and held by cap_cmim capacitors), so
that tens of megohms fit in little area;
every network shares one clock phase, so V_ref depends on resistor ratios and the duty cancels.
The requirements are in the specification (`../shared/specification.md`, rows in
`signoff/meitra.limits.toml`); this is step 2 of 3 under way: the first cut with the review's repairs so far (a quiet
VGP, the stops at clock edges cured (ngspice's pulse source lost its breakpoints; a guard source in every bench), a clock driver of two stages, the fast start, the tolerances from a
recorded comparison) and the core drawn, its extraction in the whole-circuit benches.

```
 VDD ──┬────────────┬─────────────────────┬───────────────────────────┐
       │ core: PMOS mirror units on VGP (MA, MB x5, MOUT x2, bias), pair│
 startup ─(X to VGP while CORE_OK is low)─► ota: 5T stage -> X -> PMOS CS -> VGP (Miller C_M, R_Z)
 CORE_OK ◄─ current sense (core vs OTA copy)│ MA          │ MB               │ MOUT (m = 2/5)
                     A ▼                B ▼                            VH ▼
                 Q1 (x1)         Q2 (x8) ─ E2: net_ptat (9 units)   net_ref: trim_ladder, R_ref strip, C_H,
                                 net_ctat (1 unit) at B              boost units, R_F (rhigh) ─ VREF ─ C_F
 CLK ─► clkdrv (NAND3 gate, one-shot) ─► CKD, CKD_B (every unit switch and dummy), CKX/CKX_B (boost), CKL
 EN ──► seq (rtl/seq.sv) ◄─ CORE_OK  ─► BOOST, READY         TRIM4..0 ─► trim_ladder
```

Blocks, one file each in `cells/`: `core` (npn13G2 1:8 array, PMOS mirror units, the OTA's input
pair, the OTA's bias copy; drawn by `scripts/draw_core.py`), `ota`, `dcr_unit` (one duty-cycled unit), `net_ctat`, `net_ptat`,
`net_ref`, `trim_ladder`, `startup`, `clkdrv`, `seq` (generated from `rtl/seq.sv` by
`scripts/gen_seq.py`), and `meitra` (the top). Each device carries the reason for its size.

## Results

Figures from the CI runs of commits 4969fcb and e32a43b (the same figures in both; `.ci/run` on a clean clone: `signoff run signoff/meitra.toml`, tables in
`build/signoff/meitra/spec/`) unless the row names another run. They are simulations with the kit's models of the
**drawn core's extraction** (capacitance only; signoff/meitra.toml's [[cell]] core: build/extracted/core.spice) and the
other blocks' schematics; signoff's own tables call that netlist schematic, since the other blocks are. The
whole-circuit benches run the sequencer as its RTL in Icarus (see `benches/seq_cosim.inc` and `signoff/pending`).

| Row | Limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 70 C) | State |
|---|---|---|---|---|---|
| vref_typ: V_ref at code 16 | 485 to 515 mV | 502.20 mV | (520.80 mV, not judged) | (500.07 mV, not judged) | met |
| vref_trimmable | 460 to 540 mV | 502.20 mV | 520.80 mV | 500.07 mV | met |
| ripple | <= 5 mV pp | 0.79 mV | 0.46 mV | 1.56 mV | met |
| supply_current | <= 220 nA | 169.4 nA (clock driver 20.4 nA: record clkdrv, idd_ready_na) | (148.0 nA) | (227.5 nA, not judged) | met |
| phase_margin | >= 50 deg | 76.3 deg | 77.4 deg | 72.7 deg | met |
| supply_step: ring count | <= 2 | 0 | 0 | 1 | met |
| line (settled 1.8 ms plateaus) | <= 1 %/V | 7.32 %/V | 13.40 %/V | 1.77 %/V | open (missed; attempts 2 and 3 together meet it but do not start with EN after the supply: signoff/pending) |
| wake (in CI) | <= 3 ms | 0.86 / 1.285 / 1.37 / 1.365 ms (1 ms ramp; 10 us; 10 us, EN at 1.5 ms; 1 ms, EN at 1.5 ms) | void (co-simulation's time reversal) / 1.37 / 1.565 / 1.56 ms | 0.855 / 1.26 / 1.31 / 1.31 ms | open (one run void; fails over mismatch at slow: signoff/pending) |
| VGP ripple (review R12, target <= 2 mV) | | 0.27 mV | 0.10 mV | 0.75 mV | |
| points a period (R14, target <= 80; cost record, trap xtrtol 10) | | 93 (97 CPU-s per simulated ms) | 90 (94) | 90 (101) | |
| tc (tempco, benches/long.toml, not in CI) | <= 100 ppm/C | 29.5 ppm/C at code 16 | 35.0 ppm/C at code 13 | 30.9 ppm/C at code 17 | open (met where run; not in CI) |
| trimmed (trim, benches/long.toml, not in CI) | <= 2.5 mV | 8.74 mV without mismatch (the line); 3 samples: 3.49 / 7.32 mV, one stopped (R14) | | | open |
| model_agreement, noise, spread, logic rows | | not built yet (step 3) | | | open |

The tc and trimmed figures are single `signoff sim` runs of benches/long.toml of 2026-12-25 on the extracted core (tc at
tt and fast before the CLK breakpoint guard, slow with it, all on gear at xtrtol 7; trim: one live run a part,
meitra/trim_bench.py; design notes, "The trim bench: one live run a part"). The supply current leaves out the
sequencer's own current, since its RTL stands in for it: the standard-cell sequencer's leakage after READY, simulated on
its own, is 9.2 nA at tt (docs/design-notes.md). The stops at clock edges (R14) came from ngspice's pulse source, which
can lose the breakpoint of a rise's end, so that a step ran over the whole edge (record docs/records/clk_breakpoints.txt);
every bench carries a guard source whose corners fall on CLK's. Still seen: a stop of another kind in one mismatch
sample of the trim bench, and the co-simulated sequencer's "time reversal" in wake at slow with the 1 ms ramp (pending).

The core is drawn (`docs/core_layout.png`): `make core-layout` builds build/gds/core.gds from
`scripts/draw_core.py` on the kit's PCells (the npn array, the PMOS mirror column with the OTA's bias copy and a drawn
plate to VDD on each unit's stack node, the OTA's input pair), and `signoff run signoff/core.toml` (kind analog) passes
DRC, LVS, extraction (capacitance) and one row on the core alone (the output mirror's 2/5 on the extracted netlist) and
catches its planted layout fault; 93.2 x 48.3 um. `make core-rules` checks LU.b and the wide-line space, which the kit's
deck does not run.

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
Python packages, prints `signoff/pending` and runs `make test`, and prints its wall and CPU time. On a clean clone with 8 cores, commit e32a43b's `make test` ended `SIGNOFF PASS core` and `SIGNOFF OPEN meitra` in 2193 s of wall time and 203 CPU-minutes (12105 s user + 79 s system), with wake's 12 runs in the sign-off (the same benches on commit 4969fcb: 1797 s, 171 CPU-minutes); the budget is 30 minutes on 8 cores and 200 CPU-minutes, so this run is over both (signoff/pending, repairs_open).

`make records` remakes the record tables in `docs/records/` (VBE(T), the unit's conductance, the
clock driver, the trim step table with the tester's step tables, the boost path, VGP's ripple);
`make cost` the simulation-cost record (steady at each corner: CPU s per simulated ms, points a period and where they sit); `make tolerance` the
solver-tolerance record (steady at tt under a tight setting, the present one and cheaper candidates, docs/records/tolerance.txt,
from which signoff/meitra.toml's trapezoidal integration and the whole-macro decks' `set xtrtol=10` come); `signoff sim benches/long.toml BENCH --corner tt` runs one of the benches that are
not yet in CI (wake, tempco, trim; trim's mismatch samples with `--samples N -j 2`, two parts at a time, each one
ngspice run driven live through `ngspice -p`); `make macro-records` the whole-macro records of a stopped clock (R9) and of EN
off and on again (R7); `make unit-supply` the unit record over the supply (R21).
