#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
from measure import MeasureError  # noqa: E402
from ring import BenchError  # noqa: E402

BENCH = "pushing"
SUPPLIES = (1.08, 1.2, 1.32)
PEAK_CODE = ring.HIGHEST
CORE = "xdut.xcore"
STAGE = "x0"                    # stage 0, whose output is n0
OUT = "n0"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
SWEEP_TOP = 0.6                 # Vsd of the reference current of the saturation sweep
SWEEP_DROP = 0.05               # saturation where the current falls this far below it
SWEEP_STEP = 0.002

INNER = ["sp", "se", "ne", "sn", "ictl", "vbn", "vdss_p", "vds_p", "ids_p", "vdss_n", "vds_n"]


class HeadroomError(Exception):
    pass


@dataclass
class Device:
    name: str                   # instance in the core, e.g. X91
    line: str                   # its line in the extraction, for the sweep

    def opvar(self, kind, variable):
        return f"@n.{CORE}.{self.name.lower()}.nsg13_lv_{kind}[{variable}]"


@dataclass
class Case:
    corner: str
    folder: Path
    template: Path
    code: int
    vsup: float
    pmos: Device
    nmos: Device
    units: int                  # fingers of stage 0's starving PMOS

    @property
    def name(self):
        return f"{BENCH}_code{self.code}_{self.vsup:g}V"


# THE RUN FOLDER

def starving_unit(cells, kind):
    """One finger of stage 0's starving device, drawn with its drain on the stage node."""
    node, rail = (f"{STAGE}_sp", "vdd") if kind == "pmos" else (f"{STAGE}_sn", "vss")
    pattern = re.compile(rf"^(X\S+)\s+{node}\s+\S+\s+{rail}\s+{rail}\s+sg13_lv_{kind}\s.*\bl=0\.5u\b.*$",
                         re.IGNORECASE | re.MULTILINE)
    match = pattern.search(cells)
    if not match:
        raise HeadroomError(f"no starving {kind} unit with its drain on {node} in the extraction")
    return Device(match[1], match[0])


def starving_units(cells):
    """Fingers of stage 0's starving PMOS: 1u/0.5u PMOS between sp and vdd in either orientation."""
    pattern = re.compile(rf"^X\S+\s+(?:{STAGE}_sp\s+\S+\s+vdd|vdd\s+\S+\s+{STAGE}_sp)\s+vdd\s+sg13_lv_pmos\s"
                         r".*\bw=1u\s+l=0\.5u\b", re.IGNORECASE | re.MULTILINE)
    units = len(pattern.findall(cells))
    if not units:
        raise HeadroomError(f"no starving PMOS units on {STAGE}_sp in the extraction")
    return units


def corner_cases(corner_folder, out):
    cells_path = corner_folder / "cells.spice"
    if not cells_path.is_file():
        raise HeadroomError(f"{cells_path}: no such file")
    cells = cells_path.read_text()
    pmos, nmos = starving_unit(cells, "pmos"), starving_unit(cells, "nmos")
    units = starving_units(cells)

    low = sorted(corner_folder.glob(f"{BENCH}_code*_{SUPPLIES[0]:g}V.sp"))
    if len(low) != 1:
        raise HeadroomError(f"{corner_folder}: {len(low)} decks at {SUPPLIES[0]:g} V, one expected "
                            "(the trimmed code's), so the bench did not finish")
    code = int(re.match(rf"{BENCH}_code(\d+)_", low[0].name)[1])
    cases = []
    for vsup in SUPPLIES:
        tag = "" if vsup == ring.NOMINAL_VSUP else f"_{vsup:g}V"
        template = corner_folder / f"{BENCH}_code{code}{tag}.sp"
        if not template.is_file():
            raise HeadroomError(f"{template}: no such file")
        for each in (code, PEAK_CODE):
            cases.append(Case(corner_folder.name, out / corner_folder.name, template, each, vsup,
                              pmos, nmos, units))
    return cases


# DECKS

def inner_vectors(case):
    nodes = [f"v({CORE}.{STAGE}_{node})" for node in INNER[:4]] + ["v(xdut.ictl)", f"v({CORE}.vbn)"]
    return nodes + [case.pmos.opvar("pmos", "vdss"), case.pmos.opvar("pmos", "vds"),
                    case.pmos.opvar("pmos", "ids"),
                    case.nmos.opvar("nmos", "vdss"), case.nmos.opvar("nmos", "vds")]


def deck(case):
    """The bench's deck with another code and name and with the inner vectors saved and written."""
    lines = case.template.read_text().splitlines()
    replaced = {"title": 0, "param": 0, "save": 0, "wrdata": 0}
    out = []
    for line in lines:
        if line.startswith("* kamphase ring bench"):
            line = f"* kamphase headroom rerun of {case.template.name}: code {case.code}, {case.vsup:g} V"
            replaced["title"] += 1
        elif line.startswith(".param code="):
            line = f".param code={case.code} vsup={case.vsup:g}"
            replaced["param"] += 1
        elif line.startswith("save "):
            line = "save " + " ".join(ring.VECTORS + inner_vectors(case))
            replaced["save"] += 1
        elif line.startswith("wrdata "):
            out.append(f"wrdata {case.name}.dat " + " ".join(ring.VECTORS))
            line = f"wrdata {case.name}_inner.dat " + " ".join(inner_vectors(case))
            replaced["wrdata"] += 1
        out.append(line)
    wrong = [key for key, count in replaced.items() if count != 1]
    if wrong:
        raise HeadroomError(f"{case.template}: not laid out as benches/ring.py writes its decks "
                            f"({', '.join(wrong)} lines)")
    return "\n".join(out) + "\n"


def sweep_deck(case, vsg):
    """One starving PMOS unit of the extraction, Vsd swept at the ring's gate voltage."""
    header = (case.template.parent / "header.spice").resolve()
    fields = case.pmos.line.split()
    unit = " ".join(["Xunit", "d", "g", "s", "s"] + fields[5:])
    return "\n".join([
        f"* saturation of one starving PMOS unit, {case.corner}, Vsg {vsg * 1e3:.1f} mV",
        f".include {header}",
        f"Vs s 0 {case.vsup:g}",
        f"Vg g 0 {case.vsup - vsg:.6f}",
        "Vsd s d 0",
        unit,
        ".control",
        f"dc Vsd 0 {SWEEP_TOP:g} {SWEEP_STEP:g}",
        f"wrdata {case.name}_sweep.dat i(Vsd)",
        ".endc",
        ".end",
    ]) + "\n"


def spice_init():
    osdi = sorted((Path(ring.environment("PDK_ROOT")) / OSDI).glob("*.osdi"))
    if not osdi:
        raise HeadroomError(f"no compiled models under $PDK_ROOT/{OSDI}")
    return "\n".join(["set num_threads=1"] + [f"osdi {path}" for path in osdi]) + "\n"


def simulate(case):
    case.folder.mkdir(parents=True, exist_ok=True)
    path = case.folder / f"{case.name}.sp"
    for suffix in (".dat", "_inner.dat"):
        (case.folder / f"{case.name}{suffix}").unlink(missing_ok=True)
    path.write_text(deck(case))
    ring.run_ngspice(case.folder, path, case.name)
    ring.report(f"{case.corner}/{case.name}: done")


# FIGURES

def at(time, value, moments):
    return float(np.mean(np.interp(moments, time, value)))


def saturation_sweep(case, vsg):
    """Vsd at which one unit's current falls SWEEP_DROP below its value at SWEEP_TOP, and that value."""
    name = f"{case.name}_sweep"
    path = case.folder / f"{name}.sp"
    path.write_text(sweep_deck(case, vsg))
    ring.run_ngspice(case.folder, path, name)
    data = np.loadtxt(case.folder / f"{name}.dat", ndmin=2)
    vsd, current = data[:, 0], np.abs(data[:, 1])
    target = (1 - SWEEP_DROP) * current[-1]
    if not np.isclose(vsd[-1], SWEEP_TOP) or current[0] >= target:
        raise MeasureError(f"{path}: sweep does not run from 0 to {SWEEP_TOP:g} V through the current")
    above = np.nonzero(current >= target)[0][0]
    saturation = np.interp(target, current[above - 1:above + 1], vsd[above - 1:above + 1])
    return float(saturation), float(current[-1])


def saturated_share(time, margin, spans):
    """Share of the time inside the spans (begin, end) during which margin is not negative."""
    inside = total = 0.0
    for begin, end in spans:
        grid = np.linspace(begin, end, 401)
        inside += np.mean(np.interp(grid, time, margin) >= 0) * (end - begin)
        total += end - begin
    return inside / total


def peaks(time, current, rises, falls):
    """Moment of the largest current from the end of the fall before each rise to its 80% crossing."""
    moments = []
    for begin, top in rises:
        before = falls[falls[:, 1] < begin, 1]
        if not len(before):
            raise MeasureError(f"no fall of {OUT} ends before its rise at {begin * 1e9:.4g} ns")
        inside = np.nonzero((time >= before[-1]) & (time <= top))[0]
        moments.append(time[inside[np.argmax(np.abs(current[inside]))]])
    return np.array(moments)


def figures(case):
    run = edges.read_run(case.folder / f"{case.name}.dat")
    time, ring_vectors = measure.read_wrdata(case.folder / f"{case.name}.dat", edges.NAMES)
    inner_time, inner = measure.read_wrdata(case.folder / f"{case.name}_inner.dat", INNER)
    if not np.array_equal(time, inner_time):
        raise MeasureError(f"{case.name}: the inner vectors' time differs from the ring's")
    vsup = case.vsup
    if abs(run.vsup - vsup) > 1e-3:
        raise MeasureError(f"{case.name}: en settles at {run.vsup:g} V, not {vsup:g} V")
    start, stop = edges.window(time, ring_vectors, vsup)
    out = ring_vectors[OUT]
    rises, falls = edges.edges(time, out, vsup, start, stop)
    if len(rises) < ring.MEASURE_PERIODS or len(falls) < ring.MEASURE_PERIODS:
        raise MeasureError(f"{case.name}: {len(rises)} rises and {len(falls)} falls of {OUT} in the window")
    _, every_fall = edges.edges(time, out, vsup, time[0], time[-1])
    top, bottom = rises[:, 1], falls[:, 1]      # 80% of a rise, 20% of a fall
    peak = peaks(time, inner["ids_p"], rises, every_fall)
    sp, se, ne, sn = (inner[node] for node in ("sp", "se", "ne", "sn"))
    vsg = vsup - at(time, inner["ictl"], top)
    sat5, unit_current = saturation_sweep(case, vsg)
    result = {
        "run": run,
        "vsg": vsg,
        "vdd_sp": vsup - at(time, sp, top),
        "sp_se": at(time, sp - se, top),
        "se_out": at(time, se - out, top),
        "vdss_p": at(time, inner["vdss_p"], top),
        "vds_p": at(time, inner["vds_p"], top),
        "sat5_p": sat5,
        "ip_sat": unit_current * case.units,
        "sat_share_p": saturated_share(time, vsup - sp - inner["vdss_p"], rises),
        "ip_peak": at(time, np.abs(inner["ids_p"]), peak) * case.units,
        "out_peak": at(time, out, peak),
        "sp_se_peak": at(time, sp - se, peak),
        "se_out_peak": at(time, se - out, peak),
        "vdd_sp_peak": vsup - at(time, sp, peak),
        "vdss_p_peak": at(time, inner["vdss_p"], peak),
        "out_ne": at(time, out - ne, bottom),
        "ne_sn": at(time, ne - sn, bottom),
        "sn": at(time, sn, bottom),
        "vdss_n": at(time, inner["vdss_n"], bottom),
        "vds_n": at(time, inner["vds_n"], bottom),
        "sat_share_n": saturated_share(time, sn - inner["vdss_n"], falls),
    }
    # the unit's own Vds is the stage node against the rail, which the node voltages must repeat
    for measured, own in (("vdd_sp", "vds_p"), ("sn", "vds_n")):
        if abs(result[measured] - abs(result[own])) > 2e-3:
            raise MeasureError(f"{case.name}: the starving unit's vds {result[own]:.4f} V differs "
                               f"from the node voltage {result[measured]:.4f} V, a wrong device")
    return result


def mv(value):
    return f"{value * 1e3:.0f}"


def tables(results):
    edge_rows = [(f"{case.corner}/{case.name}", result["run"]) for case, result in results]
    lines = ["Ring nodes, 20-80% edges in ps, mean over the measured periods", "", edges.table(edge_rows), "",
             f"Stage 0, PMOS side, mV, at the 80% crossing of {OUT}'s rises: Vsg of the starving PMOS, the "
             "drops across it, the enable and the two switches, its vdss (PSP operating point of one unit) "
             f"and the Vsd at which one unit's current falls {SWEEP_DROP * 100:g}% below its value at "
             f"{SWEEP_TOP:g} V (DC sweep at that Vsg); share of the 20-80% rise with vdd - sp above vdss.",
             "",
             "| Corner | vdd | code | MHz | Vsg | vdd - sp | sp - se | se - out | vdss | -5% | sat. share |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for case, result in results:
        lines.append(
            f"| {case.corner} | {case.vsup:g} | {case.code} | {result['run'].frequency / 1e6:.1f} | "
            + " | ".join(mv(result[key]) for key in ("vsg", "vdd_sp", "sp_se", "se_out", "vdss_p", "sat5_p"))
            + f" | {result['sat_share_p'] * 100:.0f}% |")
    lines += ["", f"Stage 0, PMOS side, at the peak starving current (largest from the end of the fall before "
              f"to the 80% crossing of {OUT}'s rise): the current of the {results[0][0].units} units "
              f"saturated (units x one unit at Vsd = {SWEEP_TOP:g} V, same Vsg) and at the peak, in uA; "
              f"{OUT} and the drops in mV.", "",
              "| Corner | vdd | code | Ip sat. | Ip peak | out | vdd - sp | sp - se | se - out | vdss |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for case, result in results:
        lines.append(
            f"| {case.corner} | {case.vsup:g} | {case.code} | {result['ip_sat'] * 1e6:.1f} | "
            f"{result['ip_peak'] * 1e6:.1f} | "
            + " | ".join(mv(result[key]) for key in ("out_peak", "vdd_sp_peak", "sp_se_peak", "se_out_peak",
                                                     "vdss_p_peak"))
            + " |")
    lines += ["", f"Stage 0, NMOS side, mV, at the 20% crossing of {OUT}'s falls: the drops across the switch, "
              "the enable and the starving NMOS, its vdss (PSP operating point of one unit), and the share of "
              "the 80-20% fall with sn above vdss.", "",
              "| Corner | vdd | code | out - ne | ne - sn | sn | vdss | sat. share |",
              "|---|---|---|---|---|---|---|---|"]
    for case, result in results:
        lines.append(f"| {case.corner} | {case.vsup:g} | {case.code} | "
                     + " | ".join(mv(result[key]) for key in ("out_ne", "ne_sn", "sn", "vdss_n"))
                     + f" | {result['sat_share_n'] * 100:.0f}% |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Where the headroom of a ring stage goes, from hand reruns of the pushing bench's decks.")
    parser.add_argument("folder", type=Path, help=f"run folder of signoff sim ... {BENCH}")
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="read the transients made before instead of running them")
    options = parser.parse_args(arguments)
    try:
        bench = options.folder / "spec" / BENCH
        corners = sorted(path for path in bench.glob("*") if path.is_dir()) if bench.is_dir() else []
        if not corners:
            raise HeadroomError(f"{bench}: no corner folders, not a run of the {BENCH} bench")
        out = options.folder / "headroom"
        cases = [case for corner in corners for case in corner_cases(corner, out)]
        if not options.reuse:
            for case in cases:
                case.folder.mkdir(parents=True, exist_ok=True)
                (case.folder / ".spiceinit").write_text(spice_init())
            with ThreadPoolExecutor(max_workers=max(1, options.j)) as pool:
                list(pool.map(simulate, cases))
        results = [(case, figures(case)) for case in cases]
    except (HeadroomError, BenchError, MeasureError) as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1
    text = tables(results)
    (out / "headroom.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
