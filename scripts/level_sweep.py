#!/usr/bin/env python3
"""Held phases, tone error and SNDR of the real-number model against level, at each corner's Q and its opposite."""

import argparse
import dataclasses
import hashlib
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import lowlevel, model, sndr  # noqa: E402

LEVELS = tuple(range(-80, -50, 5)) + tuple(range(-50, -30, 2)) + tuple(range(-30, 1, 3))
CLIP_DB = 25


def corner_files(items):
    """(corner, path) of each CORNER=PATH item, every corner once."""
    pairs = []
    for item in items:
        corner, separator, path = item.partition("=")
        if not separator or not corner or not path:
            raise ValueError(f"{item!r} is not CORNER=PATH")
        if corner in (name for name, _ in pairs):
            raise ValueError(f"{corner} is given twice")
        pairs.append((corner, path))
    if not pairs:
        raise ValueError("need one CORNER=PATH or more")
    return pairs


def signs(parameters):
    """The parameters at their own Q and at the opposite sign of Q, with the words that name each."""
    if not math.isfinite(parameters.quality):
        raise ValueError("Q must be finite to take its opposite sign")
    return [("own", parameters), ("opposite", dataclasses.replace(parameters, quality=-parameters.quality))]


def figures_of(bits, amplitude):
    """Tone error (None when held) and SNDR (-inf when held) of one settled record."""
    error = lowlevel.tone_error_db(bits, amplitude)
    return error, (-math.inf if error is None else sndr.bitstream_sndr_db(bits))


def level_row(figures):
    """Held phases, the lowest and highest tone error of the others (None if every phase is held), worst SNDR."""
    errors = [error for error, _ in figures]
    found = lowlevel.summary(errors)
    return found.held, found.lowest, found.highest, min(figure for _, figure in figures)


def lower_end(sweep, tolerance=lowlevel.TOLERANCE_DB):
    """Lowest level from which upward every phase carries the tone within tolerance, None if the top level fails."""
    end = None
    for level in sorted(sweep, reverse=True):
        if not all(error is not None and abs(error) <= tolerance for error, _ in sweep[level]):
            break
        end = level
    return end


def below(sweep, end, tolerance=lowlevel.TOLERANCE_DB):
    """What the phases do at the levels under end: held, a wrong tone, or both."""
    under = [figures for level, figures in sweep.items() if end is None or level < end]
    if not under:
        return "not swept"
    held = sum(error is None for figures in under for error, _ in figures)
    wrong = [error for figures in under for error, _ in figures if error is not None and abs(error) > tolerance]
    words = []
    if held:
        words.append("held")
    if wrong:
        words.append(f"wrong tone from {min(wrong):+.1f} to {max(wrong):+.1f} dB")
    return " and ".join(words) if words else "tone within tolerance"


def shown_range(lowest, highest):
    return "" if lowest is None else f"{lowest:+.2f} to {highest:+.2f}"


def shown_sndr(figure):
    return "held" if figure == -math.inf else f"{figure:.1f}"


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, lines[0], rule, *lines[1:], rule]


def sweep_table(sweep):
    rows = [("Level (dBFS)", "Held phases", "Tone error (dB)", "SNDR, worst phase (dB)")]
    for level in sorted(sweep):
        held, lowest, highest, worst = level_row(sweep[level])
        rows.append((f"{level:g}", str(held), shown_range(lowest, highest), shown_sndr(worst)))
    return rst_table(rows)


def range_table(results):
    rows = [("Corner", "Q", "Usable from (dBFS)", "Below it")]
    for (corner, sign), (quality, sweep) in results.items():
        end = lower_end(sweep)
        rows.append((corner, f"{quality:+.0f} ({sign})", "none" if end is None else f"{end:g}", below(sweep, end)))
    return rst_table(rows)


def key(parameters, tone, program):
    text = model.settings(model.SETTLE_CYCLES + sndr.RECORD, parameters, tone)
    return hashlib.sha256((program.name + text).encode()).hexdigest()[:24]


def run_case(case, folder, cache, program):
    parameters, level, phase = case
    tone = model.Tone(lowlevel.amplitude_of(level), phase=phase)
    path = cache / f"{key(parameters, tone, program)}.json"
    if path.exists():
        stored = json.loads(path.read_text())
        return stored["error"], stored["sndr"]
    error, figure = figures_of(model.settled(parameters, tone, folder), tone.amplitude)
    # write under a private name first so that an interrupted sweep never leaves half a file
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps({"error": error, "sndr": figure}))
    partial.replace(path)
    return error, figure


def sweep_of(parameters, folder, workers):
    """Figures of every phase at every level, each record's figures kept so that a sweep run again resumes."""
    program = model.compile_model(folder)
    cache = Path(folder) / "figures"
    cache.mkdir(parents=True, exist_ok=True)
    cases = [(parameters, level, phase) for level in LEVELS for phase in sndr.PHASES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        figures = list(pool.map(lambda case: run_case(case, folder, cache, program), cases))
    count = len(sndr.PHASES)
    return {level: figures[count * i:count * (i + 1)] for i, level in enumerate(LEVELS)}


def plot(results, path, stamp):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=100, sharex=True)
    corners = list(dict.fromkeys(corner for corner, _ in results))
    for (corner, sign), (quality, sweep) in results.items():
        color = f"C{corners.index(corner)}"
        style = "-" if sign == "own" else "--"
        levels = sorted(sweep)
        worst_error, worst_sndr = [], []
        for level in levels:
            errors = [error for error, _ in sweep[level] if error is not None]
            # a record held for most of its length reads far under the input, so the axis is clipped
            worst_error.append(min(max(max(errors, key=abs), -CLIP_DB), CLIP_DB) if errors else math.nan)
            figure_db = min(value for _, value in sweep[level])
            worst_sndr.append(figure_db if figure_db > -math.inf else math.nan)
        label = f"{corner}, Q = {quality:+.0f}"
        top.plot(levels, worst_error, style, color=color, marker=".", linewidth=0.8, label=label)
        bottom.plot(levels, worst_sndr, style, color=color, marker=".", linewidth=0.8)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    top.axhspan(-lowlevel.TOLERANCE_DB, lowlevel.TOLERANCE_DB, color="0.9")
    top.set_ylim(-CLIP_DB - 2, CLIP_DB + 2)
    top.set_ylabel(f"tone error (dB), worst phase,\nclipped at ±{CLIP_DB:g} dB", fontsize=8)
    top.legend(fontsize=6, loc="upper right")
    bottom.axhline(0, color="0.5", linewidth=0.6)
    bottom.set_ylabel("SNDR (dB), worst phase", fontsize=8)
    bottom.set_xlabel("input level (dBFS)")
    bottom.set_xlim(-82, 2)
    top.set_title(f"model level sweep, {stamp}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/level_sweep.py"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", metavar="CORNER=FILE", help="the model bench's parameters.json")
    parser.add_argument("--out", default="doc/plots", help="folder for level_sweep.rst and level_sweep.png")
    parser.add_argument("--folder", default="build/level_sweep", help="folder for the compiled model and its runs")
    args = parser.parse_args(argv)

    files = corner_files(args.parameters)
    commit, date = model.provenance()
    results = {}
    for corner, path in files:
        for sign, parameters in signs(model.parameters_from_json(path)):
            results[(corner, sign)] = (parameters.quality, sweep_of(parameters, args.folder, model.WORKERS))
            quality, sweep = results[(corner, sign)]
            end = lower_end(sweep)
            print(f"{corner}, Q = {quality:+.0f} ({sign})")
            print("\n".join(sweep_table(sweep)))
            print(f"usable from {'none' if end is None else f'{end:g} dBFS'}, below it {below(sweep, end)}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    sources = ", ".join(f"{corner} from ``{path}``" for corner, path in files)
    phases = ", ".join(f"{phase:.3f}" for phase in sndr.PHASES)
    text = [".. generated by scripts/level_sweep.py, do not edit", "",
            f"Real-number model at commit {commit}, run on {date}, with the parameters of {sources}. Each corner "
            f"is run at its own Q and again with the sign of Q reversed. Every level holds the input phases {phases} "
            f"rad, each on a record of 2^16 samples after {model.SETTLE_CYCLES} cycles of settling. A phase is held "
            "when its record keeps one value or alternates at fs/2 throughout. The tone error is the signed error of "
            "the fitted tone against its input over the phases that are not held. A level counts as usable when "
            f"every phase carries the tone within {lowlevel.TOLERANCE_DB:g} dB, and the range starts at the lowest "
            "level from which every level upward is usable.", "", *range_table(results)]
    for (corner, sign), (quality, sweep) in results.items():
        text += ["", f"{corner}, Q = {quality:+.0f} ({sign} sign):", "", *sweep_table(sweep)]
    (out / "level_sweep.rst").write_text("\n".join(text) + "\n")
    plot(results, out / "level_sweep.png", f"{commit}, {date}")
    for line in range_table(results):
        print(line)


if __name__ == "__main__":
    main()
