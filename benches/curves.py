#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from ring import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURE_LINE = re.compile(r"(f_circuit_code(\d+)_mhz) = (\S+)")


def corner_curve(runs, corner):
    """The model's 64 codes and the transistors' codes 0, 32 and 63 from one model bench run."""
    folder = Path(runs) / "spec/model" / corner
    sweep_log, figures_log = folder / "vvp.log", folder / "command.log"
    for path in (sweep_log, figures_log):
        if not path.is_file():
            raise BenchError(f"{path}: no such file, so the model bench did not finish at {corner}")
    sweep = model.parse_model_sweep(sweep_log.read_text())
    points = {}
    for line in figures_log.read_text().splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            try:
                points[int(match.group(2))] = float(match.group(3))
            except ValueError:
                raise BenchError(f"{figures_log}: not a number in {line.strip()!r}") from None
    if sorted(points) != sorted(model.COMPARED_CODES):
        raise BenchError(f"{figures_log}: transistor frequencies at codes {sorted(points)}, "
                         f"{list(model.COMPARED_CODES)} expected")
    return [sweep[code]["freq_mhz"] for code in range(model.CODES)], points


def plot(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axhspan(400 * 0.985, 400 * 1.015, color="0.85", label="400 MHz within 1.5%")
    for (corner, (model_mhz, points)), colour in zip(curves.items(), ("C0", "C1", "C2", "C3")):
        axes.plot(range(len(model_mhz)), model_mhz, color=colour, label=f"{corner}, model")
        axes.plot(list(points), list(points.values()), "o", color=colour, fillstyle="none")
    axes.plot([], [], "o", color="0.3", fillstyle="none", label="whole circuit, transistors")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xlim(0, 63)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def main(arguments):
    parser = argparse.ArgumentParser(description="Code-to-frequency curves from the model bench runs of a signoff run.")
    parser.add_argument("--runs", default="build/signoff/kamphase")
    parser.add_argument("--png", default="doc/code_frequency.png")
    parser.add_argument("--title", default="Code to frequency, model bench of signoff run (extracted core)")
    options = parser.parse_args(arguments)
    curves = {corner: corner_curve(ROOT / options.runs, corner) for corner in CORNERS}
    for corner, (model_mhz, points) in curves.items():
        print(f"{corner}: model {model_mhz[0]:.1f} to {model_mhz[-1]:.1f} MHz, transistors "
              + ", ".join(f"code {code} {value:.1f}" for code, value in points.items()))
    plot(curves, ROOT / options.png, options.title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OSError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        sys.exit(1)
