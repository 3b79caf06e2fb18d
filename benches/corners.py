#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kamphase.toml"
OUTPUT = ROOT / "build" / "corners"
TYPICAL = ("tt", 1.2, 27)

# A corner of the limits file stands for each process, and --at replaces its supply and
# temperature. Its passives (wcs at ss, bcs at ff) come along.
PROCESS_CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_cold"}
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# Points that signoff run already holds in CI
CI_POINTS = {("tt", 1.2, 27), ("ss", 1.08, 85), ("ss", 1.08, -20), ("ff", 1.32, -20)}

# CPU seconds of one run on this machine, for the plan: trim from the ss_cold run at 1.32 V,
# dac and core from the whole signoff run and the demonstration runs, pushing from the sweep's
# pushing_tt case (886 CPU s for the nominal run and four samples, 3 to 4 transients each)
RUN_COST = {"trim": 210, "dac": 35, "core": 95, "pushing": 180}

# Pushing with mismatch: the bench trims at 1.2 V and runs the trimmed code at 1.08 and 1.32 V.
# The sweep runs it at the four corners of the limits file with the binding rows' number of
# samples and their fixed seed (signoff sim's default), and records each run's figures.
PUSHING_CORNERS = {"tt": ("tt", 1.2, 27, "typ"), "ss_hot": ("ss", 1.08, 85, "wcs"),
                   "ss_cold": ("ss", 1.08, -20, "wcs"), "ff_cold": ("ff", 1.32, -20, "bcs")}
PUSHING_SAMPLES = 4
PUSHING_FIGURES = ("code", "f_nominal_mhz", "low_pct", "high_pct")
# A target of the sweep alone, on top of the locked rows supply_pushing_low and _high (+-8%):
# every run, nominal and each mismatch sample, within +-6%. The locked rows are not edited.
SWEEP_TARGETS = [
    {"name": "sweep_pushing_low", "figure": "pushing.low_pct", "min": -6, "max": 6},
    {"name": "sweep_pushing_high", "figure": "pushing.high_pct", "min": -6, "max": 6},
]

SLOW_COLD_HIGH = ("ss", 1.32, -20)
FAST_HOT_LOW = ("ff", 1.08, 85)
MISMATCH_SAMPLES = 2
# the drawn core as its C-only extraction, as in signoff/kamphase.toml, which make corners writes
CELLS = ["spice/bias.spice", "spice/dac.spice", "build/extracted/core.spice"]
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


class CornerError(Exception):
    pass


@dataclass
class Case:
    name: str
    bench: str
    process: str
    vdd: float
    temp: float
    passives: str
    samples: int = 0
    deck: bool = False              # a plain ngspice deck where signoff sim cannot set the passives
    purpose: str = ""
    corner: str = ""                # a corner of the limits file as it stands, without --at
    run_figures: tuple = ()         # figures recorded for each run, nominal and every sample

    def estimate(self):
        return RUN_COST[self.bench] * (1 + self.samples)

    def point(self):
        return self.process, self.vdd, self.temp

    def command(self):
        if self.deck:
            return (f"ngspice -b build/corners/runs/{self.name}/run.sp (mos_{self.process}, "
                    f"res/cap/hbt_{self.passives}, {self.vdd:g} V, {self.temp:g} C)")
        if self.corner:
            return f"signoff sim {CONFIG} {self.bench} --corner {self.corner} --samples {self.samples} -j 1"
        corner = PROCESS_CORNERS[self.process]
        return (f"signoff sim {CONFIG} {self.bench} --corner {corner} --at vdd={self.vdd:g} "
                f"--at temp={self.temp:g} --samples {self.samples} -j 1")


@dataclass
class Result:
    case: str
    figures: dict = field(default_factory=dict)   # name: [least, greatest]
    checks: list = field(default_factory=list)    # [row, text, passed]
    signoff_rows: list = field(default_factory=list)
    error: str = ""
    cpu_s: float = 0.0
    failures: list = field(default_factory=list)  # runs that failed, each a miss of the case
    runs: dict = field(default_factory=dict)      # run ("nominal", "sample 1", ...): {name: value}

    def passed(self):
        return not self.error and not self.failures and all(passed for _, _, passed in self.checks)


# PLAN

def plan():
    cases = []
    for process in ("tt", "ss", "ff"):
        for vdd, temp in ((1.08, -20), (1.08, 85), (1.32, -20), (1.32, 85), (1.2, 27)):
            if (process, vdd, temp) in CI_POINTS:
                continue
            mismatch = (process, vdd, temp) in (SLOW_COLD_HIGH, FAST_HOT_LOW)
            cases.append(Case(f"trim_{process}_{vdd:g}V_{temp:g}C", "trim", process, vdd, temp,
                              PASSIVES[process], samples=MISMATCH_SAMPLES if mismatch else 0,
                              purpose="sweep, mismatch" if mismatch else "sweep"))

    crossings = [
        ("slow_cold_high", *SLOW_COLD_HIGH, "wcs", False),
        ("fast_hot_low", *FAST_HOT_LOW, "bcs", False),
        ("slow_mos_fast_passives", "ss", 1.08, 85, "bcs", True),
        ("fast_mos_slow_passives", "ff", 1.32, -20, "wcs", True),
    ]
    for label, process, vdd, temp, passives, deck in crossings:
        for bench in ("dac", "core"):
            samples = MISMATCH_SAMPLES if bench == "dac" and not deck else 0
            cases.append(Case(f"{bench}_{label}", bench, process, vdd, temp, passives, samples=samples,
                              deck=deck, purpose="crossing, mismatch" if samples else "crossing"))

    # The pushing rows have no samples in the configuration, so signoff sim runs the bench's
    # samples as a row of its own and CI never runs these.
    for corner, (process, vdd, temp, passives) in PUSHING_CORNERS.items():
        cases.append(Case(f"pushing_{corner}", "pushing", process, vdd, temp, passives,
                          samples=PUSHING_SAMPLES, corner=corner, run_figures=PUSHING_FIGURES,
                          purpose="pushing, mismatch"))
    return cases


# LIMITS

def config():
    return tomllib.loads((ROOT / CONFIG).read_text())


def spec_rows():
    settings = config()
    rows = list(settings.get("spec", []))
    if "include" in settings:
        rows += tomllib.loads((ROOT / settings["include"]).read_text()).get("spec", [])
    return rows


def applies(row, case):
    # A row that the specification gives at typical alone is judged only at the typical point.
    corners = row.get("corners")
    if corners and set(corners) <= {"tt"}:
        return case.point() == TYPICAL and case.passives == "typ"
    return True


def judge(result, case, rows):
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench != case.bench or row.get("stretch") or not applies(row, case):
            continue
        if figure not in result.figures:
            result.checks.append([row["name"], f"{figure} not printed", False])
            continue
        least, greatest = result.figures[figure]
        passed = ("min" not in row or least >= row["min"]) and ("max" not in row or greatest <= row["max"])
        bounds = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
        result.checks.append([row["name"], f"{figure} {least:.4g}..{greatest:.4g} against {bounds}", passed])

    # --corner puts every row of signoff at this corner, so a row that it does not call met fails
    # here only where the row applies
    named = {row["name"]: row for row in rows}
    for line in result.signoff_rows:
        name = line.split()[1].rstrip(",")
        row = named.get(name)
        if re.match(r"^row \S+, met\b", line) or (row and (row.get("stretch") or not applies(row, case))):
            continue
        result.checks.append([name, "signoff: " + line, False])


# RUNS

def run_timed(arguments, folder, log, environment=None, error_log=None):
    """Run one command to its log (stderr too, unless error_log is given); its own CPU time and
    that of its descendants, which stays right while other cases run beside it (getrusage of all
    children would mix them)."""
    with open(log, "w") as output, open(error_log or os.devnull, "w") as errors:
        process = subprocess.Popen(arguments, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=output, stderr=errors if error_log else subprocess.STDOUT,
                                   text=True)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log).read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def number(text):
    try:
        return float(text)
    except ValueError:
        raise CornerError(f"unparsed value {text!r}") from None


FAILED_RUNS = re.compile(r"(\d+) of (\d+) runs failed: (.+)")
SEE_LOG = re.compile(r"; see \S+$")


def signoff_groups(text, bench):
    """signoff sim's summary lines of one bench, one for each group of runs (the nominal run of a
    point, and its mismatch samples together): [where, mismatch, figures, failure]. figures maps a
    name to [least, greatest] and is empty where a run of the group failed, because signoff then
    prints the failure alone; failure is "" or signoff's reason, with the number of failed runs
    where the group has several."""
    groups = []
    pattern = re.compile(rf"^{re.escape(bench)} (.+?)( mismatch)?: (.+)$", re.MULTILINE)
    for where, mismatch, summary in pattern.findall(text):
        figures, failure = {}, ""
        failed = FAILED_RUNS.fullmatch(summary)
        if failed:
            if not mismatch or not 0 < int(failed[1]) <= int(failed[2]):
                raise CornerError(f"unparsed failure {summary!r}")
            failure = f"{failed[1]} of {failed[2]} runs failed: {SEE_LOG.sub('', failed[3])}"
        elif not re.match(r"\w+=", summary):
            # a summary of figures starts with name=; anything else is the fault of the one run
            # (or "no line 'name = number' was printed")
            if mismatch:
                raise CornerError(f"unparsed mismatch summary {summary!r}")
            failure = SEE_LOG.sub("", summary)
        else:
            for item in summary.split(", "):
                name, _, value = item.partition("=")
                if value == "none":
                    continue
                if mismatch:
                    match = re.fullmatch(r"(\S+?)\.\.(\S+?)\(sigma \S+\)", value)
                    if match:
                        least, greatest = number(match.group(1)), number(match.group(2))
                    elif re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value):
                        least = greatest = number(value)       # every sample gave the same
                    else:
                        raise CornerError(f"unparsed mismatch figure {item!r}")
                else:
                    least = greatest = number(value)
                if not re.fullmatch(r"\w+", name) or name in figures:
                    raise CornerError(f"unparsed figure {item!r}")
                figures[name] = [least, greatest]
        groups.append([where, bool(mismatch), figures, failure])
    return groups


def merge(figures, more):
    """The range of each figure over both."""
    for name, (least, greatest) in more.items():
        old = figures.get(name, [least, greatest])
        figures[name] = [min(old[0], least), max(old[1], greatest)]
    return figures


def signoff_figures(text, bench):
    figures = {}
    for _, _, found, _ in signoff_groups(text, bench):
        merge(figures, found)
    return figures


def run_label(folder_name):
    match = re.search(r"_sample_(\d+)$", folder_name)
    return f"sample {int(match[1])}" if match else "nominal"


def label_order(label):
    return (0, 0) if label == "nominal" else (1, int(label.split()[1]))


def run_logs(folder, bench):
    """The log of each run of a command bench in signoff sim's output folder, by run."""
    logs = {}
    for log in sorted((folder / "spec" / bench).glob("*/command.log")):
        label = run_label(log.parent.name)
        if label in logs:
            raise CornerError(f"two runs read as {label} under {folder / 'spec' / bench}")
        logs[label] = log.read_text(errors="replace")
    return dict(sorted(logs.items(), key=lambda item: label_order(item[0])))


def log_values(text):
    """The figures that a run printed as 'name = number', as signoff reads them."""
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        values[name] = number(value)
    return values


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def read_runs(result, case, groups, logs):
    """Figures and failures of each run from its own log. A run that printed no figure failed.
    The runs of a group that signoff calls failed give their figures here, and every failed run
    is a miss of the case; each run's figures of case.run_figures are kept."""
    values = {label: log_values(text) for label, text in logs.items()}
    for where, mismatch, figures, failure in groups:
        labels = [label for label in values if (label != "nominal") == mismatch]
        failed = [label for label in labels if not values[label]]
        if failure and mismatch:
            count = int(FAILED_RUNS.fullmatch(failure)[1])
            if len(failed) != count:
                raise CornerError(f"signoff calls {count} of the samples failed at {where}, "
                                  f"and {len(failed)} of their logs lack figures")
        elif failure:
            if failed != labels:
                raise CornerError(f"signoff calls the run at {where} failed, and its log has figures")
        elif failed:
            raise CornerError(f"the log of {failed[0]} at {where} has no figures, and signoff printed some")
        for label in failed:
            result.failures.append(f"{label} failed: {last_line(logs[label]).replace(f'{ROOT}/', '')}")
        for label in labels:
            if label not in failed:
                merge(result.figures, {name: [value, value] for name, value in values[label].items()})
        # the runs' own figures must give what signoff printed for the group
        for name, (least, greatest) in figures.items():
            numbers = [values[label][name] for label in labels if name in values[label]]
            if not numbers or (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (f"{least:.5g}", f"{greatest:.5g}"):
                raise CornerError(f"the run logs at {where} do not give signoff's {name} {least:.5g}..{greatest:.5g}")
    if case.run_figures:
        result.runs = {label: {name: run[name] for name in case.run_figures if name in run}
                       for label, run in values.items()}
        asked = ["nominal"] + [f"sample {n}" for n in range(1, case.samples + 1)]
        if list(values) != asked:
            raise CornerError(f"runs {', '.join(values) or 'none'} found, {', '.join(asked)} asked for")


def run_signoff(case, folder, result):
    arguments = case.command().split() + ["--out", str(folder / "signoff")]
    code, text, result.cpu_s = run_timed(arguments, ROOT, folder / "signoff.log")
    result.signoff_rows = re.findall(r"^row .+$", text, re.MULTILINE)
    groups = signoff_groups(text, case.bench)
    if not groups:
        raise CornerError(f"signoff sim exited with {code} and printed no {case.bench} runs, "
                          f"see {folder / 'signoff.log'}")
    if case.samples and not any(mismatch for _, mismatch, _, _ in groups):
        raise CornerError("no mismatch figures although samples were asked for")
    failed = [group for group in groups if group[3]]
    if failed or case.run_figures:
        if "command" not in bench_entry(case.bench):
            # a deck bench's figures come from ngspice and its post script, so its failed groups
            # stand as signoff printed them
            for where, mismatch, _, failure in failed:
                result.failures.append(f"{where}{' mismatch' * mismatch}: {failure}")
            result.figures = signoff_figures(text, case.bench)
        else:
            read_runs(result, case, groups, run_logs(folder / "signoff", case.bench))
    else:
        result.figures = signoff_figures(text, case.bench)
    # signoff sim also exits 1 for a row that it calls missed, which judge() weighs where the row
    # applies, and for a failed run, which is a miss of the case above
    if not result.figures and not result.failures:
        raise CornerError(f"signoff sim exited with {code} and printed no {case.bench} figures, "
                          f"see {folder / 'signoff.log'}")


def plain_deck(case):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / MODELS).is_dir():
        raise CornerError("PDK_ROOT does not hold the ihp-sg13g2 ngspice models")
    models = Path(pdk) / MODELS
    options = config().get("spice", {}).get("options", "")
    body = (ROOT / "benches" / f"{case.bench}.sp").read_text().splitlines()[1:]

    lines = [f"* kamphase {case.bench} bench at mos_{case.process} with {case.passives} passives",
             f".lib {models}/cornerMOSlv.lib mos_{case.process}",
             f".lib {models}/cornerMOShv.lib mos_{case.process}",
             f".lib {models}/cornerRES.lib res_{case.passives}",
             f".lib {models}/cornerCAP.lib cap_{case.passives}",
             f".lib {models}/cornerHBT.lib hbt_{case.passives}",
             f".lib {models}/cornerDIO.lib dio_{case.process}",
             f".option seed=1 {options}",
             f".temp {case.temp:g}",
             f".param vdd={case.vdd:g}"]
    for cell in CELLS:
        if not (ROOT / cell).is_file():
            raise CornerError(f"{cell} is missing, run make corners")
        lines.append(f".include {ROOT / cell}")
    lines.append(f".include {Path(pdk) / STANDARD_CELLS}")
    return "\n".join(lines + body) + "\n"


def spice_init():
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / OSDI).glob("*.osdi"))
    if not osdi:
        raise CornerError(f"no compiled models under $PDK_ROOT/{OSDI}")
    # the benches include project files by paths from the project's root, as signoff lets them
    lines = ["set num_threads=1", "set numdgt=10", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def run_deck(case, folder, result):
    (folder / "run.sp").write_text(plain_deck(case))
    (folder / ".spiceinit").write_text(spice_init())
    code, text, result.cpu_s = run_timed(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if code != 0 or errors:
        raise CornerError(f"ngspice failed ({errors[0] if errors else f'exit status {code}'}), "
                          f"see {folder / 'run.log'}")
    post = bench_post(case.bench)
    if post:
        # the bench's post script reads the deck's output as it does under signoff
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{case.vdd:g}")
        code, text, cpu = run_timed(post.split(), ROOT, folder / "post.log", environment,
                                    folder / "post.err")
        result.cpu_s += cpu
        if code != 0:
            raise CornerError(f"the post script failed ({(folder / 'post.err').read_text().strip()}), "
                              f"see {folder / 'post.err'}")
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        result.figures[name] = [number(value)] * 2
    if not result.figures:
        raise CornerError(f"the deck printed no figures, see {folder / 'run.log'}")


def bench_entry(bench):
    for entry in config().get("bench", []):
        if entry.get("name") == bench:
            return entry
    raise CornerError(f"{CONFIG} has no bench named {bench}")


def bench_post(bench):
    return bench_entry(bench).get("post")


def run_case(case, rows):
    """One case in its own folder. Cases share nothing but the rows, so they may run side by side."""
    folder = OUTPUT / "runs" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    result = Result(case.name)
    try:
        (run_deck if case.deck else run_signoff)(case, folder, result)
        judge(result, case, rows)
    except CornerError as error:
        result.error = str(error)
    except Exception as error:      # noqa: BLE001 - recorded as the case's failure, not dropped
        result.error = f"{type(error).__name__}: {error}"
    print(judgement(result, time.monotonic() - began), flush=True)
    return result


def show(value):
    return f"{value:.4g}"


def judgement(result, seconds=None):
    """The case's verdict with each run's recorded figures, each failed run and each row."""
    took = f" ({seconds:.0f} s)" if seconds is not None else ""
    lines = [f"{result.case}: {'pass' if result.passed() else 'FAIL'} in {result.cpu_s:.0f} CPU s{took}"
             + (f", {result.error}" if result.error else "")]
    for label, values in result.runs.items():
        lines.append(f"  {label}: " + (", ".join(f"{name} {show(value)}" for name, value in values.items())
                                       or "failed"))
    lines += [f"  MISS {failure}" for failure in result.failures]
    lines += [f"  {'met' if passed else 'MISS'} {row}: {text}" for row, text, passed in result.checks]
    return "\n".join(lines)


# REPORT

def verdict(result):
    if result.error:
        return f"FAIL: {result.error}"
    failed = [f"{failure} (a miss)" for failure in result.failures]
    unmeasured = []
    for row, text, passed in result.checks:
        if passed:
            continue
        if result.failures and re.match(r"signoff: row \S+ not measured: \d+ of \d+ runs gave no value", text):
            unmeasured.append(row)      # the failed run above, which signoff names for each row
        else:
            failed.append(f"{row} ({text})")
    if unmeasured:
        failed.append(f"not measured in the failed runs: {', '.join(unmeasured)}")
    return "FAIL: " + "; ".join(failed) if failed else f"pass ({len(result.checks)} rows)"


def pushing_table(cases, results):
    """Each run of the pushing cases, nominal and every sample, against the sweep's target."""
    targets = {row["figure"].partition(".")[2]: row for row in SWEEP_TARGETS}
    lines = [
        "## Supply pushing with mismatch",
        "",
        f"The pushing bench trims at 1.2 V and runs the trimmed code at 1.08 and 1.32 V, at each corner "
        f"of the limits file with {PUSHING_SAMPLES} mismatch samples of the binding rows' fixed seed. The "
        f"sweep's own target is every run within -6 to +6% (low_pct and high_pct), on top of the locked "
        f"rows supply_pushing_low and supply_pushing_high (-8 to +8%), which judge the same runs in the "
        f"table above. A run that failed is a miss.",
        "",
        "| Case | Run | Code | f at 1.2 V, MHz | low_pct | high_pct | Against +-6% |",
        "|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        if case.bench != "pushing":
            continue
        result = results.get(case.name)
        if result is None:
            lines.append(f"| {case.name} | | | | | | not run |")
            continue
        if result.error and not result.runs:
            lines.append(f"| {case.name} | | | | | | FAIL: {result.error} |")
            continue
        for label, values in result.runs.items():
            cells = [show(values[name]) if name in values else "" for name in PUSHING_FIGURES]
            if not all(name in values for name in targets):
                judged = "miss: the run failed"
            else:
                missed = [name for name, row in targets.items() if not row["min"] <= values[name] <= row["max"]]
                judged = "miss: " + ", ".join(missed) if missed else "met"
            lines.append(f"| {case.name} | {label} | " + " | ".join(cells) + f" | {judged} |")
    return lines + [""]


def report(cases, results):
    lines = [
        "# Corner sweep",
        "",
        "Figures are from the schematics of the bias and the DAC with the C-only extraction of the "
        "drawn core, made by `make corners` outside CI. Each case runs one single-threaded ngspice at "
        "a time in its own folder, and up to JOBS cases run side by side. The points that "
        "`signoff run` already holds in CI (tt, ss_hot, ss_cold and ff_cold) are not run again in the "
        "trim sweep; the pushing cases run at those corners with mismatch samples, which CI does not "
        "run. A row that the specification gives at typical alone is judged only at tt, 1.2 V, 27 C, "
        "and stretch rows are left out. A run that failed is a miss of its case.",
        "",
        "| Case | Purpose | Run by | Command | Figures | Result | CPU s |",
        "|---|---|---|---|---|---|---|",
    ]
    total = 0.0
    for case in cases:
        result = results.get(case.name)
        how = "plain deck" if case.deck else "signoff sim"
        if result is None:
            lines.append(f"| {case.name} | {case.purpose} | {how} | `{case.command()}` | | not run | |")
            continue
        total += result.cpu_s
        figures = ", ".join(f"{name} {least:.4g}" if least == greatest else f"{name} {least:.4g}..{greatest:.4g}"
                            for name, (least, greatest) in result.figures.items())
        lines.append(f"| {case.name} | {case.purpose} | {how} | `{case.command()}` | {figures} | "
                     f"{verdict(result)} | {result.cpu_s:.0f} |")
    done = sum(case.name in results for case in cases)
    planned = sum(case.estimate() for case in cases) / 60
    lines += ["", f"{done} of {len(cases)} cases run, {total / 60:.1f} CPU minutes in all. "
              f"The whole plan is estimated at {planned:.0f} CPU minutes.", ""]
    lines += pushing_table(cases, results)
    (OUTPUT / "corners.md").write_text("\n".join(lines))


def load_results():
    results = {}
    for path in sorted((OUTPUT / "results").glob("*.json")):
        data = json.loads(path.read_text())
        results[data["case"]] = Result(**data)
    return results


def main(arguments):
    parser = argparse.ArgumentParser(description="process, supply and temperature sweep and crossings")
    parser.add_argument("cases", nargs="*", help="case names (default: every case)")
    parser.add_argument("--list", action="store_true", help="list the cases and their commands")
    parser.add_argument("--jobs", type=int, default=4,
                        help="cases run side by side, each with one single-threaded ngspice (default 4)")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs takes 1 or more")

    cases = plan()
    if options.list:
        for case in cases:
            print(f"{case.name}: {case.command()}, about {case.estimate()} CPU s")
        print(f"about {sum(case.estimate() for case in cases) / 60:.0f} CPU minutes in all")
        return 0
    names = {case.name for case in cases}
    unknown = [name for name in options.cases if name not in names]
    if unknown:
        print(f"corners.py: unknown case {', '.join(unknown)} (see --list)", file=sys.stderr)
        return 2

    rows = spec_rows() + SWEEP_TARGETS
    (OUTPUT / "results").mkdir(parents=True, exist_ok=True)
    results = load_results()
    chosen = [case for case in cases if not options.cases or case.name in options.cases]
    # The longest first, so that the last to start are short. Each result goes to its own file
    # as its case ends, and the report follows the plan's order, so the order of running does
    # not change what is written.
    chosen.sort(key=lambda case: -case.estimate())
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        running = {pool.submit(run_case, case, rows): case for case in chosen}
        for done in as_completed(running):
            case = running[done]
            results[case.name] = done.result()
            (OUTPUT / "results" / f"{case.name}.json").write_text(json.dumps(asdict(results[case.name])))
    report(cases, results)
    failed = [case.name for case in cases if case in chosen and not results[case.name].passed()]
    print(f"{len(chosen) - len(failed)} of {len(chosen)} cases passed"
          + (f", failed: {', '.join(failed)}" if failed else ""))
    print(f"wrote {OUTPUT / 'corners.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
