"""A stand-in for `ngspice -p` in the live trim bench's tests: reads commands on stdin and answers as ngspice does.

It knows the commands that meitra.live sends: set, source, echo, stop when time > T, delete all, tran, resume,
alter @SOURCE[pwl] = [ ... ], alter @VCLK[pulse] = [ ... ], let, print live_now, wrdata, quit. The transient is a
grid of FAKE_DT (default 0.25 us); a stop pauses at the first grid point past T.

The part: the trim pins' sources VT4..VT0 carry a code (a pin reads 1 above half of VDD's source), VDD the supply;
V(VREF) approaches FAKE_V16 x (1 + FAKE_STEP x (code - 16)) + FAKE_SLOPE x (vdd - 1.2) mV with the time constant
FAKE_TAU (s, default 20 us; during the first 60 us, the supply's ramp, it sits FAKE_WAKE_MV (default 0) off it, from
where it approaches it from then on), plus a ripple of FAKE_RIPPLE mV (default 1) at the clock's 200 kHz, which whole periods
average away. Defaults: 480 mV, 0.0058, 0 mV/V. The sources start as the deck's `.param vdd` and `.param tcode` say
(ramps of 50 us). An `alter` that changes a source's past is an error, as is an unknown source.

FAKE_MODE picks a fault at the FAKE_AT-th run of the transient (tran, then each resume; default 1; 0: at `source`): error, timestep, short (the transient
ends early without a word), exit, garbled, missing, nan (in wrdata's file), late (pauses 2 us past the stop), hang,
notime (a garbled time), pins (ignores the trim pins' alters), supply (ignores VDD's alter).
"""

import math
import os
import re
import sys
import time

import numpy as np

V16 = float(os.environ.get("FAKE_V16", "480"))
STEP = float(os.environ.get("FAKE_STEP", "0.0058"))
SLOPE = float(os.environ.get("FAKE_SLOPE", "0"))
TAU = float(os.environ.get("FAKE_TAU", "20e-6"))
WAKE_MV = float(os.environ.get("FAKE_WAKE_MV", "0"))
RIPPLE = float(os.environ.get("FAKE_RIPPLE", "1"))
DT = float(os.environ.get("FAKE_DT", "0.25e-6"))
MODE = os.environ.get("FAKE_MODE", "good")
AT = int(os.environ.get("FAKE_AT", "1"))
PINS = ["vt4", "vt3", "vt2", "vt1", "vt0"]

if sys.argv[1:] != ["-p"]:
    print("fake ngspice: expected -p", file=sys.stderr)
    sys.exit(2)


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def pwl_at(points, t):
    """The pwl's value at t (a number or an array)."""
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


sources = {}
tstop = None
stop = None
stops = 0
runs = 0
times = [0.0]
vref = [0.0]
running = False


def fault(name, where):
    return MODE == name and AT == where


def target(t):
    """The part's V(VREF) in mV at the sources' levels at the times t (an array)."""
    vdd = pwl_at(sources["vdd"], t)
    code = sum((16 >> k) * (pwl_at(sources[pin], t) > vdd / 2) for k, pin in enumerate(PINS))
    return V16 * (1 + STEP * (code - 16)) + SLOPE * (vdd - 1.2)


def simulate(to, last):
    """Advance the grid to the first point past `to` (to `to` itself when it is the transient's end)."""
    start = times[-1]
    first = round(start / DT) + 1
    count = max(0, math.ceil(to / DT - 1e-9) - first + 1)
    grid = (first + np.arange(count)) * DT
    if not last and (count == 0 or grid[-1] <= to):
        grid = np.append(grid, (first + count) * DT)
    goals = target(grid)
    t, v = start, vref[-1]
    for t_next, goal in zip(grid, goals):
        v = goal + (v - goal) * math.exp(-(t_next - t) / TAU) if t_next > 60e-6 else goal + WAKE_MV
        times.append(float(t_next))
        vref.append(float(v))
        t = t_next


def run():
    global stops, runs, running
    runs += 1
    say("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    end = tstop if stop is None else min(stop, tstop)
    last = stop is None or stop >= tstop
    if not last:
        stops += 1
    number = runs
    if fault("hang", number):
        time.sleep(600)
    if fault("exit", number):
        sys.exit(1)
    if fault("timestep", number):
        simulate(times[-1] + (end - times[-1]) / 2, True)
        say(f"doAnalyses: TRAN:  Timestep too small; time = {times[-1]:g}, timestep = 6.25e-19: trouble with node xq1")
        say("tran simulation(s) aborted")
        return
    if fault("short", number):
        simulate(times[-1] + (end - times[-1]) / 2, True)
        return
    simulate(end + (2e-6 if fault("late", number) else 0.0), last)
    if fault("error", number):
        say("Error: fake failure at a stop")
    if last:
        say(f"No. of Data Rows : {len(times)}")
    else:
        say(f"{number} : condition met: stop  when time > {stop:g}")
        say("doAnalyses: pause requested")
        say("simulation interrupted")


def wrdata(words):
    path = words[1]
    names = [w.lower() for w in words[2:]]
    if fault("missing", runs):
        return
    t = np.array(times)
    columns = []
    for name in names:
        inner = name[2:-1] if name.startswith("v(") else name
        if inner == "vref":
            ripple = RIPPLE * np.sin(2 * np.pi * t / 5e-6)
            columns.append((np.array(vref) + ripple) / 1000)
        elif inner == "vdd":
            columns.append(pwl_at(sources["vdd"], t))
        elif re.fullmatch(r"t[0-4]", inner):
            columns.append(pwl_at(sources["v" + inner], t))
        else:
            say(f"Error: no such vector {name}")
            return
    rows = [" time " + " ".join(names)]
    for k in range(len(t)):
        rows.append(" ".join(f"{x:.12e}" for x in [t[k], *[c[k] for c in columns]]))
    if fault("garbled", runs):
        rows[len(rows) // 2] = rows[len(rows) // 2].replace("e", "x", 1)
    if fault("nan", runs):
        rows[-2] = " ".join([rows[-2].split()[0], "nan", *rows[-2].split()[2:]])
    with open(path, "w") as out:
        out.write("\n".join(rows) + "\n")


def alter(line):
    found = re.fullmatch(r"alter\s+@(\w+)\[(pwl|pulse)\]\s*=\s*\[(.*)\]\s*", line, re.I)
    if not found:
        say(f"Error: fake: cannot read `{line}`")
        return
    name, kind, values = found[1].lower(), found[2].lower(), found[3].split()
    if kind == "pulse":
        if name != "vclk" or len(values) != 7:
            say(f"Error: fake: unknown pulse source {name}")
        return
    if name not in sources:
        say(f"Error: fake: no source {name}")
        return
    numbers = [float(v) for v in values]
    points = list(zip(numbers[0::2], numbers[1::2]))
    past = np.array(times)
    changed = np.abs(pwl_at(points, past) - pwl_at(sources[name], past)) > 1e-12
    if changed.any():
        say(f"Error: fake: alter of {name} changes its past at {past[np.argmax(changed)]:g}")
        return
    if (MODE == "pins" and name in PINS) or (MODE == "supply" and name == "vdd"):
        return
    sources[name] = points


say("******")
say("** ngspice-45 : fake for the live trim tests")
say("******")
for raw in sys.stdin:
    line = raw.strip()
    say(f"ngspice 1 -> {line}")
    words = line.split()
    if not words:
        continue
    command = words[0].lower()
    if command == "set" or command == "let":
        continue
    if command == "source":
        text = open(words[1]).read()
        if not text.rstrip().endswith(".end"):
            say("Error: deck does not end with .end")
            continue
        for include in re.findall(r'(?m)^\.include "([^"]+)"', text):
            if not os.path.isfile(include):
                say(f"Error: cannot open {include}")
        vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", text)[-1])
        code = int(re.findall(r"(?m)^\.param tcode=(\S+)", text)[-1])
        sources["vdd"] = sources["ven"] = [(0.0, 0.0), (50e-6, vdd)]
        for k, pin in enumerate(PINS):
            sources[pin] = [(0.0, 0.0), (50e-6, vdd * ((code >> (4 - k)) & 1))]
        say("Circuit: fake")
        if fault("error", 0):
            say("Error: unknown subckt: x1 vdd vref meitra")
    elif command == "echo":
        say(line[5:])
    elif command == "stop":
        found = re.fullmatch(r"stop when time > (\S+)", line)
        stop = float(found[1])
    elif command == "delete":
        stop = None
    elif command == "tran":
        tstop = float(words[2])
        running = True
        run()
    elif command == "resume":
        if not running:
            say("Error: no simulation to resume")
        run()
    elif command == "alter":
        alter(line)
    elif command == "print" and words[1] == "live_now":
        say("live_now = 2.7oo5e-03" if fault("notime", runs) else f"live_now = {times[-1]:.10e}")
    elif command == "wrdata":
        wrdata(words)
    elif command == "quit":
        say("ngspice-45 done")
        sys.exit(0)
    else:
        say(f"Error: fake: unknown command {line}")
