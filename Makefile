# MEITRA: build, run and test. See README.md.
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: all macro test unit signoff seq seq-check records trim-tables cost unit-supply macro-records core-layout core-rules tolerance clean

# Everything the benches need that is built from source: the sequencer's RTL compiled for the co-simulation in the
# whole-circuit benches (benches/seq_cosim.inc), and a check that the committed standard-cell netlist is current.
all: build/seq/seq.vvp seq-check core-layout

build/seq/seq.vvp: rtl/seq.sv
	mkdir -p build/seq
	printf '`timescale 1ns/1ps\n' > build/seq/seq_ts.sv
	cat rtl/seq.sv >> build/seq/seq_ts.sv
	iverilog -g2012 -o $@ build/seq/seq_ts.sv

# The main job: the whole macro at typical (one steady run: V_ref, ripple, supply current).
macro: all
	$(SIGNOFF) sim signoff/meitra.toml steady --corner $(CORNER)

# The tests: the measurement and tester code, then the whole sign-off (its last line is the verdict).
test: all unit core-rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations, each judged whole: the drawn core (signoff/core.toml) and the macro (signoff/meitra.toml,
# whose verdict is the last line); a FAIL or ERROR of either fails the target.
signoff:
	$(SIGNOFF) run signoff/core.toml; status=$$?; $(SIGNOFF) run signoff/meitra.toml || status=1; exit $$status

# cells/seq.spice is generated from rtl/seq.sv by scripts/gen_seq.py (Yosys onto the kit's standard cells).
seq:
	$(PYTHON) scripts/gen_seq.py

seq-check:
	$(PYTHON) scripts/gen_seq.py --check

# Record benches (not rows): their short tables go to docs/records/. Each runs outside signoff at the named corners.
RECORDS = vbe unit_g clkdrv trim_steps boost_leak vgp_quiet wake_analog clk_breakpoints
records: $(RECORDS:%=docs/records/%.txt) docs/records/wake_analog_1ms.txt trim-tables unit-supply

# The analog part's wake (design review R13) also with a 1 ms supply ramp; the table above is the 10 us ramp's.
docs/records/wake_analog_1ms.txt: benches/records/wake_analog.sp scripts/record_table.sh
	mkdir -p docs/records
	sh scripts/record_table.sh $< ".param tramp=1m" > $@

# The tester's step tables (docs/records/trim_steps_<corner>.csv), from the trim_steps record's 1.2 V table.
trim-tables: docs/records/trim_steps.txt
	$(PYTHON) scripts/trim_table.py

# The simulation-cost record (design review R14): the steady bench at each corner, CPU s per simulated ms and
# time points per period (scripts/cost_record.sh).
cost:
	bash scripts/cost_record.sh > docs/records/cost.txt

# Whole-macro records (benches/records.toml, signoff sim at tt; too long for CI): CLK stopped high and low for 1 ms
# after READY (R9), EN off for 10 us, 100 us and 1 ms after READY (R7).
macro-records: all
	sh scripts/macro_record.sh stuck_clock stuck 0 1 > docs/records/stuck_clock.txt
	sh scripts/macro_record.sh en_cycle toff 10e-6 100e-6 1e-3 > docs/records/en_cycle.txt

# The unit record at 1.08, 1.2 and 1.32 V at each corner (design review R21).
unit-supply: docs/records/unit_g_supply.txt

docs/records/unit_g_supply.txt: benches/records/unit_g.sp scripts/record_supply.sh scripts/record_table.sh cells/dcr_unit.spice
	sh scripts/record_supply.sh $< > $@

# The tolerance record (design review R14): the steady bench at tt under a tight setting, the present one and cheaper
# candidates, each compared with the tight run (scripts/tolerance_record.sh; 2.7 ms runs, two at a time).
tolerance:
	bash scripts/tolerance_record.sh > docs/records/tolerance.txt

docs/records/%.txt: benches/records/%.sp scripts/record_table.sh
	mkdir -p docs/records
	sh scripts/record_table.sh $< > $@

# The drawn core (signoff/core.toml): its GDS by a klayout.db script on the kit's PCells, and the schematic that LVS
# compares, cells/core.spice without its estimated wire loads (XW*, the kit's cparasitic), which the extraction's
# own capacitance replaces.
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
core-layout: build/gds/core.gds build/lvs/core.spice build/extracted/core.spice

build/gds/core.gds: scripts/draw_core.py
	$(PYTHON_EXE) scripts/draw_core.py $@

# The layout's picture (committed): KLayout's own rendering of the GDS.
docs/core_layout.png: build/gds/core.gds scripts/plot_core_layout.py
	$(PYTHON_EXE) scripts/plot_core_layout.py $< $@ "MEITRA core, drawn: scripts/draw_core.py (make core-layout), 93.2 x 48.3 um; DRC and LVS clean in signoff run signoff/core.toml; layout, not a simulation"

# Two kit rules that the kit's KLayout deck does not run (LU.b, wide-line space), on the drawn core, by the project's
# own klayout.db script (not a signoff row: a signoff bench reads the simulated netlist, and this one reads the GDS).
# core-rules fails on a broken rule, a missing layer or an unreadable file (part of `make test`); the committed
# record docs/records/core_rules.txt is its output.
core-rules: build/gds/core.gds
	python3 scripts/check_core_rules.py build/gds/core.gds

docs/records/core_rules.txt: build/gds/core.gds scripts/check_core_rules.py
	python3 scripts/check_core_rules.py $< > $@

build/lvs/core.spice: cells/core.spice
	mkdir -p build/lvs
	grep -v '^XW' $< > $@

# The core's extraction that the whole-circuit benches simulate (signoff/meitra.toml's [[cell]] key `extracted`):
# signoff's own (Magic, capacitance only, from signoff/core.toml, which judges that one as it is) with selft=0 on each
# npn13G2, as cells/core.spice has it. A drawn device carries no model switch,
# and with self-heating on (the kit's default) the loop's operating point at fast failed ("The temperature limiting
# function received NaN") and the HBTs' thermal nodes join every Newton solve (design notes).
build/extracted/core.spice: build/gds/core.gds build/lvs/core.spice signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml core --to build/magic
	mkdir -p build/extracted
	sed '/ npn13g2 /s/$$/ selft=0/' build/magic/core.spice > $@

clean:
	rm -rf build
