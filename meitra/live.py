"""One live ngspice transient, driven step by step from Python (ngspice's pipe mode, `ngspice -p`).

The bench writes its deck, and Session starts `ngspice -p` in the run folder and `source`s it; the deck's own
.control block sets the solver and the saved vectors but runs no analysis. Then:

    run_to(T)       the first time `stop when time > T` and `tran TSTEP TSTOP 0 TMAX`; afterwards `delete all`,
                    `stop when time > T`, `resume` (without `delete all` the old stop fires again at once). With
                    T at TSTOP no stop is set and the transient runs to its end. Returns the time reached, which
                    must be T or a little more (ngspice stops at the first accepted point past T).
    send(line)      any command between the steps, e.g. the `alter` lines of Pwl.move: a source's waveform is
                    changed for the rest of the same transient, whose state (and mismatch sample) it keeps.
    write_data()    `wrdata` of named vectors, for a reading over a window that has just ended.

After each command group Session echoes a marker and reads ngspice's output up to it; any line that ngspice marks
as an error ("Error ...", "Timestep too small", a failed measure) ends the session with TesterError. The whole
transcript is kept as <name>.log, the commands sent as <name>.cmd, beside the deck.

Pwl keeps one source's corner list from t = 0: a change at a stop at time T becomes an edge of EDGE seconds that
starts EDGE_DELAY after T (so that it lies after the point where ngspice paused, at most TMAX past T), and the
`alter @SOURCE[pwl] = [ ... ]` line repeats the whole list.

window_reading() is the figure of one reading: the mean of the period means of v(vref) over the PERIODS whole clock
periods that end at T (as the steady bench's vref_mv), and the drift of those period means over the window (the
least-squares line's rise from the window's start to its end), which says how settled the reading was.
"""

import math
import os
import re
import select
import signal
import subprocess
import time
from pathlib import Path

import numpy as np

from meitra import meas, wave
from meitra.tester import TesterError

PERIOD = meas.PERIOD    # s, the clock period (CLK: 50 ns high every 5 us)
PERIODS = 25            # whole periods a reading averages (the steady bench's window)
EDGE_DELAY = 1e-6       # s, from the stop at T to the start of a change's edge (> TMAX, the farthest ngspice pauses)
EDGE = 1e-6             # s, a change's edge (the supply: the specification's 1 us edges)

_ERROR_LINE = re.compile(r"^\s*error(:|\b(?!\s*=))", re.I)
_FAILED = re.compile(r"^\s*\.?meas(ure)?\s.*\bfailed!|^\s*\w+\s*=\s*failed\s*$", re.I)
_NOW = re.compile(r"^\s*live_now\s*=\s*(\S+)\s*$")


def check_output(output, what="ngspice"):
    """TesterError for the first line of an ngspice output that reports an error, a stop or a failed measure."""
    for line in output.splitlines():
        if _ERROR_LINE.match(line) or "timestep too small" in line.lower():
            raise TesterError(f"{what}: {line.strip()[:200]}")
        if _FAILED.match(line):
            raise TesterError(f"{what}: a measure failed: {line.strip()[:200]}")


def number(value):
    """A number as ngspice reads it, exact enough for times on a 1 ns grid over seconds."""
    return f"{float(value):.12g}"


class Pwl:
    """The corner list of one pwl source (name as in the deck) from t = 0, and its `alter` line."""

    def __init__(self, name, points):
        self.name = name
        self.points = [(float(t), float(v)) for t, v in points]
        times = [t for t, _ in self.points]
        if not self.points or times != sorted(times) or len(set(times)) != len(times):
            raise TesterError(f"source {name}: the corner times must increase")

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, t_stop, value):
        """The `alter` line that takes the source from its level to `value` by an edge of EDGE starting EDGE_DELAY
        after t_stop; None when it is at `value` already."""
        value = float(value)
        if value == self.level:
            return None
        start = t_stop + EDGE_DELAY
        if start <= self.points[-1][0]:
            raise TesterError(f"source {self.name}: a change at {start:g} s would precede its last corner")
        self.points += [(start, self.level), (start + EDGE, value)]
        return self.alter()

    def alter(self):
        values = " ".join(f"{number(t)} {number(v)}" for t, v in self.points)
        return f"alter @{self.name}[pwl] = [ {values} ]"


class Session:
    """One `ngspice -p` process in `folder` with `deck` sourced; see the module's description."""

    def __init__(self, command, folder, deck, tran, timeout, name="live"):
        """command: the ngspice command as a list; tran: (TSTEP, TSTOP, TMAX) in s; timeout: s for the whole run."""
        self.folder = Path(folder)
        self.deck = deck
        self.tstep, self.tstop, self.tmax = (float(x) for x in tran)
        if self.tmax >= EDGE_DELAY:
            raise TesterError(f"TMAX {self.tmax:g} s must be below EDGE_DELAY {EDGE_DELAY:g} s")
        self.deadline = time.monotonic() + timeout
        self.timeout = timeout
        self.name = name
        self.log = open(self.folder / f"{name}.log", "w")
        self.cmd = open(self.folder / f"{name}.cmd", "w")
        self.started = False
        self.now = 0.0
        self.marks = 0
        self._pending = b""
        try:
            self.process = subprocess.Popen([*command, "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self._close_files()
            raise TesterError(f"cannot run {command[0]}") from None
        try:
            self.send("set noaskquit")
            self.send(f"source {deck}")
            self.sync(f"source {deck}")
        except TesterError:
            self.close()
            raise

    # ---- talking to ngspice ----------------------------------------------------------------------------------

    def send(self, line):
        """Send one command line (not yet read back: see sync)."""
        if line is None:
            return
        self.cmd.write(line + "\n")
        self.cmd.flush()
        try:
            self.process.stdin.write((line + "\n").encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TesterError(f"ngspice ended before `{line}`{self._exit_note()}") from None

    def sync(self, what):
        """Echo a marker, read ngspice's output up to it, check it for errors (TesterError naming `what`)."""
        self.marks += 1
        mark = f"@@live_mark_{self.marks}"
        self.send(f"echo {mark}")
        lines = []
        fd = self.process.stdout.fileno()
        while True:
            while b"\n" in self._pending:
                raw, self._pending = self._pending.split(b"\n", 1)
                line = raw.decode(errors="replace")
                self.log.write(line + "\n")
                if line.strip() == mark:
                    self.log.flush()
                    output = "\n".join(lines)
                    check_output(output, what)
                    return output
                lines.append(line)
            left = self.deadline - time.monotonic()
            if left <= 0:
                self.kill()
                check_output("\n".join(lines), what)
                raise TesterError(f"{what}: ngspice ran past {self.timeout:g} s")
            ready, _, _ = select.select([fd], [], [], left)
            if not ready:
                continue
            chunk = os.read(fd, 65536)
            if not chunk:
                rest, self._pending = self._pending.decode(errors="replace"), b""
                self.log.write(rest)
                self.log.flush()
                check_output("\n".join(lines + [rest]), what)
                raise TesterError(f"{what}: ngspice ended{self._exit_note()}")
            self._pending += chunk

    def _exit_note(self):
        try:
            code = self.process.wait(timeout=5)
        except subprocess.TimeoutExpired:
            return ""
        return f" (exit {code})"

    # ---- the live steps --------------------------------------------------------------------------------------

    def run_to(self, t):
        """Go on with the transient to time t (see the module's description); returns the time reached."""
        t = float(t)
        if not self.now < t <= self.tstop * (1 + 1e-12):
            raise TesterError(f"cannot run to {t:g} s from {self.now:g} s (the run ends at {self.tstop:g} s)")
        at_end = t >= self.tstop * (1 - 1e-12)
        if self.started:
            self.send("delete all")
        if not at_end:
            self.send(f"stop when time > {number(t)}")
        if self.started:
            self.send("resume")
        else:
            self.send(f"tran {number(self.tstep)} {number(self.tstop)} 0 {number(self.tmax)}")
            self.started = True
        self.send("let live_now = time[length(time)-1]")
        self.send("print live_now")
        output = self.sync(f"{self.name}: run to {t * 1e3:g} ms")
        found = [_NOW.match(line) for line in output.splitlines()]
        found = [m for m in found if m]
        if not found:
            raise TesterError(f"{self.name}: no time printed at the stop at {t * 1e3:g} ms")
        try:
            now = float(found[-1][1])
        except ValueError:
            raise TesterError(f"{self.name}: garbled time at the stop: {found[-1][0].strip()}") from None
        if not math.isfinite(now) or now < t * (1 - 1e-9):
            raise TesterError(f"{self.name}: the transient ended at {now * 1e3:g} ms, before {t * 1e3:g} ms")
        if now >= t + EDGE_DELAY:
            raise TesterError(f"{self.name}: ngspice paused at {now * 1e3:.6f} ms, too late for an edge "
                              f"{EDGE_DELAY * 1e6:g} us after {t * 1e3:g} ms")
        self.now = now
        return now

    def write_data(self, file_name, vectors):
        """wrdata of the vectors (with time) into the run folder; returns the file's path."""
        path = self.folder / file_name
        if path.exists():
            path.unlink()
        self.send("set wr_singlescale")
        self.send("set wr_vecnames")
        self.send(f"wrdata {file_name} {' '.join(vectors)}")
        self.sync(f"{self.name}: wrdata at {self.now * 1e3:g} ms")
        return path

    def kill(self):
        """End this session's own ngspice process at once (a run past its time)."""
        if self.process.poll() is None:
            self.process.send_signal(signal.SIGKILL)
            self.process.wait()

    def close(self):
        """quit; the process is waited for, and killed if it does not end."""
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.send("quit")
            except TesterError:
                pass
            try:
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.kill()
        rest = self.process.stdout.read() if self.process.stdout else b""
        self.log.write((self._pending + rest).decode(errors="replace"))
        self._close_files()

    def _close_files(self):
        self.log.close()
        self.cmd.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def window_reading(path, t_end, vdd=None, pins=None, code=None, periods=PERIODS, T=PERIOD):
    """(mean mV, drift mV) of v(vref) over the `periods` whole periods that end at t_end, from a wrdata file.

    mean: the mean of the period means; drift: the least-squares line through the period means, its value at the
    window's last period less its value at the first. With `vdd`, v(vdd) must stay within 1 mV of it over the
    window; with `pins` (the trim pins' vectors, most significant first) and `code`, each pin must read the code's
    bit (above or below vdd / 2) over the window. A missing, short or garbled file is an error.
    """
    try:
        data = wave.load(path)
        t = wave.column(data, "time")
        starts, means = meas.period_means(t, wave.column(data, "v(vref)"), T, t_end - periods * T, t_end)
    except wave.MeasureError as error:
        raise TesterError(f"reading at {t_end * 1e3:g} ms: {error}") from None
    if len(means) != periods:
        raise TesterError(f"reading at {t_end * 1e3:g} ms: {len(means)} whole periods, {periods} expected")
    inside = (t >= t_end - periods * T) & (t <= t_end)
    try:
        if vdd is not None:
            supply = wave.column(data, "v(vdd)")[inside]
            if np.max(np.abs(supply - vdd)) > 1e-3:
                raise TesterError(f"reading at {t_end * 1e3:g} ms: v(vdd) is not {vdd:g} V over the window")
        if pins is not None:
            for bit, pin in zip(range(len(pins) - 1, -1, -1), pins):
                high = (code >> bit) & 1
                level = wave.column(data, pin)[inside]
                if not np.all((level > vdd / 2) if high else (level < vdd / 2)):
                    raise TesterError(f"reading at {t_end * 1e3:g} ms: {pin} does not read code {code}'s bit {bit}")
    except wave.MeasureError as error:
        raise TesterError(f"reading at {t_end * 1e3:g} ms: {error}") from None
    slope = np.polyfit(starts, means, 1)[0]
    return float(np.mean(means)) * 1e3, float(slope * (starts[-1] - starts[0])) * 1e3
