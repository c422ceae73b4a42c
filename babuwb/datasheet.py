import argparse
import contextlib
import csv
import io
import math
import os
import shlex
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
from matplotlib import rcParams
from matplotlib.figure import Figure

from babuwb import MeasurementError
from babuwb.figures import _parser as figures_parser
from babuwb.netlist import core_cards, radio_figures
from babuwb.noise import noise_figure_db, noise_figures
from babuwb.raw import read_plot
from babuwb.sparams import BAND_START, BAND_STOP, db, read_touchstone, rollet, sparam_figures
from babuwb.wake import SETTLE_BAND_DB, VECTORS, logic_edge, tone_envelope, wake_figures

SCRIPT = "babuwb/datasheet.py"
SCHEMATIC = "circuits/babuwb_core.sp"
LIMITS = "signoff/babuwb.limits.toml"
CONFIG = "signoff/babuwb.toml"
WIDTH, HEIGHT, DPI = 6.0, 3.5, 100
SENSITIVITY_COLUMNS = ["corner", "lead_ns", "loss_db"]
K_TOP = 3.0  # k rises past 1000 at 0.1 GHz, so the axis stops where the margin can be read
WAKE_FLOOR_DB = -6.0

BOUNDS = {
    "s21": ("s21_band", "min"),
    "s11": ("s11_band", "max"),
    "noise_figure": ("nf_band", "max"),
    "k": ("stability_k", "min"),
    "delta": ("stability_delta", "max"),
    "wake": ("wake_time", "max"),
}
HIGH_BOUNDS = {            # project rows, in the configuration rather than the locked file
    "s21_high": ("s21_high_band", "min"),
    "s11_high": ("s11_high_band", "max"),
    "noise_figure_high": ("nf_high_band", "max"),
    "k_high": ("stability_k_high", "min"),
    "delta_high": ("stability_delta_high", "max"),
}
SOURCES = {"extraction": "extracted core", "schematic": "schematic", "model": "Python model"}


@dataclass
class Curves:
    source: str
    corners: dict  # corner name to whatever the figure draws
    table: str = ""  # a file read from outside the run folder
    labels: dict = None  # corner name to its legend text, with the judged figure


@dataclass(frozen=True)
class Setting:
    suffix: str  # on its benches, figures and limits
    band: tuple  # edges of the band sweep (Hz)
    title: str  # added to its figures' titles


LOW = Setting("", (BAND_START, BAND_STOP), "")
HIGH = Setting("_high", (6.0e9, 10.6e9), " in the high setting")


# LIMITS AND CORNERS

def read_rows(path):
    """The file's own corners and rows, without those of a file that it includes."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
        corners = [corner["name"] for corner in data.get("corner", [])]
        rows = {row["name"]: row for row in data["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: cannot read its rows ({error})") from error
    return corners, rows


def read_limits(path):
    corners, rows = read_rows(path)
    if not corners:
        raise MeasurementError(f"{path}: no corner")
    return corners, rows


def row_bounds(path, rows, table):
    bounds = {}
    for figure, (name, side) in table.items():
        try:
            bounds[figure] = float(rows[name][side])
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: no '{side}' for row {name}") from None
    return bounds


def read_bounds(limits, config):
    """Corners and the limit that each figure draws, the locked rows' from the locked file."""
    corners, locked = read_limits(limits)
    _, project = read_rows(config)
    return corners, row_bounds(limits, locked, BOUNDS) | row_bounds(config, project, HIGH_BOUNDS)


# SOURCE OF THE NETLIST

def netlist_source(folder, schematic):
    """'extraction' or 'schematic', from the core that the run simulated."""
    cells = Path(folder) / "cells.spice"
    try:
        radio_figures(cells, schematic)
    except MeasurementError:
        # An extraction that lost rfmode on a finger also fails above, and must stay a failure.
        if any("pre_layout=0" in card for card in core_cards(cells)):
            raise
        return "schematic"
    return "extraction"


def corner_folders(run, bench, corners):
    folders = {}
    for corner in corners:
        folder = Path(run) / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no run folder for corner {corner}")
        folders[corner] = folder
    return folders


def one_source(sources, bench):
    found = set(sources.values())
    if len(found) != 1:
        mixed = ", ".join(f"{corner} {source}" for corner, source in sources.items())
        raise MeasurementError(f"{bench}: corners come from different netlists ({mixed})")
    return found.pop()


def read_bench(run, bench, corners, schematic, reader):
    folders = corner_folders(run, bench, corners)
    source = one_source({corner: netlist_source(folder, schematic)
                         for corner, folder in folders.items()}, bench)
    return Curves(source, {corner: reader(folder) for corner, folder in folders.items()})


# READERS

def read_sparams(folder, edges=LOW.band):
    wide = read_touchstone(folder / "wide.s2p")
    band = read_touchstone(folder / "band.s2p")
    sparam_figures(wide, band, str(folder / "wide.s2p"), str(folder / "band.s2p"), edges)
    return wide


def read_noise(folder, edges=LOW.band):
    path = folder / "noise.raw"
    plot = read_plot(path, ["frequency", "inoise_spectrum"])
    frequency = np.real(plot.vector("frequency"))
    inoise = np.real(plot.vector("inoise_spectrum"))
    noise_figures(frequency, inoise, str(path), edges)
    return frequency, noise_figure_db(inoise)


def wake_options(folder):
    """Stop time, EMF and tone of the run, from the command line of its own post script."""
    path = folder / "post.log.cmd"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        words = [word for line in shlex.split(path.read_text()) for word in shlex.split(line)]
        start = words.index("babuwb.figures") + 1
        with contextlib.redirect_stderr(io.StringIO()):
            options = figures_parser().parse_args(words[start:])
    except (ValueError, SystemExit):
        raise MeasurementError(f"{path}: no 'babuwb.figures wake' command with its options") from None
    if options.bench != "wake":
        raise MeasurementError(f"{path}: post script of the {options.bench} bench, not wake")
    return options


def read_wake(folder):
    """Envelope in dB against its settled value, from the enable edge, and the wake time."""
    options = wake_options(folder)
    path = folder / "wake.raw"
    plot = read_plot(path, VECTORS)
    time, rfout, enable, ready = (plot.vector(name) for name in VECTORS)
    figures = wake_figures(time, rfout, enable, ready, stop=options.stop, emf=options.emf,
                           tone=options.tone, label=str(path))

    # The wake figures' own envelope, so the curve crosses the band where wake_ns says
    edge = logic_edge(time, enable, "v(enable)")
    _, _, centre, _, level = tone_envelope(time, rfout, edge, options.stop, options.tone, str(path))
    after = centre >= edge
    return (centre[after] - edge) * 1e9, level[after], figures["wake_ns"]


def read_sensitivity(path, corners):
    """Loss against the enable lead for every corner, from the model's CSV."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    points = {}
    with path.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != SENSITIVITY_COLUMNS:
            raise MeasurementError(f"{path}: header is {header}, expected {SENSITIVITY_COLUMNS}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 3:
                raise MeasurementError(f"{path}: line {line} has {len(fields)} fields, expected 3")
            corner = fields[0].strip()
            if corner not in corners:
                raise MeasurementError(f"{path}: line {line} names corner '{corner}', "
                                       f"not one of {', '.join(corners)}")
            try:
                lead, loss = float(fields[1]), float(fields[2])
            except ValueError:
                raise MeasurementError(f"{path}: line {line} is not two numbers") from None
            if not (math.isfinite(lead) and math.isfinite(loss)):
                raise MeasurementError(f"{path}: line {line} holds a value that is not finite")
            if lead in points.setdefault(corner, {}):
                raise MeasurementError(f"{path}: line {line} repeats lead {lead:g} ns at {corner}")
            points[corner][lead] = loss

    missing = [corner for corner in corners if len(points.get(corner, {})) < 2]
    if missing:
        raise MeasurementError(f"{path}: fewer than two leads at {', '.join(missing)}")
    curves = {}
    for corner in corners:
        leads = sorted(points[corner])
        curves[corner] = (np.array(leads), np.array([points[corner][lead] for lead in leads]))
    return Curves("model", curves, str(path))


# JUDGED FIGURES

LABELS = {                 # figure: (row of values.csv, legend text)
    "s21": ("s21_band", "least {:.2f} dB"),
    "s11": ("s11_band", "greatest {:.2f} dB"),
    "noise_figure": ("nf_band", "greatest {:.2f} dB"),
    "stability": ("stability_k", "least k {:.3f}"),
    "wake": ("wake_time", "wake {:.1f} ns"),
    "s21_high": ("s21_high_band", "least {:.2f} dB"),
    "s11_high": ("s11_high_band", "greatest {:.2f} dB"),
    "noise_figure_high": ("nf_high_band", "greatest {:.2f} dB"),
    "stability_high": ("stability_k_high", "least k {:.3f}"),
}


def read_values(run, corners):
    """Each corner's judged figure of the rows in LABELS, from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as file:
        for record in csv.DictReader(file):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise MeasurementError(f"{path}: unreadable line {record} ({error})") from error
    labels = {}
    for figure, (row, text) in LABELS.items():
        labels[figure] = {}
        for corner in corners:
            if (row, corner) not in values:
                raise MeasurementError(f"{path}: no {row} at {corner}")
            labels[figure][corner] = f"{corner}, {text.format(values[(row, corner)])}"
    return labels


# DRAWING

def footer_text(run, table=""):
    if table:
        return f"Generated by {SCRIPT} from {run} and the model's table {table}."
    return f"Generated by {SCRIPT} from {run}."


def colours(corners):
    cycle = rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def new_figure(panels=1):
    figure = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes = figure.subplots(1, panels, squeeze=False)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.9, bottom=0.24, wspace=0.3)
    return figure, list(axes[0])


def finish(figure, axes, title, curves, run, legend="best", columns=1):
    figure.suptitle(f"{title}, {SOURCES[curves.source]}", fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.4, alpha=0.6)
        axis.tick_params(labelsize=8)
    axes[0].legend(fontsize=7, loc=legend, ncol=columns, framealpha=0.9)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(footer_text(run, curves.table), 130)), fontsize=6.5,
                color="0.35")
    return figure


def shade_band(axis, band):
    axis.axvspan(band[0] / 1e9, band[1] / 1e9, color="0.9", zorder=0)


def band_limit(axis, band, value, label):
    axis.hlines(value, band[0] / 1e9, band[1] / 1e9, colors="black", linestyles="--",
                linewidth=1.2, label=label, zorder=3)


def draw_sparameter(curves, labels, index, name, bound, side, setting, run):
    start, stop = (edge / 1e9 for edge in setting.band)
    title = f"{name}{setting.title} at every corner, {start:.1f} to {stop:.1f} GHz shaded"
    figure, axes = new_figure()
    axis = axes[0]
    shade_band(axis, setting.band)
    palette = colours(curves.corners)
    for corner, network in curves.corners.items():
        axis.plot(network.f / 1e9, db(network.s[:, index[0], index[1]]), color=palette[corner],
                  linewidth=1, label=labels[corner])
    band_limit(axis, setting.band, bound, f"limit {bound:g} dB, {side} in band")
    axis.set_xlim(0, 20)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel(f"{name} (dB)", fontsize=8)
    return finish(figure, axes, title, curves, run)


def draw_s21(curves, bounds, run, setting=LOW):
    key = "s21" + setting.suffix
    return draw_sparameter(curves, curves.labels[key], (1, 0), "S21", bounds[key], "least", setting, run)


def draw_s11(curves, bounds, run, setting=LOW):
    key = "s11" + setting.suffix
    return draw_sparameter(curves, curves.labels[key], (0, 0), "S11", bounds[key], "greatest", setting, run)


def draw_noise_figure(curves, bounds, run, setting=LOW):
    key = "noise_figure" + setting.suffix
    figure, axes = new_figure()
    axis = axes[0]
    palette = colours(curves.corners)
    for corner, (frequency, nf) in curves.corners.items():
        axis.plot(frequency / 1e9, nf, color=palette[corner], linewidth=1.2,
                  label=curves.labels[key][corner])
    bound = bounds[key]
    axis.axhline(bound, color="black", linestyle="--", linewidth=1.2, label=f"limit {bound:g} dB")
    axis.set_xlim(setting.band[0] / 1e9, setting.band[1] / 1e9)
    axis.set_ylim(0, bound + 1)
    axis.set_xlabel("Frequency (GHz)", fontsize=8)
    axis.set_ylabel("NF (dB), 290 K", fontsize=8)
    return finish(figure, axes, f"Noise figure from .noise{setting.title} at every corner", curves, run,
                  legend="lower center", columns=3)


def draw_stability(curves, bounds, run, setting=LOW):
    figure, axes = new_figure(panels=2)
    palette = colours(curves.corners)
    for corner, network in curves.corners.items():
        k, delta = rollet(network.s)
        axes[0].plot(network.f / 1e9, k, color=palette[corner], linewidth=1,
                     label=curves.labels["stability" + setting.suffix][corner])
        axes[1].plot(network.f / 1e9, delta, color=palette[corner], linewidth=1)
    k_bound, delta_bound = bounds["k" + setting.suffix], bounds["delta" + setting.suffix]
    axes[0].axhline(k_bound, color="black", linestyle="--", linewidth=1.2, label=f"limit {k_bound:g}")
    axes[1].axhline(delta_bound, color="black", linestyle="--", linewidth=1.2)
    axes[0].set_ylim(0.8, K_TOP)
    axes[1].set_ylim(0, 1.2)
    axes[0].set_ylabel(f"Rollet k (off scale above {K_TOP:g})", fontsize=8)
    axes[1].set_ylabel("|Delta|", fontsize=8)
    for axis in axes:
        axis.set_xscale("log")
        axis.set_xlim(0.1, 20)
        axis.set_xlabel("Frequency (GHz)", fontsize=8)
    return finish(figure, axes, f"Stability{setting.title}, 0.1 to 20 GHz, at every corner", curves, run)


def draw_wake(curves, bounds, run):
    figure, axes = new_figure()
    axis = axes[0]
    bound = bounds["wake"]
    axis.axhspan(-SETTLE_BAND_DB, SETTLE_BAND_DB, color="0.85", zorder=0,
                 label=f"+-{SETTLE_BAND_DB:g} dB")
    palette = colours(curves.corners)
    end = 0.0
    for corner, (since, level, wake) in curves.corners.items():
        axis.plot(since, np.maximum(level, WAKE_FLOOR_DB - 1), color=palette[corner], linewidth=1,
                  label=curves.labels["wake"][corner])
        end = max(end, since[-1])
    axis.axvline(bound, color="black", linestyle="--", linewidth=1.2, label=f"limit {bound:g} ns")
    axis.set_xlim(0, end)
    axis.set_ylim(WAKE_FLOOR_DB, 3)
    axis.set_xlabel("Time from the enable edge (ns)", fontsize=8)
    axis.set_ylabel("4 GHz tone against settled (dB)", fontsize=8)
    return finish(figure, axes, "Output tone envelope after enable", curves, run,
                  legend="lower right")


def draw_sensitivity(curves, bounds, run):
    figure, axes = new_figure()
    axis = axes[0]
    palette = colours(curves.corners)
    for corner, (lead, loss) in curves.corners.items():
        axis.plot(lead, loss, color=palette[corner], marker="o", markersize=3, linewidth=1,
                  label=corner)
    axis.set_xlabel("Enable lead before the preamble (ns)", fontsize=8)
    axis.set_ylabel("Sensitivity loss (dB)", fontsize=8)
    return finish(figure, axes, "Sensitivity loss against enable lead", curves, run)


DRAWERS = {"s21": draw_s21, "s11": draw_s11, "noise_figure": draw_noise_figure,
           "stability": draw_stability, "wake": draw_wake, "sensitivity_loss": draw_sensitivity,
           "s21_high": partial(draw_s21, setting=HIGH), "s11_high": partial(draw_s11, setting=HIGH),
           "noise_figure_high": partial(draw_noise_figure, setting=HIGH),
           "stability_high": partial(draw_stability, setting=HIGH)}


def save(figure, path, description):
    """Write through a temporary name, so a failed save never leaves part of a PNG."""
    path = Path(path)
    partial = path.with_name(path.stem + ".part.png")
    figure.savefig(partial, dpi=DPI, metadata={"Description": description, "Software": SCRIPT})
    os.replace(partial, path)


# RUN

def read_setting(run, corners, schematic, setting):
    """The small-signal figures' curves of one band setting, from its own sparams and noise benches."""
    sparams = read_bench(run, "sparams" + setting.suffix, corners, schematic,
                         partial(read_sparams, edges=setting.band))
    noise = read_bench(run, "noise" + setting.suffix, corners, schematic,
                       partial(read_noise, edges=setting.band))
    return {
        "s21" + setting.suffix: sparams,
        "s11" + setting.suffix: sparams,
        "noise_figure" + setting.suffix: noise,
        "stability" + setting.suffix: sparams,
    }


def read_curves(run, corners, schematic, sensitivity=None):
    """Every figure's curves, read and checked before anything is drawn."""
    curves = read_setting(run, corners, schematic, LOW)
    curves["wake"] = read_bench(run, "wake", corners, schematic, read_wake)
    curves |= read_setting(run, corners, schematic, HIGH)
    labels = read_values(run, corners)
    for data in curves.values():
        data.labels = labels
    if sensitivity is not None:
        curves["sensitivity_loss"] = read_sensitivity(sensitivity, corners)
    return curves


def run_name(run):
    run = Path(run)
    try:
        return str(run.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(run)


def draw_all(curves, bounds, run, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, data in curves.items():
        path = out / f"{name}.png"
        save(DRAWERS[name](data, bounds, run), path, footer_text(run, data.table))
        written.append(path)
    return written


def _parser():
    parser = argparse.ArgumentParser(prog="python -m babuwb.datasheet",
                                     description="Draw the datasheet's figures from a signoff run folder.")
    parser.add_argument("run", help="signoff run folder, for example build/signoff/babuwb")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--sensitivity", metavar="CSV",
                        help="the model's sensitivity loss (corner, lead_ns, loss_db); draws sensitivity_loss.png")
    parser.add_argument("--schematic", default=SCHEMATIC,
                        help=f"the core's schematic, to tell extraction from schematic (default {SCHEMATIC})")
    parser.add_argument("--limits", default=LIMITS, help=f"corners and locked rows (default {LIMITS})")
    parser.add_argument("--config", default=CONFIG,
                        help=f"the project's configuration, for the high setting's rows (default {CONFIG})")
    parser.add_argument("--label", help="names the run in the footer in place of its folder")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    run = args.label or f"the run folder {run_name(args.run)}"
    try:
        corners, bounds = read_bounds(args.limits, args.config)
        curves = read_curves(args.run, corners, args.schematic, args.sensitivity)
        written = draw_all(curves, bounds, run, args.out)
    except (MeasurementError, OSError) as error:
        print(f"babuwb.datasheet: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path} ({path.stat().st_size // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
