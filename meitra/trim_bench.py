"""The command bench `trim`: the tester procedure on one part, in one live ngspice run.

    python3 -m meitra.trim_bench benches/trim_live.sp docs/records/trim_steps_tt.csv

Environment: SIGNOFF_HEADER (models and `.param vdd=...`), SIGNOFF_NETLIST
(subcircuits), SIGNOFF_DIR (the folder to work in); MEITRA_NGSPICE replaces
the `ngspice` command (split as a shell would; default `ngspice`) and
MEITRA_NGSPICE_TIMEOUT the live run's time limit in seconds (default 3600;
the batch runner's, a deck: 1800).

The part is one transient (meitra.live: `ngspice -p`, stopped, altered and
resumed from here), its deck $SIGNOFF_DIR/live.sp: the template's title line,
`.include` of the header and the netlist, the rest of the template less its
`.end`, then `.param vdd=1.2` and `.param tcode=16` and `.end`. The tester
procedure (meitra.tester.run, specification section 7) asks for readings:

  1. code 16, 1.2 V: the macro wakes from zero (VDD, EN and the trim pins ramp
     in 50 us) and the reading is the window that ends at WAKE (2.7 ms, as the
     steady bench's) once settled; the code is chosen from it and the step table;
  2. that code, 1.2 V: the trim pins' sources step to the code (1 us edges) and
     the reading is the window that ends SETTLE later;
  3. 1.08 V, then 4. 1.32 V: VDD, EN, the high trim pins and CLK's high level
     step to the supply (1 us edges, CLK's from its next pulse), each reading
     the window that ends SETTLE later.

A reading is the mean of the period means of v(vref) over the 25 whole clock
periods that end at its stop (meitra.live.window_reading), with the drift of
those period means over the window; a reading with nothing changed before it
(code 16 chosen) is the 25 periods that follow. A reading whose drift exceeds
SETTLED_MV is not settled yet: its window moves on by 25 periods until it is,
for at most MORE_MAX. Each window is checked for the supply and the trim pins
that were asked for.

Prints vref_mv (code 16 at 1.2 V), code, err_mv, v120_mv, v108_mv, v132_mv,
the drift of each (vref_drift_mv, v120_drift_mv, ...), where each window ended
(vref_at_ms, ...), sim_ms (the transient's length) and cpu_s (ngspice's CPU
time). Any failure prints `error: <reason>` and exits 1.

The batch runner (make_runner, make_measure, deck_text, read_vref: one deck
and one `ngspice -b` a reading) serves the tempco bench.
"""

import os
import re
import resource
import shlex
import subprocess
import sys
from pathlib import Path

from meitra import live, tester
from meitra.tester import TesterError

VERIFY_VDDS = (1.2, 1.08, 1.32)   # the order of the verification: the trim supply first, then the range's ends
TRIM_VDD = 1.2
TRIM_CODE = tester.MID_CODE
TARGET_MV = 500.0

WAKE = 2.7e-3      # s: the first reading's window ends here, as the steady bench's (READY at ~1.5 ms)
SETTLE = 1.8e-3    # s from a change to its reading's end: the line bench's plateau, six time constants of V_ref's
                   # return after a supply step at slow, nine at tt (design notes, "The line bench measured the
                   # settling after each step, not the line"): the 1.08 -> 1.32 V step's first ~60 mV come back
                   # to ~10 uV at tt; a code step (the trim reach, +-40 mV) moves V_ref less
SETTLED_MV = 0.05  # mV: a reading counts as settled when its period means drift by no more over the window (0.4 mV
                   # a ms: the specification's wake row calls a run settled when its period means stay within
                   # +-0.05 %, +-0.25 mV, over 0.5 ms); until then the window moves on by 25 periods at a time ...
MORE_MAX = 1.3e-3  # ... for at most this long (the first reading then ends at 4 ms, 1 ms past the wake row's limit),
                   # after which the reading is taken as it is, its drift printed
TSTOP = WAKE + 3 * SETTLE + 4 * MORE_MAX   # the longest run: a code step and two supply steps, each reading late
TRAN = (10e-9, TSTOP, 0.5e-6)   # TSTEP, TSTOP, TMAX as every whole-macro bench (record docs/records/tolerance.txt)
TRIM_PINS = ("VT4", "VT3", "VT2", "VT1", "VT0")    # the deck's trim pin sources, most significant first
FOLLOW_VDD = ("VDD", "VEN")                          # the deck's sources at the supply's level
SAVED_PINS = ("v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)")
CLOCK = "VCLK"
CLOCK_PULSE = "0 {vdd} 2.5u 5n 5n 45n 5u"          # the deck's CLK source, its high level at the supply
RAMP = 50e-6       # s, the deck's wake ramp of VDD, EN and the trim pins

_VREF = re.compile(r"^\s*vref_mv\s*=\s*(\S*)", re.I)


def _environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise TesterError(f"{name} is not set")
    path = Path(value).resolve()
    if not path.exists():
        raise TesterError(f"{name} names {value}, which does not exist")
    return path


ROOT = Path(__file__).resolve().parent.parent


def with_project_files(template, root=ROOT, folder=None):
    """The template with $ROOT replaced by the project's folder, and each `.include $ROOT/...` line replaced by that
    file's text (with $ROOT replaced in it too), since ngspice expands no variables in paths. A named file that does
    not exist is an error.

    With `folder` (the run's), each project file named in an `sim_args=["..."]` (the co-simulated sequencer's
    compiled model) is linked there as cosim<N>.<suffix> and named by that relative path: ngspice lowers the case
    of a path in sim_args, so a project under a folder with capitals would run without its sequencer (Icarus:
    "Unable to open input file"; design notes). The links lie in the run folder, where ngspice runs."""
    out = []
    for line in template.replace("$ROOT", str(root)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].strip('"').startswith(str(root) + "/"):
            path = Path(words[1].strip('"'))
            try:
                text = path.read_text()
            except OSError as error:
                raise TesterError(f"the template includes {path}, which cannot be read: {error.strerror or error}") from None
            out += [f"* from {path.relative_to(root)}", *text.replace("$ROOT", str(root)).splitlines()]
        else:
            out.append(line)
    text = "\n".join(out) + "\n"
    if folder is not None:
        text = _linked_model_files(text, root, Path(folder))
    return text


_SIM_ARGS = re.compile(r'(?im)^(\.model\s.*\bsim_args\s*=\s*\[\s*")([^"]+)(")')


def _linked_model_files(text, root, folder):
    """The text with each sim_args file under `root` linked into `folder` and named ./cosim<N><suffix> (lower case)."""
    count = 0

    def link(match):
        nonlocal count
        path = Path(match[2])
        if not str(path).startswith(str(root) + "/"):
            return match[0]
        if not path.is_file():
            raise TesterError(f"the template's co-simulation names {path}, which does not exist (make it first)")
        place = folder / f"cosim{count}{path.suffix.lower()}"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(path)
        return f"{match[1]}./{place.name}{match[3]}"

    return _SIM_ARGS.sub(link, text)


def deck_text(template, header, netlist, code, vdd, extra=()):
    """The deck of one point (see the module's description); `extra` lines go after the .param lines."""
    lines = template.splitlines()
    if not lines or not lines[0].strip():
        raise TesterError("the template has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body,
                      f".param vdd={vdd:g}", f".param tcode={code:d}", *extra, ".end"]) + "\n"


def read_vref(output, what="ngspice"):
    """The value of the lines `vref_mv = <number>` in an ngspice output, after checking it for errors."""
    live.check_output(output, what)
    values = []
    for line in output.splitlines():
        found = _VREF.match(line)
        if found:
            try:
                values.append(float(found[1]))
            except ValueError:
                raise TesterError(f"{what}: garbled vref_mv line: {line.strip()[:200]}") from None
    if not values:
        raise TesterError(f"{what}: printed no vref_mv")
    if len(set(values)) > 1:
        raise TesterError(f"{what}: printed different values of vref_mv: {values}")
    return tester.reading(values[0], f"{what}: vref_mv")


def ngspice_command():
    """The ngspice command as a list: $MEITRA_NGSPICE split as a shell would, or ngspice."""
    command = shlex.split(os.environ.get("MEITRA_NGSPICE", "ngspice"))
    if not command:
        raise TesterError("MEITRA_NGSPICE is empty")
    return command


def ngspice_timeout(default):
    """MEITRA_NGSPICE_TIMEOUT in seconds, or the caller's default when it is not set."""
    try:
        return float(os.environ.get("MEITRA_NGSPICE_TIMEOUT", str(default)))
    except ValueError:
        raise TesterError("MEITRA_NGSPICE_TIMEOUT is not a number") from None


def _run_inputs(template_path):
    """(header, netlist, folder, template): the files signoff names in the environment and the template's text."""
    header = _environment_file("SIGNOFF_HEADER")
    netlist = _environment_file("SIGNOFF_NETLIST")
    folder = _environment_file("SIGNOFF_DIR")
    if not folder.is_dir():
        raise TesterError(f"SIGNOFF_DIR {folder} is not a folder")
    try:
        template = Path(template_path).read_text()
    except OSError as error:
        raise TesterError(f"cannot read the template {template_path}: {error.strerror or error}") from None
    return header, netlist, folder, template


def make_runner(template_path):
    """(template, header, netlist, run): `run(name, text)` writes $SIGNOFF_DIR/<name>.sp, runs it by ngspice there,
    keeps its output as <name>.log and returns the printed vref_mv; the template with the project's files inlined."""
    header, netlist, folder, template = _run_inputs(template_path)
    template = with_project_files(template, folder=folder)
    command = ngspice_command()
    timeout = ngspice_timeout(1800)

    def run(name, text):
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        try:
            done = subprocess.run([*command, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise TesterError(f"cannot run {command[0]}") from None
        except subprocess.TimeoutExpired:
            raise TesterError(f"{name}: ngspice ran past {timeout:g} s") from None
        output = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(output)
        if done.returncode != 0:
            raise TesterError(f"{name}: ngspice exited with {done.returncode}")
        return read_vref(output, name)

    return template, header, netlist, run


def make_measure(template_path):
    """measure(code, vdd) -> mV, each call writing and running one deck in $SIGNOFF_DIR."""
    template, header, netlist, run = make_runner(template_path)

    def measure(code, vdd):
        return run(f"point_{code:d}_{vdd:g}", deck_text(template, header, netlist, code, vdd))

    return measure


def bits(code):
    """The code's five bits, most significant first."""
    if not 0 <= code < tester.CODES:
        raise TesterError(f"code {code} outside 0..{tester.CODES - 1}")
    return [(code >> bit) & 1 for bit in range(len(TRIM_PINS) - 1, -1, -1)]


class LiveTrim:
    """The tester's hands on one live run: measure(code, vdd) applies the code and the supply to the deck's
    sources at the present stop, runs on until the reading's window ends, and returns the reading (mV).
    readings: [(code, vdd, mV, drift mV, the window's end in s)] in order."""

    def __init__(self, session):
        self.session = session
        self.code = TRIM_CODE
        self.vdd = TRIM_VDD
        self.t = 0.0
        self.supply = [live.Pwl(name, [(0, 0), (RAMP, TRIM_VDD)]) for name in FOLLOW_VDD]
        self.pins = [live.Pwl(name, [(0, 0), (RAMP, TRIM_VDD * bit)])
                     for name, bit in zip(TRIM_PINS, bits(TRIM_CODE))]
        self.readings = []

    def changes(self, code, vdd):
        """The `alter` lines that take the sources from the present code and supply to these, at the present stop."""
        lines = [source.move(self.t, vdd) for source in self.supply]
        lines += [pin.move(self.t, vdd * bit) for pin, bit in zip(self.pins, bits(code))]
        if vdd != self.vdd:
            lines.append(f"alter @{CLOCK}[pulse] = [ {CLOCK_PULSE.format(vdd=live.number(vdd))} ]")
        return [line for line in lines if line]

    def measure(self, code, vdd):
        code = int(code)
        vdd = float(vdd)
        if not self.readings:
            if (code, vdd) != (TRIM_CODE, TRIM_VDD):
                raise TesterError(f"the run wakes at code {TRIM_CODE} and {TRIM_VDD:g} V, not {code} and {vdd:g} V")
            end = WAKE
        else:
            lines = self.changes(code, vdd)
            for line in lines:
                self.session.send(line)
            end = self.t + (SETTLE if lines else live.PERIODS * live.PERIOD)
        self.code, self.vdd = code, vdd
        latest = end + MORE_MAX
        while True:
            self.session.run_to(end)
            self.t = end
            path = self.session.write_data("live.dat", ["v(vref)", "v(vdd)", *SAVED_PINS])
            value, drift = live.window_reading(path, end, vdd=vdd, pins=SAVED_PINS, code=code)
            more = end + live.PERIODS * live.PERIOD
            if abs(drift) <= SETTLED_MV or more > latest * (1 + 1e-12):
                break
            end = more
        self.readings.append((code, vdd, value, drift, end))
        return value


def run_live(template_path, table):
    """The tester procedure on one live run of the template (see the module's description): (TrimResult, LiveTrim,
    CPU s of ngspice)."""
    header, netlist, folder, template = _run_inputs(template_path)
    (folder / "live.sp").write_text(deck_text(with_project_files(template, folder=folder), header, netlist, TRIM_CODE, TRIM_VDD))
    timeout = ngspice_timeout(3600)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with live.Session(ngspice_command(), folder, "live.sp", TRAN, timeout) as session:
        trim = LiveTrim(session)
        result = tester.run(trim.measure, table, TARGET_MV, VERIFY_VDDS, TRIM_VDD)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, trim, cpu


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 2:
            raise TesterError("usage: python3 -m meitra.trim_bench TEMPLATE.sp STEP_TABLE.csv")
        table = tester.load_step_table(argv[1])
        result, trim, cpu = run_live(argv[0], table)
    except TesterError as error:
        print(f"error: {error}")
        return 1
    print(f"vref_mv = {result.v16_mv:.6f}")
    print(f"code = {result.code:d}")
    print(f"err_mv = {result.err_mv:.6f}")
    for vdd, value in result.readings.items():
        print(f"v{round(vdd * 100):d}_mv = {value:.6f}")
    names = ["vref"] + [f"v{round(vdd * 100):d}" for vdd in result.readings]
    for name, (_, _, _, drift, _) in zip(names, trim.readings):
        print(f"{name}_drift_mv = {drift:.6f}")
    for name, (_, _, _, _, end) in zip(names, trim.readings):
        print(f"{name}_at_ms = {end * 1e3:.6f}")
    print(f"sim_ms = {trim.t * 1e3:.6f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
