#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# Corners that the supply, temperature and passive ranges allow but the locked corners leave out
CROSSINGS = [
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.14, "temp": -40, "passives": "bcs",
     "case": "slow and cold at low supply, passives at the end that ss_cold does not take"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 125, "passives": "bcs",
     "case": "fast and hot at low supply"},
    {"name": "ss_hot_bcs", "process": "ss", "vdd": 1.14, "temp": 125, "passives": "bcs",
     "case": "slow transistors against fast passives"},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 1.26, "temp": -40, "passives": "wcs",
     "case": "fast transistors against slow passives"},
    {"name": "tt_cold", "process": "tt", "vdd": 1.2, "temp": -40, "passives": None,
     "case": "typical at the cold end"},
    {"name": "tt_hot", "process": "tt", "vdd": 1.2, "temp": 125, "passives": None,
     "case": "typical at the hot end"},
]

# Bars of the project's own at one crossing: (bench, crossing, figure, "min" or "max", bar, unit, source)
BARS = [
    ("sparams", "ss_hot_bcs", "s21_min_db", "min", 10.3, "dB", "bias headroom, the result row"),
    ("noise", "ss_hot_bcs", "nf_max_db", "max", 4.0, "dB", "bias headroom, the result row"),
]

SCRATCH = Path("build/crossings")
FIGURE = re.compile(r"\b\w+=-?[\d.]")
MISSED = re.compile(r"^row (\w+), missed")
UNMEASURED = re.compile(r"^row (\w+), not measured")


def includes_of(text, source):
    match = re.search(r"^include\s*=\s*(.+)$", text, re.MULTILINE)
    if not match:
        return None, []
    try:
        value = tomllib.loads(f"include = {match.group(1)}")["include"]
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"crossings: {source}: include must be on one line ({error})")
    return match, [value] if isinstance(value, str) else list(value)


def copy_with_includes(source, scratch):
    """Copy a configuration and every file it includes into scratch, with the includes pointed at the copies."""
    text = source.read_text()
    match, included = includes_of(text, source)
    copies = [copy_with_includes(Path(path), scratch) for path in included]
    if match:
        line = "include = [" + ", ".join(f'"{copy}"' for copy in copies) + "]"
        text = text[:match.start()] + line + text[match.end():]
    target = scratch / source.name
    target.write_text(text)
    return target


def corner_table(corner):
    lines = ["", "[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
             f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}']
    if corner["passives"]:
        lines += [f'{kind} = "{corner["passives"]}"' for kind in ("res", "cap", "hbt")]
    return "\n".join(lines) + "\n"


def informative_rows(config):
    """Rows that do not bind at a crossing: those locked at named corners only, and stretch rows."""
    rows = {}
    _, included = includes_of(config.read_text(), config)
    for path in included:
        rows.update(informative_rows(Path(path)))
    for spec in tomllib.loads(config.read_text()).get("spec", []):
        if "corners" in spec:
            rows[spec["name"]] = "locked at " + ", ".join(spec["corners"]) + " alone"
        elif spec.get("stretch"):
            rows[spec["name"]] = "stretch"
    return rows


def netlist_kinds(config, benches, corner):
    """Whether each listed cell was simulated as its schematic or its extraction, from a run's cells.spice."""
    cells = tomllib.loads(config.read_text()).get("library", {}).get("cells", [])
    for bench in benches:
        path = SCRATCH / "runs" / bench / "spec" / bench / corner / "cells.spice"
        if path.is_file():
            break
    else:
        return "no cells.spice was written"
    text = path.read_text(errors="replace")
    kinds = []
    for cell in cells:
        body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            kinds.append(f"{cell} not found")
        elif re.search(r"\bpre_layout=0\b", body.group(1)):
            kinds.append(f"{cell} extracted")
        else:
            kinds.append(f"{cell} schematic")
    return ", ".join(kinds) + f" (read from {path})"


def run_bench(config, bench, corners, jobs):
    out = SCRATCH / "runs" / bench
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print("+ " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return command, result


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--corner-tables", action="store_true",
                        help="print the crossings as [[corner]] tables for a scratch configuration, and run nothing")
    parser.add_argument("--config", type=Path, default=Path("signoff/babuwb.toml"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", type=Path, default=Path("runs/crossings.txt"))
    args = parser.parse_args()
    if args.corner_tables:
        print("".join(corner_table(corner) for corner in CROSSINGS), end="")
        return 0
    if not args.benches:
        parser.error("name at least one bench")

    # SCRATCH CONFIGURATION
    SCRATCH.mkdir(parents=True, exist_ok=True)
    config = copy_with_includes(args.config, SCRATCH)
    with config.open("a") as handle:
        handle.write("\n# CROSSINGS\n")
        for corner in CROSSINGS:
            handle.write(corner_table(corner))
    check = subprocess.run(["signoff", "validate", str(config)], capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"crossings: {config} does not validate:\n{check.stdout}{check.stderr}")

    # RUNS
    names = [corner["name"] for corner in CROSSINGS]
    sections, failures, misses, bar_misses = [], [], [], []
    for bench in args.benches:
        command, result = run_bench(config, bench, names, args.jobs)
        lines = result.stdout.splitlines()
        kept = [line for line in lines if line.startswith((f"{bench} ", "row "))]
        for name in names:
            figures = [line for line in kept if line.startswith(f"{bench} {name}:")]
            if not figures or not FIGURE.search(figures[0]):
                failures.append(f"{bench} at {name}")
        failures += [f"{bench}: row {match.group(1)} not measured" for match in map(UNMEASURED.match, kept) if match]
        bench_misses = [line for line in kept if MISSED.match(line)]
        # signoff sim exits non-zero on a missed row as well, so only an exit with no miss is a failure
        if result.returncode != 0 and not bench_misses:
            failures.append(f"{bench}: signoff sim exited with {result.returncode}")
            kept += [f"  {line}" for line in result.stderr.splitlines()[-15:]]
        misses += bench_misses
        for bar_bench, corner, figure, sense, bar, unit, source in BARS:
            if bar_bench != bench:
                continue
            line = next((line for line in kept if line.startswith(f"{bench} {corner}:")), "")
            found = re.search(rf"\b{figure}=(-?[\d.]+(?:[eE][-+]?\d+)?)", line)
            if not found:
                failures.append(f"{bench}: no {figure} at {corner} for the bar of {source}")
                continue
            value = float(found.group(1))
            met = value >= bar if sense == "min" else value <= bar
            words = "at least" if sense == "min" else "at most"
            text = (f"bar {figure} at {corner}, {'met' if met else 'missed'}: {value:g} {unit} "
                    f"({words} {bar:g}; {source})")
            kept.append(text)
            if not met:
                bar_misses.append(text)
        sections.append((" ".join(command), kept))

    # RECORD
    informative = informative_rows(args.config)
    binding = [line for line in misses if MISSED.match(line).group(1) not in informative]
    record = [
        f"# Written by make crossings on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}: "
        "each block's shortest bench at the crossings of the specification's ranges, run once outside CI",
        f"# Core: {netlist_kinds(args.config, args.benches, names[0])}",
        "",
        "Corners:",
    ]
    for corner in CROSSINGS:
        passives = f'res, cap and hbt {corner["passives"]}' if corner["passives"] else "typical passives"
        record.append(f'  {corner["name"]:12s} {corner["process"]}, {corner["vdd"]} V, {corner["temp"]} C, '
                      f'{passives} ({corner["case"]})')
    record += ["", "Rows that do not bind at the crossings, printed for information:"]
    record += [f"  {row}: {why}" for row, why in sorted(informative.items())]
    for command, kept in sections:
        record += ["", f"$ {command}"] + kept
    record += ["", f"Rows missed at a crossing: {len(binding)}"] + [f"  {line}" for line in binding]
    record += [f"Bars missed: {len(bar_misses)}"] + [f"  {line}" for line in bar_misses]
    record += [f"Failures: {len(failures)}"] + [f"  {failure}" for failure in failures]
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(record) + "\n")
    print(f"crossings: written to {args.record}; {len(binding)} rows missed, {len(bar_misses)} bars missed, "
          f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
