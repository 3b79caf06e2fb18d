#!/usr/bin/env python3
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
from measure import MeasureError  # noqa: E402
from ring import BenchError, environment, figure, report, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/kamphase_model.sv"
MODEL_BENCH = ROOT / "benches/model_tb.sv"
DAC_DECK = ROOT / "benches/dac.sp"
TABLE = "kamphase_model.tab"

COMPARED_CODES = (0, 32, 63)
CODES = 64
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20.0, 27.0, 85.0)

# CORE TABLE
# Five currents from 4% under code 0 to 4% over code 63, evenly spaced in log I, and three
# of them again at the other supplies and temperatures.
CURRENT_POINTS = 5
CURRENT_REACH = 0.04
RATIO_POINTS = (0, 2, 4)
STEP = "20p"                    # against 10 ps, freq_error_pct moved 0.005% at tt in 0.64 of the time
ENABLE_AT = 1e-9
STEP_RISE = 0.1e-9
EN_LOW = 5e-9                   # the shortest stop that the pins allow
STARTUP_ALLOWANCE = 2.5         # periods from enable to the first ph0 rise, with margin
SETTLE_PERIODS = 2              # after a current step
RATIO_SETTLE_PERIODS = 1        # the second period after a step was within 0.05% of the third
MEASURE_PERIODS = 2
PLAN_MARGIN = 1.15              # on the period that the whole circuit gives at the same current
# The runs step the current as soon as a plateau holds its rises, so the planned staircase only
# bounds them, with this much more time. A plateau holds the whole periods that its plan holds
# (settle, measured and one more) after its first rise, and the first plateau two more after
# enable, about as many as its start-up allowance gave it.
HALT_LIMIT = 1.5
FIRST_EXTRA_RISES = 2
HALT_OUTPUT_FROM = 20e-12       # output from one step in, since a run halted on its first point starts again
RATIO_MARGIN = 1.1              # more again for the other supplies and temperatures
PHASES = [f"ph{k}" for k in range(5)]


# DAC TABLE

def dac_table(folder, libraries):
    """I(code) from the DAC bench's own deck, run in this bench's folder."""
    text = DAC_DECK.read_text()
    title, body = text.split("\n", 1)
    # the deck's own includes name files from the project's root, and this run is elsewhere
    body = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", body,
                  flags=re.MULTILINE)
    deck = "\n".join([title] + libraries + [body])
    path = folder / "model_dac.sp"
    path.write_text(deck)
    table = folder / "dac_currents.txt"
    table.unlink(missing_ok=True)
    run_ngspice(folder, path, "model_dac")
    return read_dac_currents(table)


def read_dac_currents(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file, so the DAC bench wrote no code table")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            code, current = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: not a code and a current: {line.strip()!r}") from None
        if len(fields) != 2 or code in currents or not 0 <= code < CODES or not current > 0:
            raise BenchError(f"{path}:{number}: bad entry {line.strip()!r}")
        currents[code] = current
    if sorted(currents) != list(range(CODES)):
        raise BenchError(f"{path}: {len(currents)} codes, {CODES} needed")
    return np.array([currents[code] for code in range(CODES)])


# CORE TABLE

def current_points(dac):
    low, high = dac[0] * (1 - CURRENT_REACH), dac[-1] * (1 + CURRENT_REACH)
    return np.geomspace(low, high, CURRENT_POINTS)


class Staircase:
    """A current staircase into the core, with the plateau times planned from expected periods."""

    def __init__(self, currents, periods, startups, settle=SETTLE_PERIODS):
        self.currents = list(currents)
        self.settle = settle
        self.plateaus = []
        self.enables = []               # (en falls, en rises), the first fall at time 0
        moment = ENABLE_AT
        self.enables.append((0.0, ENABLE_AT))
        for index, period in enumerate(periods):
            length = (settle + MEASURE_PERIODS + 1) * period
            if index == 0:
                length += STARTUP_ALLOWANCE * period
            self.plateaus.append((moment, moment + length))
            moment += length
        self.stop = moment
        if startups:
            # a stop and a restart at the last current, for the start-up delay there
            self.enables.append((moment, moment + EN_LOW))
            self.stop = moment + EN_LOW + STARTUP_ALLOWANCE * periods[-1]

    def halted(self, ends):
        """The same staircase with each plateau ending where the halted run stepped the current.

        ends holds the moment that each plateau ended, as the deck wrote it.
        """
        if len(ends) != len(self.plateaus):
            raise MeasureError(f"{len(ends)} plateau ends written, {len(self.plateaus)} planned")
        found = Staircase.__new__(Staircase)
        found.currents, found.settle = self.currents, self.settle
        begins = [ENABLE_AT] + list(ends[:-1])
        if any(end <= begin for begin, end in zip(begins, ends)):
            raise MeasureError(f"plateau ends {ends} do not rise from {ENABLE_AT:.4g} s")
        found.plateaus = list(zip(begins, ends))
        found.enables = [(0.0, ENABLE_AT)]
        if len(self.enables) > 1:
            found.enables.append((ends[-1], ends[-1] + EN_LOW))
        found.stop = self.stop
        return found

    def current_source(self):
        points = [(0.0, self.currents[0])]
        for current, (begin, _) in zip(self.currents[1:], self.plateaus[1:]):
            points += [(begin, points[-1][1]), (begin + STEP_RISE, current)]
        return "Iset vref nset pwl(" + " ".join(f"{t:.4e} {i:.5e}" for t, i in points) + ")"

    def enable_source(self):
        # enp is inverted onto en by a kit inverter, so enp high holds the ring stopped
        points = []
        for falls, rises in self.enables:
            if falls > 0:
                points += [(falls, 0.0), (falls + 50e-12, 1.0)]
            points += [(rises, 1.0), (rises + 50e-12, 0.0)]
        return "Ven enp 0 pwl(0 {vsup} " + " ".join(
            f"{t:.4e} {{vsup*{level:g}}}" for t, level in points) + ")"


def core_deck(name, libraries, staircase, supplies, temp):
    """The core table's deck: the staircase's currents stepped as soon as each plateau holds its
    rises of ph0, and the stop and restart after the last one, at each supply in turn.

    Each plateau holds settle + MEASURE_PERIODS + 2 rises after its step, the first one
    FIRST_EXTRA_RISES more after enable. The deck writes the moment at which it stepped
    each plateau's current into name_vsup.steps. The planned staircase, with HALT_LIMIT more
    time, bounds the run.
    """
    lines = [f"* kamphase model bench, core table: {name}"]
    lines += libraries
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f"Iset vref nset dc {staircase.currents[0]:.5e}",
              f"Ven enpw 0 pwl(0 {{vsup}} {ENABLE_AT:.4e} {{vsup}} {ENABLE_AT + 50e-12:.4e} 0)",
              "* stops and restarts the ring after the last plateau, while the pwl source has enabled it",
              "Vstop enp enpw dc 0"]
    # Five digits of time repeat near the enable edges of a run longer than 10 ns.
    lines += [".control", "set numdgt=10"]
    vectors = " ".join([f"v({pin})" for pin in PHASES] + ["v(en)", "i(vsense)"])
    limit = staircase.stop * HALT_LIMIT
    for vsup in supplies:
        steps = f"{name}_{vsup:g}.steps"
        level = vsup / 2
        lines += [f"alterparam vsup = {vsup:g}", "reset",
                  f"stop when v(ph0) lt {level:.6g}",
                  f"tran {STEP} {limit * 1e9:.2f}n {HALT_OUTPUT_FROM * 1e9:.2f}n",
                  f'echo "* moments at which the plateaus ended" > {steps}',
                  f"set begin = {ENABLE_AT:.6e}"]
        for index, current in enumerate(staircase.currents):
            rises = staircase.settle + MEASURE_PERIODS + 2 + (FIRST_EXTRA_RISES if index == 0 else 0)
            lines += rises_after_begin("v(ph0)", level, rises, limit)
            lines += ["let ended = vecmax(time)", f'echo "$&ended" >> {steps}', 'set begin = "$&ended"']
            if index + 1 < len(staircase.currents):
                lines.append(f"alter iset dc = {staircase.currents[index + 1]:.5e}")
        if staircase.enables[1:]:
            # en low for EN_LOW, then the first ph0 rise after it rises again
            lines += [f"alter vstop dc = {vsup:g}", f"let restart = vecmax(time) + {EN_LOW:.6e}",
                      "delete all", "stop when time gt $&restart", "resume",
                      "alter vstop dc = 0", 'set begin = "$&restart"']
            lines += rises_after_begin("v(ph0)", level, 1, limit)
        lines += ["delete all", f"wrdata {name}_{vsup:g}.dat {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rises_after_begin(vector, level, rises, limit):
    """Control lines that resume a halted transient until vector has risen through level the
    given count of times after the moment in the variable begin, or the run has ended."""
    ended = [f"  if vecmax(time) ge {limit * (1 - 1e-9):.6e}", "    break", "  end"]
    lines = ["set rises = 0", f"while $rises lt {rises}"]
    for condition in (f"{vector} lt {level:.6g}", f"{vector} ge {level:.6g}"):
        lines += ended + ["  delete all", f"  stop when {condition}", "  resume"]
    lines += ended + ["  if time[length(time) - 2] gt $begin", "    let counted = $rises + 1",
                      '    set rises = "$&counted"', "  end", "end"]
    return lines


def read_steps(path):
    """The moments at which a halted core table run ended its plateaus."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the core table run wrote no plateau ends")
    ends = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        try:
            ends.append(float(line.split()[0]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a moment: {line.strip()!r}") from None
    return ends


def plateau_figures(times, vectors, vsup, staircase, startups):
    """Frequency, ph[k] offsets and duty of each plateau, and the start-up delays."""
    edges = {pin: measure.rising_crossings(times, vectors[pin], vsup / 2) for pin in PHASES}
    falls = {pin: measure.falling_crossings(times, vectors[pin], vsup / 2) for pin in PHASES}
    enables = measure.rising_crossings(times, vectors["en"], vsup / 2)
    if len(enables) != len(staircase.enables):
        raise MeasureError(f"en rises {len(enables)} times, {len(staircase.enables)} expected")

    rows = []
    for index, (begin, end) in enumerate(staircase.plateaus):
        ph0 = edges["ph0"][(edges["ph0"] > begin) & (edges["ph0"] <= end)]
        if len(ph0) < staircase.settle + MEASURE_PERIODS + 1:
            raise MeasureError(f"plateau {index}: {len(ph0)} ph0 rises, the plan was short")
        start, stop = measure.measured_periods(ph0, MEASURE_PERIODS)
        period = (stop - start) / MEASURE_PERIODS
        offsets, duties = [], []
        for pin in PHASES:
            rise = measure.first_after(edges[pin], start - 1e-15)
            fall = measure.first_after(falls[pin], rise) if rise is not None else None
            if rise is None or fall is None or rise >= stop:
                raise MeasureError(f"plateau {index}: {pin} has no whole pulse in the measured periods")
            offsets.append((rise - start) / period)
            duties.append((fall - rise) / period)
        current = measure.average(times, vectors["current"], start, stop)
        if not current > 0:
            raise MeasureError(f"plateau {index}: {current:.4g} A into the core")
        rows.append({"current": current, "freq": 1 / period, "offsets": offsets[1:], "duty": duties})

    delays = []
    if startups:
        for enabled in (enables[0], enables[-1]):
            first = measure.first_after(edges["ph0"], enabled)
            if first is None:
                raise MeasureError(f"no ph0 rise after en rises at {enabled:.4g} s")
            delays.append(first - enabled)
    return rows, delays


# MODEL TABLE

def write_table(path, dac, rows, delays, supply_ratios, temperature_ratios):
    # The start-up delay is measured at the lowest and the highest current and runs
    # straight in log I between them.
    currents = [row["current"] for row in rows]
    startups = np.interp(np.log(currents), np.log([currents[0], currents[-1]]), delays)
    lines = [f"dac {CODES}"]
    lines += [f"{code} {current * 1e6:.6f}" for code, current in enumerate(dac)]
    lines.append(f"current {len(rows)}")
    for row, startup in zip(rows, startups):
        lines.append(" ".join([f"{row['current'] * 1e6:.6f}", f"{row['freq'] / 1e6:.6f}", f"{startup * 1e9:.6f}"]
                              + [f"{value:.6f}" for value in row["offsets"] + row["duty"]]))
    for name, ratios in (("supply", supply_ratios), ("temperature", temperature_ratios)):
        lines.append(f"{name} {len(ratios)}")
        for point, values in sorted(ratios.items()):
            lines.append(" ".join([f"{point:g}"] + [f"{value:.6f}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def straight(x, xs, ys):
    """Straight lines between the points, and the end segments carried on beyond them."""
    index = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return ys[index] + (ys[index + 1] - ys[index]) * (x - xs[index]) / (xs[index + 1] - xs[index])


def ratios_at_fixed_current(rows, moved):
    """f at another supply or temperature over f at the corner, at the same current.

    moved holds plateaus at the other point. The corner's f(I) is read at each plateau's own
    current, because the mirror's output current moves with the supply, and the ratios are
    then carried to every current of the table, straight in log I.
    """
    currents = np.log([row["current"] for row in rows])
    frequencies = np.log([row["freq"] for row in rows])
    points = np.log([row["current"] for row in moved])
    ratios = [row["freq"] / np.exp(straight(point, currents, frequencies)) for row, point in zip(moved, points)]
    order = np.argsort(points)
    return list(np.interp(currents, points[order], np.array(ratios)[order]))


# ICARUS

def run_model(folder, table, vsup, temp):
    binary = folder / "model_tb.vvp"
    compile_log = folder / "iverilog.log"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL_BENCH), str(MODEL)],
                            cwd=folder, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed, see {compile_log}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+kamphase_table={table}",
                             f"+vdd={vsup:g}", f"+temp={temp:g}"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed ({result.stderr.strip() or result.returncode}), see {folder / 'vvp.log'}")
    return parse_model_sweep(result.stdout)


SWEEP_LINE = re.compile(r"^model code (\d+) f_mhz (\S+) phase_error_pct (\S+) startup_ns (\S+)$")


def parse_model_sweep(text):
    codes = {}
    for line in text.splitlines():
        if not line.startswith("model "):
            continue
        match = SWEEP_LINE.match(line.strip())
        if not match:
            raise BenchError(f"model sweep: unparsed line {line.strip()!r}")
        code = int(match.group(1))
        try:
            values = [float(match.group(index)) for index in (2, 3, 4)]
        except ValueError:
            raise BenchError(f"model sweep: not a number in {line.strip()!r}") from None
        if code in codes or not all(math.isfinite(value) for value in values) or values[0] <= 0:
            raise BenchError(f"model sweep: bad line {line.strip()!r}")
        codes[code] = dict(zip(("freq_mhz", "phase_error_pct", "startup_ns"), values))
    if sorted(codes) != list(range(CODES)):
        raise BenchError(f"model sweep: {len(codes)} codes, {CODES} needed")
    return codes


# COMPARISON

def comparison(model, circuit):
    """Model against transistors: the worst frequency error, in magnitude, and each code's error."""
    errors = {code: (model[code]["freq_mhz"] / (run.frequency / 1e6) - 1) * 100 for code, run in circuit.items()}
    return measure.largest_magnitude(list(errors.values())), errors


def steps(model):
    """Smallest and largest frequency step of the model over the 63 code steps."""
    changes = [(model[code + 1]["freq_mhz"] / model[code]["freq_mhz"] - 1) * 100 for code in range(CODES - 1)]
    return measure.smallest(changes), measure.largest(changes)


# BENCH

def core_run(folder, name, staircase, supplies, temp, startups):
    deck = core_deck(name, ring.library_lines(benches=("benches/core_dut.cir",)), staircase, supplies, temp)
    path = folder / f"model_{name}.sp"
    path.write_text(deck)
    run_ngspice(folder, path, f"model_{name}")
    found = {}
    for vsup in supplies:
        times, vectors = measure.read_wrdata(folder / f"{name}_{vsup:g}.dat", PHASES + ["en", "current"])
        try:
            halted = staircase.halted(read_steps(folder / f"{name}_{vsup:g}.steps"))
            found[vsup] = plateau_figures(times, vectors, vsup, halted, startups)
        except MeasureError as error:
            raise MeasureError(f"{name} at {vsup:g} V: {error}") from None
    return found


def corner_table(folder, dac, periods, vsup):
    """Frequency, offsets and duty at five currents, and the start-up delays, at the corner."""
    staircase = Staircase(current_points(dac), periods, startups=True)
    return core_run(folder, "core", staircase, [vsup], None, startups=True)[vsup]


def bench_steps(folder, corner, vsup, temp):
    """The model's code steps from the DAC and corner tables alone, with no whole-circuit run."""
    dac = dac_table(folder, ring.library_lines(benches=()))
    currents = current_points(dac)
    # planned a third under tt at code 0 and as the square root of the current above it
    periods = PLAN_MARGIN / (ring.PLANNING_HZ_CODE0 * np.sqrt(currents / dac[0]))
    rows, delays = corner_table(folder, dac, periods, vsup)
    table = folder / TABLE
    write_table(table, dac, rows, delays, {vsup: [1.0] * len(rows)}, {temp: [1.0] * len(rows)})
    report(f"model table for {corner}, corner point alone: {table}")

    model = run_model(folder, table, vsup, temp)
    smallest, largest = steps(model)
    figure("min_step_pct", smallest)
    figure("max_step_pct", largest)
    figure("f_model_code0_mhz", model[0]["freq_mhz"])
    figure("f_model_code63_mhz", model[CODES - 1]["freq_mhz"])


def bench_model(folder, corner, vsup, temp):
    simulator = ring.Simulator("model")
    dac = dac_table(folder, ring.library_lines(benches=()))
    report(f"DAC table: {dac[0] * 1e6:.3f} uA at code 0, {dac[-1] * 1e6:.3f} uA at code 63")

    # WHOLE CIRCUIT
    # It comes first, because its frequencies plan the core runs.
    high = simulator.run(63, vsup)
    low = simulator.run(0, vsup, expected=high.frequency * ring.CODE0_SHARE)
    middle = simulator.run(32, vsup, expected=np.sqrt(low.frequency * high.frequency))
    circuit = {0: low, 32: middle, 63: high}

    # CORE TABLE
    currents = current_points(dac)
    planned = np.exp(np.interp(np.log(currents), np.log([dac[0], dac[-1]]),
                               np.log([low.frequency, high.frequency])))
    periods = PLAN_MARGIN / planned
    rows, delays = corner_table(folder, dac, periods, vsup)

    ratio_currents = [currents[index] for index in RATIO_POINTS]
    ratio_periods = [periods[index] * RATIO_MARGIN for index in RATIO_POINTS]
    stairs = Staircase(ratio_currents, ratio_periods, startups=False, settle=RATIO_SETTLE_PERIODS)
    supply_ratios = {vsup: [1.0] * len(rows)}
    others = [value for value in SUPPLIES if abs(value - vsup) > 1e-6]
    for value, (moved, _) in core_run(folder, "supplies", stairs, others, None, startups=False).items():
        supply_ratios[value] = ratios_at_fixed_current(rows, moved)
    temperature_ratios = {temp: [1.0] * len(rows)}
    for value in TEMPERATURES:
        if abs(value - temp) > 1e-6:
            moved, _ = core_run(folder, f"temp{value:g}", stairs, [vsup], value, startups=False)[vsup]
            temperature_ratios[value] = ratios_at_fixed_current(rows, moved)

    table = folder / TABLE
    write_table(table, dac, rows, delays, supply_ratios, temperature_ratios)
    report(f"model table for {corner}: {table}")

    # MODEL AGAINST TRANSISTORS
    model = run_model(folder, table, vsup, temp)
    worst, errors = comparison(model, circuit)
    for code, run in circuit.items():
        report(f"code {code}: model {model[code]['freq_mhz']:.2f} MHz, transistors {run.frequency / 1e6:.2f} MHz "
               f"({errors[code]:+.3f}%), phase error model {model[code]['phase_error_pct']:.3f}%, "
               f"transistors {run.phase_error:.3f}%")
    figure("freq_error_pct", worst)
    smallest, largest = steps(model)
    figure("min_step_pct", smallest)
    figure("max_step_pct", largest)
    for code, run in circuit.items():
        figure(f"f_model_code{code}_mhz", model[code]["freq_mhz"])
        figure(f"f_circuit_code{code}_mhz", run.frequency / 1e6)
    figure("phase_error_model_pct", measure.largest([model[code]["phase_error_pct"] for code in circuit]))
    figure("phase_error_circuit_pct", measure.largest([run.phase_error for run in circuit.values()]))


MODES = {"model": bench_model, "steps": bench_steps}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: model.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    began = time.monotonic()
    try:
        MODES[arguments[0]](Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_CORNER"),
                            float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
    except (BenchError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    report(f"model.py {arguments[0]}: {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
