#!/usr/bin/env python3
"""Generates doc/crossings.rst from the runs of make crossings: the sim folders, their printed output and the configuration."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = ["ota", "comparator", "offset", "tap_driver", "bias", "capbank", "startup", "resonator"]
TRIM_BENCH = "trim_range"
TRIM_FIGURES = ["bridge_scale", "trim_code", "trim_f0_khz", "trim_error_pct", "f0_code0_khz", "f0_code511_khz"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")
ERRORS = ("error", "aborted", "timestep too small", "traceback")


def load_config(path):
    """Corners and rows of a configuration and of every file it includes."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    corners, rows = [], []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = load_config(ROOT / name)
        corners += more_corners
        rows += more_rows
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


def read_run(folder):
    """Figures printed by one run, as {name: [values]}, and the first error line or None."""
    folder = Path(folder)
    logs = [folder / "run.log", folder / "command.log"]
    text = "\n".join(log.read_text(errors="replace") for log in logs if log.exists())
    if not text:
        return {}, "no log"
    figures, error = {}, None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        elif error is None and any(word in line.lower() for word in ERRORS):
            error = line.strip()
    if error is None and not figures:
        error = "no figure printed"
    return figures, error


def sim_failures(text, benches):
    """{(bench, corner): message} for every run that signoff sim reported as failed."""
    failures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) (\w+): (.*)$", line)
        if match and match.group(1) in benches and not re.match(r"\w+=", match.group(3)):
            failures[match.group(1), match.group(2)] = match.group(3)
    return failures


def excess(value, row):
    """How far a value lies outside its row, zero when it meets it."""
    return max(row.get("min", value) - value, value - row.get("max", value), 0.0)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def judge(runs, rows):
    """Every (bench, figure, corner, row, worst value) where a value misses its row."""
    misses = []
    for (bench, corner), (figures, _) in runs.items():
        for row in rows:
            if row.get("stretch"):
                continue
            row_bench, _, name = row["figure"].partition(".")
            if row_bench != bench or name not in figures:
                continue
            worst = max(figures[name], key=lambda value: excess(value, row))
            if excess(worst, row) > 0:
                misses.append((bench, name, corner, row, worst))
    return misses


def trim_cases(figures):
    """One dict of TRIM_FIGURES for each bridge scaling that the trim range bench printed, in its order."""
    counts = {len(figures.get(name, [])) for name in TRIM_FIGURES}
    if len(counts) != 1:
        raise ValueError(f"{TRIM_BENCH} printed its figures unevenly: "
                         + ", ".join(f"{name} {len(figures.get(name, []))}" for name in TRIM_FIGURES))
    return [dict(zip(TRIM_FIGURES, values)) for values in zip(*(figures.get(name, []) for name in TRIM_FIGURES))]


def trim_section(corners, runs, rows):
    """The trim range table, one line per corner and bridge scaling."""
    limits = {name: [row for row in rows if row["figure"] == f"{TRIM_BENCH}.{name}" and not row.get("stretch")]
              for name in ("trim_code", "trim_error_pct")}
    missing = [name for name, found in limits.items() if not found]
    if missing:
        raise ValueError(f"no row for {', '.join(f'{TRIM_BENCH}.{name}' for name in missing)}")
    lines = [
        "Trim range",
        "----------",
        "",
        "The resistor corners of the kit move poly and diffusion together, while the process variation",
        "draws them apart (sigma 3.5% for res_high_po and 2.5% for res_generic_nd, about ±13% on their",
        "ratio at 3 sigma), and the transresistance of the T-networks follows that ratio. A ``.param``",
        "after the kit's library does not reach its sheet parameters, so the ``trim_range`` bench copies",
        "the passive core that it simulates (extracted, with the layout key) with the length of both",
        "diffusion bridges times 1.13 (diffusion high) and times 0.87 (diffusion low), and runs the trim search",
        "at 27 °C and 1.8 V on each copy, at the corners of the specification and at every crossing. The",
        "code must lie from " + " and ".join(limit_text(row) for row in limits["trim_code"])
        + ", and the error of f0 at that code against 250 kHz from "
        + " and ".join(limit_text(row) for row in limits["trim_error_pct"]) + ".",
        "",
    ]
    body, failed = [], []
    for corner in corners:
        figures, error = runs[TRIM_BENCH, corner]
        if error:
            failed.append((corner, error))
        try:
            cases = trim_cases(figures)
        except ValueError:
            cases = []
        for case in cases:
            cells = [corner, f"{case['bridge_scale']:g}"]
            for name, text in [("trim_code", f"{case['trim_code']:.0f}"),
                               ("trim_f0_khz", f"{case['trim_f0_khz']:.3f}"),
                               ("trim_error_pct", f"{case['trim_error_pct']:+.3f}")]:
                if any(excess(case[name], row) > 0 for row in limits.get(name, [])):
                    text += " (miss)"
                cells.append(text)
            cells += [f"{case['f0_code0_khz']:.1f}", f"{case['f0_code511_khz']:.1f}"]
            body.append(cells)
    for corner, error in failed:
        lines += [f"The run at {corner} failed: ``{error}``.", ""]
    if body:
        lines += table(["Corner", "Bridge length (times drawn)", "Code", "f0 (kHz)", "Error (%)", "f0 at code 0 (kHz)",
                        "f0 at code 511 (kHz)"], body)
    else:
        lines.append("No case was printed at any corner.")
    lines.append("")
    return lines


def tree_state():
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes" if changed else "")


def format_values(values):
    """Distinct values to four digits, since a deck often prints a measure and then echoes it."""
    texts = []
    for value in values:
        text = f"{value:.4g}"
        if text not in texts:
            texts.append(text)
    return ", ".join(texts)


def table(headers, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [headers, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return out


def report(out, config, printed, trim_out, trim_printed):
    corners, rows = load_config(config)
    base = {corner["name"] for corner in load_config(ROOT / "signoff/giabandpassfir.toml")[0]}
    crossings = [corner for corner in corners if corner["name"] not in base]
    if not crossings:
        raise ValueError(f"{config} adds no corner")

    reported = sim_failures(Path(printed).read_text(), BENCHES)
    runs, stamps = {}, []
    for bench in BENCHES:
        for corner in crossings:
            folder = Path(out) / "spec" / bench / corner["name"]
            figures, error = read_run(folder)
            runs[bench, corner["name"]] = figures, reported.get((bench, corner["name"]), error)
            stamps += [log.stat().st_mtime for log in folder.glob("*.log")]
    if not stamps:
        raise ValueError(f"no run under {out}")

    # the trim range runs at every corner, so it has its own sim folder
    reported = sim_failures(Path(trim_printed).read_text(), [TRIM_BENCH])
    trim_runs = {}
    for corner in corners:
        folder = Path(trim_out) / "spec" / TRIM_BENCH / corner["name"]
        figures, error = read_run(folder)
        if not error:
            try:
                trim_cases(figures)
            except ValueError as garbled:
                error = str(garbled)
        trim_runs[TRIM_BENCH, corner["name"]] = figures, reported.get((TRIM_BENCH, corner["name"]), error)
        stamps += [log.stat().st_mtime for log in folder.glob("*.log")]
    day = datetime.date.fromtimestamp(max(stamps)).isoformat()
    misses = judge(runs, rows)
    missed = {(bench, name, corner) for bench, name, corner, _, _ in misses}
    misses += judge(trim_runs, rows)

    lines = [
        "Corner crossings",
        "================",
        "",
        "The blocks are run at corners beyond the three of the specification, in which process, supply,",
        "temperature and passives move apart. These runs are not part of the sign-off. Every figure comes",
        "from the schematic cells, with the DAC array and the resonator's passive core extracted from their",
        f"drawn layouts wherever a bench holds them, run on {day} from commit {tree_state()} by",
        "``make crossings``, which runs the",
        "shortest bench of each block once at each crossing, without mismatch. This document is generated",
        "by ``scripts/crossings_report.py`` from those runs and is not edited by hand.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    lines += table(["Name", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                   [[c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} °C",
                     c.get("res", "typical")] for c in crossings])
    lines += ["", "Figures", "-------", "",
              "A figure printed more than once by its bench (one value per OTA, or per trim bit) lists every",
              "value. A value that misses a row of the project is marked miss. Rows with mismatch samples",
              "are judged here on the nominal run.", ""]

    for bench in BENCHES:
        lines += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        failed = [(corner["name"], runs[bench, corner["name"]][1]) for corner in crossings
                  if runs[bench, corner["name"]][1]]
        for corner, error in failed:
            lines += [f"The run at {corner} failed: ``{error}``.", ""]
        names = []
        for corner in crossings:
            for name in runs[bench, corner["name"]][0]:
                if name not in names:
                    names.append(name)
        if not names:
            lines += ["No figure was printed at any crossing.", ""]
            continue
        body = []
        for name in names:
            limits = [limit_text(row) for row in rows
                      if row["figure"] == f"{bench}.{name}" and not row.get("stretch")]
            cells = [f"``{name}``", "; ".join(limits)]
            for corner in crossings:
                values = runs[bench, corner["name"]][0].get(name)
                text = format_values(values) if values else "none"
                if (bench, name, corner["name"]) in missed:
                    text += " (miss)"
                cells.append(text)
            body.append(cells)
        lines += table(["Figure", "Limit", *[c["name"] for c in crossings]], body)
        lines.append("")

    lines += trim_section([corner["name"] for corner in corners], trim_runs, rows)

    lines += ["Misses", "------", ""]
    runs |= trim_runs
    failures = [(bench, corner, runs[bench, corner][1]) for bench, corner in runs if runs[bench, corner][1]]
    if not misses and not failures:
        lines += ["Every figure meets its rows at every crossing, and every run completed.", ""]
    else:
        body = [[f"``{bench}.{name}``", row["name"], limit_text(row), corner, f"{worst:.4g}"]
                for bench, name, corner, row, worst in misses]
        body += [[f"``{bench}``", "run failed", "", corner, error] for bench, corner, error in failures]
        lines += table(["Figure", "Row", "Limit", "Crossing", "Worst value"], body)
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("config")
    parser.add_argument("printed")
    parser.add_argument("trim_out")
    parser.add_argument("trim_printed")
    args = parser.parse_args(argv)
    try:
        print(report(args.out, args.config, args.printed, args.trim_out, args.trim_printed))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings_report: {error}")


if __name__ == "__main__":
    main()
