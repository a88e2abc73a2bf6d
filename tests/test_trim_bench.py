"""Tests of the trim command bench: the live run (fake `ngspice -p`, and once real ngspice on a stand-in circuit),
its parts (meitra.live), and the batch runner that the tempco bench reads through (fake `ngspice -b`, real ngspice)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meitra import live, tester, trim_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAKE = CASES / "tester_fake_ngspice.py"
FAKE_LIVE = CASES / "tester_fake_ngspice_live.py"
PINS = ("v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)")


def write_table(path, step=0.0058):
    lines = ["# test step table: ratio = 1 + step x (code - 16)", "code,ratio"]
    lines += [f"{code},{1 + step * (code - 16):.6f}" for code in range(32)]
    path.write_text("\n".join(lines) + "\n")
    return path


def clean_env(folder, **changes):
    env = {key: value for key, value in os.environ.items() if not key.startswith(("FAKE_", "MEITRA_", "SIGNOFF_"))}
    env.update(PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(CASES / "tester_trim_header.sp"),
               SIGNOFF_NETLIST=str(CASES / "tester_live_netlist.sp"))
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = str(value)
    return env


def run_bench(tmp_path, fake=True, table=None, template=CASES / "tester_live_point.sp", **env_changes):
    """The live bench as signoff runs it: python3 -m meitra.trim_bench TEMPLATE TABLE in the project's root."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if fake:
        env_changes.setdefault("MEITRA_NGSPICE", f"{sys.executable} {FAKE_LIVE}")
    env = clean_env(folder, **env_changes)
    table = table or write_table(tmp_path / "steps.csv")
    done = subprocess.run([sys.executable, "-m", "meitra.trim_bench", str(template), str(table)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return done, folder


def figures_of(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in done.stdout.splitlines())}


def assert_failed(done, words=""):
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.startswith("error: "), done.stdout
    assert len(done.stdout.splitlines()) == 1, done.stdout          # no figure printed besides the error
    assert words.lower() in done.stdout.lower(), done.stdout


# ---- the live bench with a fake ngspice -p -------------------------------------------------------------------

def test_live_good_run(tmp_path):
    done, folder = run_bench(tmp_path)
    figures = figures_of(done)
    # 500 / 480 = 1 + 0.0058 x 7.18: code 23 reads 480 x 1.0406 = 499.488 mV at every supply
    assert {k: figures[k] for k in ("vref_mv", "code", "err_mv", "v108_mv", "v120_mv", "v132_mv")} == pytest.approx(
        {"vref_mv": 480.0, "code": 23, "err_mv": 0.512, "v108_mv": 499.488, "v120_mv": 499.488, "v132_mv": 499.488})
    # settled (tau 20 us): no drift; a 1 mV ripple at the clock's frequency averages away over whole periods
    for name in ("vref", "v120", "v108", "v132"):
        assert abs(figures[f"{name}_drift_mv"]) < 1e-6
    assert figures["sim_ms"] == pytest.approx(8.1)
    assert "cpu_s" in figures
    names = [line.partition(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["vref_mv", "code", "err_mv", "v120_mv", "v108_mv", "v132_mv", "vref_drift_mv", "v120_drift_mv",
                     "v108_drift_mv", "v132_drift_mv", "vref_at_ms", "v120_at_ms", "v108_at_ms", "v132_at_ms", "sim_ms",
                     "cpu_s"]
    # settled readings: each window ends where the schedule puts it
    assert [figures[f"{name}_at_ms"] for name in ("vref", "v120", "v108", "v132")] == pytest.approx([2.7, 4.5, 6.3, 8.1])
    assert (folder / "live.log").is_file() and (folder / "live.dat").is_file()


@pytest.mark.parametrize("slope, worst", [(10.0, "v108_mv"), (-10.0, "v132_mv")])
def test_live_unequal_readings_in_both_orders(tmp_path, slope, worst):
    figures = figures_of(run_bench(tmp_path, FAKE_SLOPE=slope)[0])
    # 499.488 -+ 1.2 mV at the ends of the supply range: the worst is 1.712 mV either way
    assert figures["err_mv"] == pytest.approx(1.712)
    assert figures[worst] == pytest.approx(498.288)
    assert figures["v120_mv"] == pytest.approx(499.488)


def test_live_trims_down_from_above(tmp_path):
    # 520 mV: code 9 (498.888 mV); a swapped sign would give 23, a halved step 30 or 0
    figures = figures_of(run_bench(tmp_path, FAKE_V16=520)[0])
    assert figures["code"] == 9
    assert figures["err_mv"] == pytest.approx(1.112)
    assert figures["v120_mv"] == pytest.approx(498.888)


def test_live_code_16_kept_reads_the_next_25_periods(tmp_path):
    done, folder = run_bench(tmp_path, FAKE_V16=500.5)
    figures = figures_of(done)
    assert figures["code"] == 16 and figures["v120_mv"] == pytest.approx(500.5)
    # nothing to apply: the 1.2 V verification is the 25 periods after the first reading, then two supply steps
    assert figures["sim_ms"] == pytest.approx(2.7 + 0.125 + 1.8 + 1.8)
    commands = (folder / "live.cmd").read_text().splitlines()
    assert [line for line in commands if line.startswith("stop when")] == [
        "stop when time > 0.0027", "stop when time > 0.002825", "stop when time > 0.004625", "stop when time > 0.006425"]
    assert not any(line.startswith("alter @VT") and "0.002701" in line for line in commands)


def test_live_drift_is_printed_when_the_part_settles_slowly(tmp_path):
    # tau 1 ms, code 16 kept (500.5 mV), 10 mV/V: 1.8 ms after each supply step ~e^-1.8 of it is left, and the period
    # means still move by that / tau over the window's 120 us
    figures = figures_of(run_bench(tmp_path, FAKE_V16=500.5, FAKE_SLOPE=10, FAKE_TAU=1e-3)[0])
    assert figures["code"] == 16
    assert abs(figures["v120_drift_mv"]) < 1e-6
    assert -0.04 < figures["v108_drift_mv"] < -0.01           # falling to 499.3 mV, ~0.2 mV left
    assert 0.02 < figures["v132_drift_mv"] < 0.08             # rising to 501.7 mV, ~0.4 mV left
    assert 499.3 < figures["v108_mv"] < 499.3 + 0.3
    assert 501.7 - 0.6 < figures["v132_mv"] < 501.7 - 0.2


def test_live_reading_waits_until_settled(tmp_path):
    # the part wakes 100 mV low and comes back with 0.6 ms: at 2.7 ms its period means still rise ~0.25 mV over the
    # window, so the window moves on by 25 periods until the drift is at most 0.05 mV (~1 ms later: e^-1.6 per ms)
    done, folder = run_bench(tmp_path, FAKE_WAKE_MV=-100, FAKE_TAU=0.6e-3, FAKE_V16=500.5)
    figures = figures_of(done)
    assert 3.5 < figures["vref_at_ms"] < 4.0
    assert (figures["vref_at_ms"] - 2.7) / 0.125 == pytest.approx(round((figures["vref_at_ms"] - 2.7) / 0.125))
    assert 0 < figures["vref_drift_mv"] <= 0.05
    assert figures["code"] == 16 and 500.5 - 0.3 < figures["vref_mv"] < 500.5
    commands = (folder / "live.cmd").read_text().splitlines()
    stops = [float(line.split()[-1]) for line in commands if line.startswith("stop when")]
    assert stops[:3] == pytest.approx([2.7e-3, 2.825e-3, 2.95e-3])
    assert sum(line.startswith("wrdata") for line in commands) == len(stops)          # a reading at every stop


def test_live_reading_not_settled_is_taken_at_the_latest(tmp_path):
    # tau 5 ms: never settled; each reading is taken 1.25 ms late (the last whole step of 25 periods within 1.3 ms),
    # its drift printed
    figures = figures_of(run_bench(tmp_path, FAKE_WAKE_MV=-20, FAKE_TAU=5e-3, FAKE_V16=500.5)[0])
    assert figures["vref_at_ms"] == pytest.approx(2.7 + 1.25)
    assert figures["vref_drift_mv"] > 0.05


# ---- what the live bench writes and sends ----------------------------------------------------------------------

def test_live_deck_text(tmp_path):
    _, folder = run_bench(tmp_path)
    deck = (folder / "live.sp").read_text().splitlines()
    assert deck[0].startswith("* MEITRA live trim")
    assert deck[1] == f'.include "{CASES / "tester_trim_header.sp"}"'
    assert deck[2] == f'.include "{CASES / "tester_live_netlist.sp"}"'
    assert deck[-3:] == [".param vdd=1.2", ".param tcode=16", ".end"]
    assert deck.count(".end") == 1
    assert not any(line.split()[:1] == ["tran"] for line in deck)          # the bench runs the transient itself


def test_the_project_template_has_what_the_bench_alters():
    text = (ROOT / "benches" / "trim_live.sp").read_text()
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    names = {line.split()[0] for line in lines if line[0] in "VvRrXxIi"}
    assert {"VDD", "VEN", "VCLK", "VBRK", *trim_bench.TRIM_PINS} <= names
    for name in ("VDD", "VEN", *trim_bench.TRIM_PINS):
        source = next(line for line in lines if line.split()[0] == name)
        assert re.search(r"\bpwl\(0 0 50u \{vdd", source), source                  # the ramp that Pwl continues
    clock = next(line for line in lines if line.split()[0] == "VCLK")
    assert f"pulse({trim_bench.CLOCK_PULSE.format(vdd='{vdd}')})" in clock
    guard = next(line for line in lines if line.split()[0] == "VBRK")
    assert guard.split()[3:] == ["pulse(0", "0", "2.555u", "4.945u", "45n", "5n", "5u)"]
    control = text[text.index(".control"):text.index(".endc")]
    assert "set xtrtol=10" in control and "tran" not in control.replace("xtrtol", "")
    assert all(f"v(t{bit})" in control for bit in range(5)) and "v(vref)" in control and "v(vdd)" in control
    toml = (ROOT / "benches" / "long.toml").read_text()
    assert "python3 -m meitra.trim_bench benches/trim_live.sp docs/records/trim_steps_tt.csv" in toml


def test_live_commands(tmp_path):
    _, folder = run_bench(tmp_path)            # code 23 = 10111 after 10000: VT2, VT1 and VT0 rise at 2.701 ms
    commands = (folder / "live.cmd").read_text().splitlines()
    assert commands[:2] == ["set noaskquit", "source live.sp"]
    # TSTOP: the longest run, each of the four readings 1.3 ms late (2.7 + 3 x 1.8 + 4 x 1.3 ms)
    assert commands[3:5] == ["stop when time > 0.0027", "tran 1e-08 0.0133 0 5e-07"]
    assert commands.count("resume") == 3 and commands.count("delete all") == 3
    assert commands[-2:] == ["echo @@live_mark_9", "quit"]
    code_step = [line for line in commands if line.startswith("alter") and line.endswith("0.002702 1.2 ]")]
    assert code_step == [f"alter @{pin}[pwl] = [ 0 0 5e-05 0 0.002701 0 0.002702 1.2 ]" for pin in ("VT2", "VT1", "VT0")]
    # the supply steps at 4.5 and 6.3 ms: VDD, EN, the high pins (VT4 among them) and CLK's high level
    assert "alter @VDD[pwl] = [ 0 0 5e-05 1.2 0.004501 1.2 0.004502 1.08 ]" in commands
    assert "alter @VDD[pwl] = [ 0 0 5e-05 1.2 0.004501 1.2 0.004502 1.08 0.006301 1.08 0.006302 1.32 ]" in commands
    assert "alter @VT4[pwl] = [ 0 0 5e-05 1.2 0.004501 1.2 0.004502 1.08 0.006301 1.08 0.006302 1.32 ]" in commands
    assert not any(line.startswith("alter @VT3") for line in commands)
    assert "alter @VCLK[pulse] = [ 0 1.08 2.5u 5n 5n 45n 5u ]" in commands
    assert "alter @VCLK[pulse] = [ 0 1.32 2.5u 5n 5n 45n 5u ]" in commands
    # each change: its alters, delete all, the next stop (none at the end), resume; a reading after each stop
    step = commands.index("alter @VDD[pwl] = [ 0 0 5e-05 1.2 0.004501 1.2 0.004502 1.08 ]")
    after = commands[step:]
    assert after[after.index("delete all"):after.index("delete all") + 3] == ["delete all", "stop when time > 0.0063",
                                                                             "resume"]
    last = len(commands) - 1 - commands[::-1].index("delete all")
    assert commands[last + 1:last + 3] == ["stop when time > 0.0081", "resume"]
    assert sum(line.startswith("wrdata live.dat v(vref) v(vdd) v(t4) v(t3) v(t2) v(t1) v(t0)") for line in commands) == 4


# ---- faults of the live run ------------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, words", [
    ("error", "fake failure"),
    ("timestep", "timestep too small"),
    ("short", "before"),
    ("exit", "ngspice ended"),
    ("garbled", "not a row of numbers"),
    ("missing", "cannot read"),
    ("nan", "not finite"),
    ("late", "too late"),
    ("notime", "garbled time"),
])
@pytest.mark.parametrize("at", [1, 3, 4])
def test_live_faults_fail(tmp_path, mode, words, at):
    assert_failed(run_bench(tmp_path, FAKE_MODE=mode, FAKE_AT=at)[0], words)


def test_live_error_at_source_fails(tmp_path):
    assert_failed(run_bench(tmp_path, FAKE_MODE="error", FAKE_AT=0)[0], "unknown subckt")


def test_live_pins_or_supply_not_applied_fail(tmp_path):
    assert_failed(run_bench(tmp_path, FAKE_MODE="pins")[0], "does not read code 23")
    assert_failed(run_bench(tmp_path, FAKE_MODE="supply")[0], "v(vdd) is not 1.08 V")


def test_live_run_past_its_time_fails(tmp_path):
    done, _ = run_bench(tmp_path, FAKE_MODE="hang", FAKE_AT=2, MEITRA_NGSPICE_TIMEOUT=3)
    assert_failed(done, "ran past 3 s")


def test_live_implausible_reading_fails(tmp_path):
    assert_failed(run_bench(tmp_path, FAKE_V16=0.48)[0], "implausible")     # volts printed as mV


def test_live_environment_and_arguments_fail(tmp_path):
    assert_failed(run_bench(tmp_path, SIGNOFF_HEADER=None)[0], "SIGNOFF_HEADER")
    assert_failed(run_bench(tmp_path, SIGNOFF_NETLIST=tmp_path / "none.sp")[0], "SIGNOFF_NETLIST")
    assert_failed(run_bench(tmp_path, SIGNOFF_DIR=tmp_path / "none")[0], "SIGNOFF_DIR")
    assert_failed(run_bench(tmp_path, MEITRA_NGSPICE=tmp_path / "no-such-ngspice")[0], "cannot run")
    assert_failed(run_bench(tmp_path, MEITRA_NGSPICE_TIMEOUT="soon")[0], "not a number")
    bad_table = tmp_path / "bad.csv"
    bad_table.write_text("code,ratio\n16,1.0\n")
    assert_failed(run_bench(tmp_path, table=bad_table)[0], "lacks codes")
    done = subprocess.run([sys.executable, "-m", "meitra.trim_bench"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=60)
    assert_failed(done, "usage")


# ---- the live bench with real ngspice (a stand-in circuit) -----------------------------------------------------

def test_live_real_ngspice(tmp_path):
    done, folder = run_bench(tmp_path, fake=False)
    figures = figures_of(done)
    # tests/cases/tester_live_netlist.sp: 480 mV x (1 + 0.0058 (code - 16)) + 10 mV/V x (vdd - 1.2), 20 us
    assert figures["vref_mv"] == pytest.approx(480.0, abs=1e-4)
    assert figures["code"] == 23
    assert figures["v120_mv"] == pytest.approx(499.488, abs=1e-4)
    assert figures["v108_mv"] == pytest.approx(498.288, abs=1e-4)
    assert figures["v132_mv"] == pytest.approx(500.688, abs=1e-4)
    assert figures["err_mv"] == pytest.approx(1.712, abs=1e-4)
    assert all(abs(figures[f"{name}_drift_mv"]) < 1e-4 for name in ("vref", "v120", "v108", "v132"))
    # the whole transient in the last file: the supply and a pin that the code raised, as ngspice applied them
    data = live.wave.load(folder / "live.dat")
    at = lambda name, t: float(np.interp(t, data["time"], data[name]))
    assert [at("v(vdd)", t) for t in (2.6e-3, 4.4e-3, 6.2e-3, 8.0e-3)] == pytest.approx([1.2, 1.2, 1.08, 1.32], abs=1e-6)
    assert [at("v(t2)", t) for t in (2.6e-3, 4.4e-3, 6.2e-3, 8.0e-3)] == pytest.approx([0, 1.2, 1.08, 1.32], abs=1e-6)
    assert at("v(vdd)", 4.5015e-3) == pytest.approx(1.14, abs=1e-3)          # halfway down its 1 us edge
    log = (folder / "live.log").read_text()
    assert log.count("condition met: stop") == 4 and "No. of Data Rows" not in log     # paused at 8.1 ms, then quit


# ---- meitra.live's parts -----------------------------------------------------------------------------------------

def test_window_reading_known_answer():
    # tests/cases/live_reading.dat: v(vref) = 512.34 mV + 0.5 V/s x (t - 2.6375 ms) + a triangle of +-0.8 mV a period
    # (zero mean), unevenly sampled from 2.5 ms, 3 mV higher before 2.575 ms, one sample past 2.7 ms; code 16 at 1.2 V
    value, drift = live.window_reading(CASES / "live_reading.dat", 2.7e-3, vdd=1.2, pins=PINS, code=16)
    assert value == pytest.approx(512.34, abs=1e-9)
    assert drift == pytest.approx(0.5 * 120e-6 * 1e3, abs=1e-9)     # 0.06 mV from the first period's mean to the last
    # the tester's code from it (the tt step table): 512.34 x 0.97710 = 500.61 mV at code 12; a swapped sign or a step
    # taken twice would land far from 12
    table = tester.load_step_table(ROOT / "docs" / "records" / "trim_steps_tt.csv")
    assert tester.choose_code(value, table) == 12


@pytest.mark.parametrize("kwargs, words", [
    ({"vdd": 1.08}, "v(vdd) is not 1.08"),
    ({"vdd": 1.2, "pins": PINS, "code": 12}, "does not read code 12"),
    ({"vdd": 1.2, "pins": PINS, "code": 0}, "v(t4) does not read code 0"),
    ({"vdd": 1.2, "pins": ("v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(tx)"), "code": 16}, "no column v(tx)"),
])
def test_window_reading_checks_supply_and_pins(kwargs, words):
    with pytest.raises(tester.TesterError, match=re.escape(words)):
        live.window_reading(CASES / "live_reading.dat", 2.7e-3, **kwargs)


@pytest.mark.parametrize("t_end", [2.71e-3, 2.62e-3])
def test_window_reading_window_must_lie_in_the_data(t_end):
    with pytest.raises(tester.TesterError, match="outside the data"):
        live.window_reading(CASES / "live_reading.dat", t_end)


def test_window_reading_takes_its_own_window_only():
    # ending at 2.625 ms (window from 2.5 ms): the drift's -0.0375 mV at the window's middle, 74.2 of its 125 us in the
    # earlier setting, 3 mV higher, up to that setting's last sample (2.5742 ms), and the ramp from there to 2.575 ms
    value, _ = live.window_reading(CASES / "live_reading.dat", 2.625e-3)
    assert value == pytest.approx(512.34 - 0.0375 + 3 * 74.2 / 125 + 1.5 * 0.8 / 125, abs=1e-9)


def test_window_reading_of_bad_files(tmp_path):
    with pytest.raises(tester.TesterError, match="cannot read"):
        live.window_reading(tmp_path / "none.dat", 2.7e-3)
    lines = (CASES / "live_reading.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(tester.TesterError):
        live.window_reading(tmp_path / "short.dat", 2.7e-3)
    (tmp_path / "novref.dat").write_text("\n".join(line.replace("v(vref)", "v(out)  ") for line in lines) + "\n")
    with pytest.raises(tester.TesterError, match="no column v\\(vref\\)"):
        live.window_reading(tmp_path / "novref.dat", 2.7e-3)


def test_pwl_moves_by_edges_after_the_stop():
    pin = live.Pwl("VT3", [(0, 0), (50e-6, 0)])
    assert pin.move(2.7e-3, 0.0) is None
    assert pin.move(2.7e-3, 1.2) == "alter @VT3[pwl] = [ 0 0 5e-05 0 0.002701 0 0.002702 1.2 ]"
    assert pin.level == 1.2
    assert pin.move(4.5e-3, 1.08).endswith("0.002702 1.2 0.004501 1.2 0.004502 1.08 ]")
    with pytest.raises(tester.TesterError, match="precede"):
        pin.move(4.0e-3, 0.0)
    with pytest.raises(tester.TesterError, match="increase"):
        live.Pwl("VX", [(0, 0), (0, 1)])


def test_bits_most_significant_first():
    assert trim_bench.bits(23) == [1, 0, 1, 1, 1]
    assert trim_bench.bits(16) == [1, 0, 0, 0, 0]
    assert trim_bench.bits(1) == [0, 0, 0, 0, 1]
    with pytest.raises(tester.TesterError):
        trim_bench.bits(32)


def test_check_output():
    live.check_output("Warning: x\nerror_count = 0\nngspice 3 -> echo error\n")
    for bad in ("Error: no such vector", "doAnalyses: TRAN:  Timestep too small; time = 1", "x = failed"):
        with pytest.raises(tester.TesterError):
            live.check_output(f"Note: a\n{bad}\n")


def test_session_refuses_tmax_above_the_edge_delay(tmp_path):
    with pytest.raises(tester.TesterError, match="TMAX"):
        live.Session([sys.executable, str(FAKE_LIVE)], tmp_path, "x.sp", (1e-8, 1e-3, 2e-6), 10)


# ---- the batch runner (the tempco bench's readings) with a fake ngspice -b ---------------------------------------

def run_batch(tmp_path, monkeypatch, fake=True, **env_changes):
    """The tester procedure through trim_bench.make_measure (one deck and one `ngspice -b` a reading), as the tempco
    bench reads: TrimResult, or the TesterError it raised."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if fake:
        env_changes.setdefault("MEITRA_NGSPICE", f"{sys.executable} {FAKE}")
    env = clean_env(folder, **{"SIGNOFF_NETLIST": CASES / "tester_trim_netlist.sp", **env_changes})
    for key in list(os.environ):
        if key.startswith(("FAKE_", "MEITRA_", "SIGNOFF_")):
            monkeypatch.delenv(key)
    for key, value in env.items():
        monkeypatch.setenv(key, value)
    table = tester.load_step_table(write_table(tmp_path / "steps.csv"))
    try:
        return tester.run(trim_bench.make_measure(CASES / "tester_trim_point.sp"), table, 500.0, (1.08, 1.2, 1.32),
                          1.2), folder
    except tester.TesterError as error:
        return error, folder


def test_batch_good_run(tmp_path, monkeypatch):
    result, folder = run_batch(tmp_path, monkeypatch)
    # 500 / 480 = 1 + 0.0058 x 7.18: code 23 reads 480 x 1.0406 = 499.488 mV
    assert (result.v16_mv, result.code) == (pytest.approx(480.0), 23)
    assert result.err_mv == pytest.approx(0.512)
    assert result.readings == pytest.approx({1.08: 499.488, 1.2: 499.488, 1.32: 499.488})
    assert (folder / "calls.txt").read_text().split("\n")[:4] == ["16 1.2", "23 1.08", "23 1.2", "23 1.32"]
    deck = (folder / "point_23_1.32.sp").read_text().splitlines()
    assert deck[0].startswith("* MEITRA trim point")
    assert deck[1] == f'.include "{CASES / "tester_trim_header.sp"}"'
    assert deck[2] == f'.include "{CASES / "tester_trim_netlist.sp"}"'
    assert deck[-3:] == [".param vdd=1.32", ".param tcode=23", ".end"]
    assert ".endc" in deck and deck.count(".end") == 1
    assert (folder / "point_16_1.2.log").is_file()


@pytest.mark.parametrize("mode, words", [
    ("garbled", "garbled"),
    ("missing", "no vref_mv"),
    ("error", "unknown subckt"),
    ("timestep", "timestep too small"),
    ("failed", "measure failed"),
    ("exit", "exited with 1"),
    ("nan", "not finite"),
    ("twice", "different values"),
])
@pytest.mark.parametrize("at", [None, "23:1.32"])
def test_batch_faults_fail(tmp_path, monkeypatch, mode, words, at):
    error, _ = run_batch(tmp_path, monkeypatch, FAKE_MODE=mode, FAKE_AT=at)
    assert isinstance(error, tester.TesterError) and words in str(error).lower(), error
    if at:
        assert "point_23_1.32" in str(error)


def test_batch_environment_fails(tmp_path, monkeypatch):
    for changes, words in [({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER"), ({"SIGNOFF_DIR": tmp_path / "none"}, "SIGNOFF_DIR"),
                           ({"MEITRA_NGSPICE": tmp_path / "no-such-ngspice"}, "cannot run")]:
        error, _ = run_batch(tmp_path, monkeypatch, **changes)
        assert isinstance(error, tester.TesterError) and words in str(error), error


def test_batch_real_ngspice(tmp_path, monkeypatch):
    result, _ = run_batch(tmp_path, monkeypatch, fake=False)
    # V(vref) = (48 uA + vdd / 10 Mohm) x (R || 10 Mohm), R = 10 k x (1 + 0.0058 (tcode - 16))
    def vref(code, vdd):
        r = 10e3 * (1 + 0.0058 * (code - 16))
        return (48e-6 + vdd / 10e6) * (r * 10e6 / (r + 10e6)) * 1e3
    assert result.v16_mv == pytest.approx(vref(16, 1.2), abs=1e-3)
    assert result.code == 23
    for vdd in (1.08, 1.2, 1.32):
        assert result.readings[vdd] == pytest.approx(vref(23, vdd), abs=1e-3)


# ---- the parts -------------------------------------------------------------------------

def test_deck_text_keeps_ends_and_endc():
    template = "* title\n.subckt a x\nR1 x 0 1k\n.ends a\n.control\nop\n.endc\n  .END  \n"
    text = trim_bench.deck_text(template, Path("/h.sp"), Path("/n.sp"), 7, 1.08)
    assert text.splitlines() == ["* title", '.include "/h.sp"', '.include "/n.sp"', ".subckt a x", "R1 x 0 1k",
                                 ".ends a", ".control", "op", ".endc", ".param vdd=1.08", ".param tcode=7", ".end"]
    with pytest.raises(trim_bench.TesterError):
        trim_bench.deck_text("", Path("/h.sp"), Path("/n.sp"), 7, 1.08)


@pytest.mark.parametrize("output", [
    "vref_mv = 500.5\n",
    "Circuit: x\n  vref_mv   =  5.005000e+02 \nNote: done\n",
    "vref_mv = 500.5\nvref_mv = 500.5\n",
    "Warning: something\nerror_count = 0\nvref_mv = 500.5\n",
])
def test_read_vref_good(output):
    assert trim_bench.read_vref(output) == pytest.approx(500.5)


@pytest.mark.parametrize("output", [
    "",
    "vref = 500.5\n",
    "vref_mv = \n",
    "vref_mv = 5oo\n",
    "vref_mv = 500.5\nError: no such vector\n",
    "error: something\nvref_mv = 500.5\n",
    "Timestep too small\nvref_mv = 500.5\n",
    "vavg = failed\nvref_mv = 500.5\n",
    " meas tran vavg avg v(vref) from=1u to=2u failed!\nvref_mv = 500.5\n",
    "vref_mv = 500.5\nvref_mv = 501.5\n",
    "vref_mv = 0.5005\n",
    "vref_mv = inf\n",
])
def test_read_vref_bad(output):
    with pytest.raises(trim_bench.TesterError):
        trim_bench.read_vref(output)


def test_project_files_are_inlined_with_root(tmp_path):
    from meitra.trim_bench import with_project_files
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "a.inc").write_text(".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    text = with_project_files("title\n.include $ROOT/sub/a.inc\n.include /elsewhere/b.lib\n", root=tmp_path)
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in text
    assert "$ROOT" not in text
    assert ".include /elsewhere/b.lib" in text          # files outside the project are left to ngspice
    assert text.splitlines()[0] == "title"


def test_a_missing_project_file_fails(tmp_path):
    from meitra.trim_bench import with_project_files
    with pytest.raises(tester.TesterError, match="cannot be read"):
        with_project_files("title\n.include $ROOT/nothing.inc\n", root=tmp_path)


def test_cosimulation_files_are_linked_into_the_run_folder(tmp_path):
    # ngspice lowers the case of a sim_args path: a project under a folder with capitals would lose its sequencer
    from meitra.trim_bench import with_project_files
    root = tmp_path / "Project"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Seq.vvp").write_text("compiled\n")
    run = tmp_path / "run"
    run.mkdir()
    template = 'title\n.model m d_cosim simulation="ivlng" sim_args=["$ROOT/build/Seq.vvp"]\n'
    text = with_project_files(template, root=root, folder=run)
    assert '.model m d_cosim simulation="ivlng" sim_args=["./cosim0.vvp"]' in text.splitlines()
    assert (run / "cosim0.vvp").resolve() == root / "build" / "Seq.vvp"
    assert with_project_files(template, root=root, folder=run) == text       # a second deck in the folder: same link
    (root / "build" / "Seq.vvp").unlink()
    with pytest.raises(trim_bench.TesterError, match="does not exist"):
        with_project_files(template, root=root, folder=run)
