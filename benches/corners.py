#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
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
# dac and core from the whole signoff run and the demonstration runs
RUN_COST = {"trim": 210, "dac": 35, "core": 95}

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

    def estimate(self):
        return RUN_COST[self.bench] * (1 + self.samples)

    def point(self):
        return self.process, self.vdd, self.temp

    def command(self):
        if self.deck:
            return (f"ngspice -b build/corners/runs/{self.name}/run.sp (mos_{self.process}, "
                    f"res/cap/hbt_{self.passives}, {self.vdd:g} V, {self.temp:g} C)")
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

    def passed(self):
        return not self.error and all(passed for _, _, passed in self.checks)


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

def run_timed(arguments, folder, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        completed = subprocess.run(arguments, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return completed.returncode, Path(log).read_text(errors="replace"), cpu


def number(text):
    try:
        return float(text)
    except ValueError:
        raise CornerError(f"unparsed value {text!r}") from None


def signoff_figures(text, bench):
    figures = {}
    pattern = re.compile(rf"^{re.escape(bench)} (.+?)( mismatch)?: (.+)$", re.MULTILINE)
    for where, mismatch, values in pattern.findall(text):
        for item in values.split(", "):
            name, _, value = item.partition("=")
            if mismatch:
                match = re.fullmatch(r"(\S+?)\.\.(\S+?)\(sigma \S+\)", value)
                if not match:
                    raise CornerError(f"unparsed mismatch figure {item!r}")
                least, greatest = number(match.group(1)), number(match.group(2))
            else:
                least = greatest = number(value)
            old = figures.get(name, [least, greatest])
            figures[name] = [min(old[0], least), max(old[1], greatest)]
    return figures


def run_signoff(case, folder, result):
    arguments = case.command().split() + ["--out", str(folder / "signoff")]
    code, text, result.cpu_s = run_timed(arguments, ROOT, folder / "signoff.log")
    result.signoff_rows = re.findall(r"^row .+$", text, re.MULTILINE)
    result.figures = signoff_figures(text, case.bench)
    # signoff sim also exits 1 for a row that it calls missed, which judge() weighs where the row
    # applies, so only an exit without the bench's figures is an error here
    if code != 0 and not result.figures:
        reasons = re.findall(rf"^{re.escape(case.bench)} .+?: ([^=]+?)(?:; see .*)?$", text, re.MULTILINE)
        reason = f" ({reasons[0]})" if reasons else ""
        raise CornerError(f"signoff sim exited with {code}{reason}, see {folder / 'signoff.log'}")
    if not result.figures:
        raise CornerError(f"signoff sim printed no {case.bench} figures, see {folder / 'signoff.log'}")
    if case.samples and not re.search(rf"^{re.escape(case.bench)} .+? mismatch:", text, re.MULTILINE):
        raise CornerError("no mismatch figures although samples were asked for")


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
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        completed = subprocess.run(post.split(), cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                   capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        result.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        (folder / "post.log").write_text(completed.stdout + completed.stderr)
        if completed.returncode != 0:
            raise CornerError(f"the post script failed ({completed.stderr.strip()}), see {folder / 'post.log'}")
        text = completed.stdout
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        result.figures[name] = [number(value)] * 2
    if not result.figures:
        raise CornerError(f"the deck printed no figures, see {folder / 'run.log'}")


def bench_post(bench):
    for entry in config().get("bench", []):
        if entry.get("name") == bench:
            return entry.get("post")
    raise CornerError(f"{CONFIG} has no bench named {bench}")


def run_case(case, rows):
    folder = OUTPUT / "runs" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    result = Result(case.name)
    try:
        (run_deck if case.deck else run_signoff)(case, folder, result)
        judge(result, case, rows)
    except CornerError as error:
        result.error = str(error)
    print(f"{case.name}: {'pass' if result.passed() else 'FAIL'} in {result.cpu_s:.0f} CPU s "
          f"({time.monotonic() - began:.0f} s){', ' + result.error if result.error else ''}", flush=True)
    return result


# REPORT

def report(cases, results):
    lines = [
        "# Corner sweep",
        "",
        "Figures are from the schematics of the bias and the DAC with the C-only extraction of the "
        "drawn core, made by `make corners` outside CI. Each case runs one ngspice at a time. The "
        "points that `signoff run` already holds in CI (tt, ss_hot, ss_cold and ff_cold) are not run "
        "again. A row that the specification gives at typical alone is judged only at tt, 1.2 V, "
        "27 C, and stretch rows are left out.",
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
        if result.error:
            verdict = f"FAIL: {result.error}"
        else:
            failed = [f"{row} ({text})" for row, text, passed in result.checks if not passed]
            verdict = "FAIL: " + "; ".join(failed) if failed else f"pass ({len(result.checks)} rows)"
        lines.append(f"| {case.name} | {case.purpose} | {how} | `{case.command()}` | {figures} | "
                     f"{verdict} | {result.cpu_s:.0f} |")
    done = sum(case.name in results for case in cases)
    planned = sum(case.estimate() for case in cases) / 60
    lines += ["", f"{done} of {len(cases)} cases run, {total / 60:.1f} CPU minutes in all. "
              f"The whole plan is estimated at {planned:.0f} CPU minutes.", ""]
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
    options = parser.parse_args(arguments)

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

    rows = spec_rows()
    (OUTPUT / "results").mkdir(parents=True, exist_ok=True)
    results = load_results()
    failed = 0
    for case in cases:
        if options.cases and case.name not in options.cases:
            continue
        results[case.name] = run_case(case, rows)
        (OUTPUT / "results" / f"{case.name}.json").write_text(json.dumps(asdict(results[case.name])))
        failed += not results[case.name].passed()
    report(cases, results)
    print(f"wrote {OUTPUT / 'corners.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
