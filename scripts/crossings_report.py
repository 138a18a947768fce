#!/usr/bin/env python3
"""Generates doc/crossings.rst from the runs of make crossings: the sim folder, its printed output and the configuration."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = ["ota", "comparator", "offset", "tap_driver", "bias", "capbank", "startup", "resonator"]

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


def report(out, config, printed):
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
    day = datetime.date.fromtimestamp(max(stamps)).isoformat()
    misses = judge(runs, rows)
    missed = {(bench, name, corner) for bench, name, corner, _, _ in misses}

    lines = [
        "Corner crossings",
        "================",
        "",
        "The blocks are run at corners beyond the three of the specification, in which process, supply,",
        "temperature and passives move apart. These runs are not part of the sign-off. Every figure comes",
        "from the schematic cells, with the DAC array extracted from its drawn layout wherever a bench holds",
        f"it, run on {day} from commit {tree_state()} by ``make crossings``, which runs the",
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

    lines += ["Misses", "------", ""]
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
    args = parser.parse_args(argv)
    try:
        print(report(args.out, args.config, args.printed))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings_report: {error}")


if __name__ == "__main__":
    main()
