#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SWEEP_DECK = ROOT / "tables" / "sweep_nmos.sp"
RPPD_DECK = ROOT / "tables" / "rppd_noise.sp"

BOLTZMANN = 1.380649e-23
NGSPICE_TIMEOUT_S = 300

CORNERS = (  # name, MOS library section, temperature in C
    ("tt", "mos_tt", 27.0),
    ("ss_hot", "mos_ss", 125.0),
    ("ff_cold", "mos_ff", -40.0),
)

TABLE_CASES = (  # vector suffix, L in um, VDS in V
    ("l13_v40", 0.13, 0.4),
    ("l13_v60", 0.13, 0.6),
    ("l13_v33", 0.13, 0.33),  # M1's drain since the bias headroom repair, 0.29 to 0.38 V
    ("l26_v40", 0.26, 0.4),
    ("l26_v60", 0.26, 0.6),
)
TABLE_WIDTH_UM = 85.0
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.0, 0.01
TABLE_EVERY = 2  # sweep points per table row

DEVICES = (  # name, drawn width in um, current in A, vector suffix of the drawn device
    ("m1", 255.0, 14e-3, "m1"),
    ("m3", 17.0, 1e-3, "m3"),
)
DEVICE_CASE = "l13_v40"
M1_GM_TARGET = 130e-3  # Rf(wcs)/Z0^2, to be met at ss_hot

RPPD_TEMPERATURE_C = 27.0  # as in the deck
RPPD_R_RANGE = (1200.0, 1450.0)  # w=2u l=10u at 260 ohm per square and end resistance
RPPD_NOISE_TOLERANCE = 0.01


class TableError(Exception):
    pass


# NGSPICE RUNS

def spiceinit_text(kit):
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = [f"setcs sourcepath = ( $sourcepath {models} )"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        path = osdi / name
        if not path.is_file():
            raise TableError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def replace_once(text, pattern, replacement, deck):
    new_text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise TableError(f"{deck}: expected one line matching {pattern!r}, found {count}")
    return new_text


def run_deck(deck_text, deck_name, run_dir, spiceinit, ngspice):
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.dat"):
        old.unlink()
    (run_dir / ".spiceinit").write_text(spiceinit)
    (run_dir / deck_name).write_text(deck_text)

    try:
        result = subprocess.run(
            [ngspice, "-b", deck_name],
            cwd=run_dir,
            capture_output=True,
            text=True,
            timeout=NGSPICE_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise TableError(f"{run_dir / deck_name}: ngspice timed out after {NGSPICE_TIMEOUT_S} s")

    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)

    # ngspice -b exits 0 after most control-section errors, so the log is read too.
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|\bfatal\b|not available|no such vector|singular|too small|failed",
                        line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit status {result.returncode}"
        raise TableError(f"{run_dir / deck_name}: {detail} (log in {run_dir / 'ngspice.log'})")


def read_wrdata(path, names, rows):
    if not path.is_file():
        raise TableError(f"missing ngspice output {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: unparsed line ({error})")
    if data.ndim != 2 or data.shape != (rows, len(header)):
        raise TableError(f"{path}: expected {rows} rows of {len(header)} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    return {name: data[:, header.index(name)] for name in names}


# SWEEP

def sweep_columns():
    names = ["g"]
    for suffix in [case[0] for case in TABLE_CASES] + [device[3] for device in DEVICES]:
        names += [f"{quantity}_{suffix}" for quantity in ("id", "gm", "cgg", "gds")]
    return names + ["rg_l13", "rg_m3"]


def run_corner(corner, section, temperature, build, spiceinit, ngspice):
    deck = SWEEP_DECK.read_text()
    deck = replace_once(deck, r"^\.lib cornerMOSlv\.lib mos_tt$",
                        f".lib cornerMOSlv.lib {section}", SWEEP_DECK.name)
    deck = replace_once(deck, r"^\.temp 27$", f".temp {temperature:g}", SWEEP_DECK.name)

    run_dir = build / corner
    run_deck(deck, SWEEP_DECK.name, run_dir, spiceinit, ngspice)

    points = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    data = read_wrdata(run_dir / "sweep.dat", sweep_columns(), points)

    grid = VGS_START + VGS_STEP * np.arange(points)
    if np.max(np.abs(data["g"] - grid)) > 1e-6:
        raise TableError(f"{corner}: gate sweep is not the expected grid")
    for name in ("rg_l13", "rg_m3"):
        if not np.all(data[name] > 0):
            raise TableError(f"{corner}: {name} is zero, so rfmode=1 did not take effect")
    for suffix in [case[0] for case in TABLE_CASES] + [device[3] for device in DEVICES]:
        if not np.all(np.diff(data[f"id_{suffix}"]) > 0):
            raise TableError(f"{corner}: drain current of {suffix} is not monotonic in VGS")
        if not np.all(data[f"gm_{suffix}"] > 0) or not np.all(data[f"cgg_{suffix}"] > 0):
            raise TableError(f"{corner}: non-positive gm or Cgg for {suffix}")
    return data


def figures(data, suffix, width_um):
    current = data[f"id_{suffix}"]
    gm = data[f"gm_{suffix}"]
    cgg = data[f"cgg_{suffix}"]
    return {
        "vgs": data["g"],
        "id_per_w": current / width_um * 1e6,
        "gm_id": gm / current,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
        "gds_id": data[f"gds_{suffix}"] / current,
        "cgg_per_w": cgg / width_um * 1e15,
    }


def at_density(curve, density, label):
    density_range = curve["id_per_w"]
    if not density_range[0] <= density <= density_range[-1]:
        raise TableError(f"{label}: {density:.3g} uA/um lies outside the swept range")
    vgs = float(np.interp(math.log(density), np.log(density_range), curve["vgs"]))
    return {
        "vgs": vgs,
        "gm_id": float(np.interp(vgs, curve["vgs"], curve["gm_id"])),
        "ft_ghz": float(np.interp(vgs, curve["vgs"], curve["ft_ghz"])),
        "cgg_per_w": float(np.interp(vgs, curve["vgs"], curve["cgg_per_w"])),
    }


def density_for_gm_id(curve, gm_id, label):
    # Only the strong-inversion side, where gm/ID falls with current density.
    peak = int(np.argmax(curve["gm_id"]))
    falling = curve["gm_id"][peak:]
    density = curve["id_per_w"][peak:]
    if not np.all(np.diff(falling) < 0):
        raise TableError(f"{label}: gm/ID does not fall steadily above its peak")
    if not falling[-1] <= gm_id <= falling[0]:
        raise TableError(f"{label}: gm/ID of {gm_id:.3g} lies outside the swept range")
    return float(np.exp(np.interp(gm_id, falling[::-1], np.log(density[::-1]))))


# RPPD NOISE CHECK

def rppd_check(build, spiceinit, ngspice):
    run_dir = build / "rppd"
    run_deck(RPPD_DECK.read_text(), RPPD_DECK.name, run_dir, spiceinit, ngspice)
    data = read_wrdata(run_dir / "rppd.dat", ["vn", "op1.r"], 1)
    resistance = float(data["op1.r"][0])
    noise = float(data["vn"][0])
    if not RPPD_R_RANGE[0] <= resistance <= RPPD_R_RANGE[1]:
        raise TableError(f"rppd resistance {resistance:.1f} ohm outside {RPPD_R_RANGE}")
    expected = math.sqrt(4 * BOLTZMANN * (RPPD_TEMPERATURE_C + 273.15) * resistance)
    ratio = noise / expected
    if abs(ratio - 1) > RPPD_NOISE_TOLERANCE:
        raise TableError(f"rppd noise {noise:.4g} V/sqrt(Hz) is {ratio:.4f} of 4kTR")
    return [
        ("rppd_r_ohm", f"{resistance:.1f}"),
        ("rppd_noise_nv_rthz", f"{noise * 1e9:.3f}"),
        ("rppd_noise_4ktr_ratio", f"{ratio:.4f}"),
    ]


# TABLE AND SUMMARY

def csv_text(curves, command):
    lines = [
        f"# Generated by scripts/make_tables.py from tables/sweep_nmos.sp ({command}). Do not edit.",
        "# sg13_lv_nmos rfmode=1, ng=10, 8.5 um fingers (w=85u), source and bulk at 0 V, ngspice dc and ac.",
        "# corners: tt = mos_tt 27 C, ss_hot = mos_ss 125 C, ff_cold = mos_ff -40 C.",
        "# id_per_w is in uA/um of drawn width. cgg is the imaginary gate current at 100 MHz",
        "# (overlap and fringe included), ft = gm/(2 pi cgg). gm from the same ac run,",
        f"# gds from the PSP operating point. Swept in {VGS_STEP * 1e3:.0f} mV steps,"
        f" listed every {TABLE_EVERY * VGS_STEP * 1e3:.0f} mV.",
        "corner,l_um,vds,vgs,id_per_w_ua_um,gm_id_per_v,ft_ghz,gds_id_per_v,cgg_ff_per_um",
    ]
    for corner, _, _ in CORNERS:
        for suffix, length, vds in TABLE_CASES:
            curve = curves[corner][suffix]
            for index in range(0, len(curve["vgs"]), TABLE_EVERY):
                lines.append(
                    f"{corner},{length:.2f},{vds:.2f},{curve['vgs'][index]:.3f},"
                    f"{curve['id_per_w'][index]:.5g},{curve['gm_id'][index]:.4g},"
                    f"{curve['ft_ghz'][index]:.4g},{curve['gds_id'][index]:.4g},"
                    f"{curve['cgg_per_w'][index]:.4g}"
                )
    return "\n".join(lines) + "\n"


def summary_lines(curves):
    lines = []
    for name, width_um, current, suffix in DEVICES:
        density = current / width_um * 1e6
        lines.append((f"{name}_id_per_w_ua_um", f"{density:.2f}"))
        for corner, _, _ in CORNERS:
            table = at_density(curves[corner][DEVICE_CASE], density, f"{name} {corner}")
            drawn = at_density(curves[corner][suffix], density, f"{name} {corner} as drawn")
            lines += [
                (f"{name}_vgs_{corner}_v", f"{table['vgs']:.3f}"),
                (f"{name}_gm_id_{corner}", f"{table['gm_id']:.2f}"),
                (f"{name}_gm_{corner}_ms", f"{table['gm_id'] * current * 1e3:.2f}"),
                (f"{name}_ft_{corner}_ghz", f"{table['ft_ghz']:.1f}"),
                (f"{name}_cgg_{corner}_ff", f"{table['cgg_per_w'] * width_um:.1f}"),
                (f"{name}_drawn_vgs_{corner}_v", f"{drawn['vgs']:.3f}"),
                (f"{name}_drawn_ft_{corner}_ghz", f"{drawn['ft_ghz']:.1f}"),
                (f"{name}_drawn_cgg_{corner}_ff", f"{drawn['cgg_per_w'] * width_um:.1f}"),
            ]

    # M1 width for the gm target
    current = DEVICES[0][2]
    gm_id = M1_GM_TARGET / current
    density = density_for_gm_id(curves["ss_hot"][DEVICE_CASE], gm_id, "m1 ss_hot")
    target = f"{M1_GM_TARGET * 1e3:.0f}ms"
    lines += [
        (f"m1_gm_id_for_{target}_ss_hot", f"{gm_id:.2f}"),
        (f"m1_w_for_{target}_ss_hot_um", f"{current / density * 1e6:.0f}"),
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Sweep sg13_lv_nmos and write the sizing table.")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--csv", type=Path, default=ROOT / "tables" / "sg13_lv_nmos.csv")
    parser.add_argument("--command", default="make -f mk/tables.mk tables",
                        help="command named in the table header")
    args = parser.parse_args()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise TableError("PDK_ROOT is not set")
        kit = Path(pdk_root) / "ihp-sg13g2"
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise TableError("ngspice not found on PATH")
        spiceinit = spiceinit_text(kit)
        build = args.build.resolve()

        curves = {}
        for corner, section, temperature in CORNERS:
            data = run_corner(corner, section, temperature, build, spiceinit, ngspice)
            curves[corner] = {suffix: figures(data, suffix, TABLE_WIDTH_UM)
                              for suffix, _, _ in TABLE_CASES}
            for _, width_um, _, suffix in DEVICES:
                curves[corner][suffix] = figures(data, suffix, width_um)

        summary = summary_lines(curves) + rppd_check(build, spiceinit, ngspice)
        table = csv_text(curves, args.command)
    except TableError as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1

    args.csv.parent.mkdir(parents=True, exist_ok=True)
    args.csv.write_text(table)
    text = "".join(f"{name} = {value}\n" for name, value in summary)
    (build / "summary.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
