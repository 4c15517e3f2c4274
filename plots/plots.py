#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet curves and their figures from signoff sim
# ----------------------------------------------------------------------------

import datetime
import itertools
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot
import numpy
from matplotlib.ticker import EngFormatter, FuncFormatter, NullFormatter

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "plots/plots.toml"
LAYOUT = ROOT / "build" / "layout" / "excite_core.gds"
RUNS   = ROOT / "build" / "plots"
DOC    = ROOT / "doc" / "plots"

JOBS            = 3
SAMPLES         = 20
CORNERS         = ("typical", "slow_cold", "fast_hot")
LOOP_CORNER     = "fastest_loop"
LOOP_CODE       = "31"
LOOP_VIN        = ("-0.2", "0", "0.2")
THD_CORNER      = "typical"
THD_FREQUENCIES = ("1e5", "2e5", "5e5", "1e6", "2e6", "3e6", "5e6")
ZOUT_SPAN       = (1e3, 1e7)
ZOUT_POINTS     = (("1k", 1e3), ("10k", 1e4), ("100k", 1e5), ("1meg", 1e6), ("5meg", 5e6), ("10meg", 1e7))
TRANSFER_TOP    = 5e6
NOMINAL_KOHM    = 10.0
MIDDLE_CODE     = 16
STEPS_PER_UNIT  = 80

COLOURS     = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
MARKERS     = ("o", "s", "^", "v", "D", "x")
FOOTNOTE    = "From make plots. Netlist: excite_core extracted (C only), excite_bias, excite_ladder, excite_hold and top level as schematics."
LADDER_NOTE = "From make plots. Netlist: excite_ladder schematic."
EXTRACTED   = "excite_core, extracted by Magic"
FIGURE      = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

pyplot.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 9,
    "legend.fontsize": 7,
    "axes.grid": True,
    "grid.color": "0.85",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.2,
})


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Included files add up, so every corner and row is gathered along the chain.
def load_configuration(path: Path) -> tuple[dict, list]:
    corners = {}
    rows = []
    while True:
        with open(path, "rb") as source:
            table = tomllib.load(source)
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(table.get("spec", []))
        if "include" not in table:
            return corners, rows
        path = ROOT / table["include"]


def describe_corner(corner: dict) -> str:
    parts = [corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']} C"]
    if "res" in corner:
        parts.append(f"res {corner['res']}")
    if "cap" in corner:
        parts.append(f"cap {corner['cap']}")
    if "ibias_a" in corner.get("params", {}):
        parts.append(f"IBIAS {corner['params']['ibias_a'] * 1e6:g} uA")
    return ", ".join(parts)


def trim_conditions(rows: list) -> list[tuple[float, float]]:
    for row in rows:
        if row["name"] == "amplitude_trimmed":
            at = row["at"]
            temps = at["temp"] if isinstance(at["temp"], list) else [at["temp"]]
            supplies = at["vdd"] if isinstance(at["vdd"], list) else [at["vdd"]]
            return [(float(temp), float(vdd)) for temp, vdd in itertools.product(temps, supplies)]
    raise PlotError("no amplitude_trimmed row in the configuration")


# ----------------------------------------------------------------------------
# Runs and their files
# ----------------------------------------------------------------------------

def simulate(bench: str, corners, points=(), samples: int = 0) -> Path:
    folder = RUNS / bench
    command = ["signoff", "sim", CONFIG, bench,
               "--corner", ",".join(corners),
               "--samples", str(samples),
               "-j", str(JOBS),
               "--out", str(folder.relative_to(ROOT))]
    for name, values in points:
        command += ["--at", f"{name}={','.join(values)}"]

    print(" ".join(command), flush=True)
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    RUNS.mkdir(parents=True, exist_ok=True)
    log = RUNS / f"{bench}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    print(f"  exit {result.returncode} after {time.monotonic() - started:.0f} s", flush=True)

    if result.returncode != 0:
        raise PlotError(f"signoff sim {bench} exited {result.returncode}, see {log.relative_to(ROOT)}")
    return folder / "spec" / bench


# signoff names a run's folder after its corner and its --at values
def run_folder(bench_folder: Path, corner: str, point=()) -> Path:
    name = corner + "".join(f"_{key}_{float(value)}" for key, value in point)
    folder = bench_folder / name
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder.relative_to(ROOT)}")
    return folder


def check_extracted(folder: Path) -> None:
    cells = folder / "cells.spice"
    if not cells.is_file() or EXTRACTED not in cells.read_text():
        raise PlotError(f"{cells.relative_to(ROOT)} does not hold the extracted excite_core")


def read_text(path: Path) -> str:
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path.relative_to(ROOT)} is missing or empty")
    return path.read_text()


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"'{text}' in {where} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"'{text}' in {where} is not finite")
    return value


# Lines of 'name = value' that a deck or a command printed
def read_figures(path: Path, names) -> dict:
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), str(path.relative_to(ROOT)))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path.relative_to(ROOT)} prints no {', '.join(missing)}")
    return found


# A wrdata table with one scale column and a row of vector names
def read_table(path: Path, names) -> dict:
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path.relative_to(ROOT)} is blank")
    header = lines[0].split()
    if header[1:] != list(names):
        raise PlotError(f"{path.relative_to(ROOT)} has columns {header}, expected a scale and {list(names)}")
    rows = [line.split() for line in lines[1:]]
    if not rows or any(len(row) != len(header) for row in rows):
        raise PlotError(f"{path.relative_to(ROOT)} has no rows, or rows of the wrong width")
    table = numpy.array([[number(text, str(path.relative_to(ROOT))) for text in row] for row in rows])
    return {name: table[:, index] for index, name in enumerate(header)}


# ----------------------------------------------------------------------------
# Reading the curves
# ----------------------------------------------------------------------------

def at_frequency(frequency, values, target: float) -> float:
    if not frequency[0] <= target <= frequency[-1]:
        raise PlotError(f"{target:g} Hz lies outside the sweep")
    return float(numpy.interp(math.log10(target), numpy.log10(frequency), values))


# First fall through a level, as the fraction of the way between two points
def first_fall(values, level: float, what: str) -> tuple[int, float]:
    below = numpy.nonzero(values <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise PlotError(f"{what} does not fall through {level:g} inside the sweep")
    index = int(below[0])
    fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
    return index, float(fraction)


def log_between(frequency, index: int, fraction: float) -> float:
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction)


def agree(value: float, printed: float, tolerance: float, what: str) -> None:
    if abs(value - printed) > tolerance:
        raise PlotError(f"{what} read from the curve is {value:.4g}, the deck printed {printed:.4g}")


def transfer_curves() -> dict:
    bench_folder = simulate("transfer", CORNERS)
    curves = {}
    for corner in CORNERS:
        folder = run_folder(bench_folder, corner)
        check_extracted(folder)
        table = read_table(folder / "transfer.dat", ("amplitude_ua", "phase_deg"))
        frequency = table["frequency"]
        amplitude = table["amplitude_ua"]
        phase = table["phase_deg"]

        relative_db = 20 * numpy.log10(amplitude / amplitude[0])
        index, fraction = first_fall(relative_db, 20 * math.log10(math.sqrt(0.5)), f"transfer at {corner}")
        curves[corner] = {
            "table": table,
            "i_10k_ua": float(amplitude[0]),
            "i_1meg_ua": at_frequency(frequency, amplitude, 1e6),
            "i_5meg_ua": at_frequency(frequency, amplitude, 5e6),
            "drop_5meg_db": at_frequency(frequency, relative_db, 5e6),
            "f_3db_mhz": log_between(frequency, index, fraction) / 1e6,
            "phase_1meg_deg": at_frequency(frequency, phase, 1e6),
        }
    return curves


def impedance_curves() -> dict:
    bench_folder = simulate("impedance", CORNERS)
    curves = {}
    for corner in CORNERS:
        folder = run_folder(bench_folder, corner)
        check_extracted(folder)
        table = read_table(folder / "impedance.dat", ("zout_kohm", "zout_deg"))
        frequency = table["frequency"]
        curves[corner] = {"table": table}
        for label, target in ZOUT_POINTS:
            curves[corner][f"zout_{label}_kohm"] = at_frequency(frequency, table["zout_kohm"], target)
    return curves


def loop_curves() -> dict:
    points = [("code", (LOOP_CODE,)), ("vin_dc", LOOP_VIN)]
    bench_folder = simulate("loop_gain", (LOOP_CORNER,), points)
    curves = {}
    for vin in LOOP_VIN:
        folder = run_folder(bench_folder, LOOP_CORNER, [("code", LOOP_CODE), ("vin_dc", vin)])
        check_extracted(folder)
        table = read_table(folder / "loop_gain.dat", ("gain_db", "phase_deg"))
        frequency = table["frequency"]
        gain = table["gain_db"]
        phase = table["phase_deg"]

        # unity crossing, interpolated as tian.ctl does
        index, fraction = first_fall(gain, 0.0, f"loop gain at vin_dc {vin}")
        crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        margin = 180 + crossing_phase
        margin -= 360 * math.floor((margin + 180) / 360)
        crossover = log_between(frequency, index, fraction)

        # first fall through -180 deg
        index, fraction = first_fall(phase, -180.0, f"loop phase at vin_dc {vin}")
        gain_margin = -(gain[index - 1] + fraction * (gain[index] - gain[index - 1]))
        phase_crossover = log_between(frequency, index, fraction)

        printed = read_figures(folder / "run.log", ("phase_margin_deg", "gain_margin_db"))
        agree(margin, printed["phase_margin_deg"], 0.05, "phase margin")
        agree(gain_margin, printed["gain_margin_db"], 0.05, "gain margin")
        curves[vin] = {
            "table": table,
            "pm_deg": margin,
            "crossover_mhz": crossover / 1e6,
            "gm_db": gain_margin,
            "phase_crossover_mhz": phase_crossover / 1e6,
        }
    return curves


def distortion_points() -> dict:
    bench_folder = simulate("distortion", (THD_CORNER,), [("freq", THD_FREQUENCIES)])
    points = {}
    for text in THD_FREQUENCIES:
        frequency = float(text)
        folder = run_folder(bench_folder, THD_CORNER, [("freq", text)])
        check_extracted(folder)
        fourier = read_text(folder / "fourier.txt")
        where = str((folder / "fourier.txt").relative_to(ROOT))

        found = re.findall(r"THD:\s*([-+0-9.eE]+)\s*%", fourier)
        if len(found) != 1:
            raise PlotError(f"{where} holds {len(found)} THD values, expected one")
        percent = number(found[0], where)
        if not 0 < percent < 100:
            raise PlotError(f"THD of {percent} % in {where} cannot be right")
        fundamental = re.search(r"^\s*1\s+(\S+)\s+(\S+)", fourier, re.MULTILINE)
        if not fundamental or abs(number(fundamental.group(1), where) / frequency - 1) > 1e-6:
            raise PlotError(f"{where} has no fundamental at {frequency:g} Hz")

        thd = 20 * math.log10(percent / 100)
        agree(thd, read_figures(folder / "run.log", ("thd_dbc",))["thd_dbc"], 0.01, f"THD at {frequency:g} Hz")
        points[frequency] = {
            "thd_dbc": thd,
            "i_peak_ua": number(fundamental.group(2), where) * 1e6,
        }
    return points


def spread_samples(conditions) -> dict:
    bench_folder = simulate("trim", CORNERS, samples=SAMPLES)
    pattern = re.compile(r"_temp_(-?[0-9.]+)_vdd_([0-9.]+)_sample_([0-9]+)$")
    spreads = {}
    for corner in CORNERS:
        untrimmed = {}
        codes = {}
        trimmed = {condition: [] for condition in conditions}
        folders = sorted(bench_folder.glob(f"{corner}_temp_*"))
        if len(folders) != SAMPLES * len(conditions):
            raise PlotError(f"{len(folders)} trim runs at {corner}, expected {SAMPLES * len(conditions)}")

        for folder in folders:
            match = pattern.search(folder.name)
            if not match:
                raise PlotError(f"trim run folder {folder.name} is not named as expected")
            condition = (float(match.group(1)), float(match.group(2)))
            sample = int(match.group(3))
            if condition not in trimmed:
                raise PlotError(f"trim run {folder.name} is at no condition of amplitude_trimmed")
            check_extracted(folder)
            figures = read_figures(folder / "command.log", ("code", "error_pct", "untrimmed_pct"))

            # the reading is taken at 27 C and 3.3 V, so every condition of a sample shares it
            if sample in untrimmed and (abs(untrimmed[sample] - figures["untrimmed_pct"]) > 1e-3
                                        or codes[sample] != figures["code"]):
                raise PlotError(f"sample {sample} at {corner} gives two readings at the tester condition")
            untrimmed[sample] = figures["untrimmed_pct"]
            codes[sample] = figures["code"]
            trimmed[condition].append(figures["error_pct"])

        if sorted(untrimmed) != list(range(1, SAMPLES + 1)):
            raise PlotError(f"trim samples at {corner} are {sorted(untrimmed)}, expected 1 to {SAMPLES}")
        spreads[corner] = {
            "untrimmed": numpy.array([untrimmed[sample] for sample in sorted(untrimmed)]),
            "trimmed": {condition: numpy.array(values) for condition, values in trimmed.items()},
            "codes": numpy.array([codes[sample] for sample in sorted(codes)]),
        }
    return spreads


def ladder_curves() -> dict:
    bench_folder = simulate("ladder_law", CORNERS)
    curves = {}
    for corner in CORNERS:
        folder = run_folder(bench_folder, corner)
        table = read_table(folder / "ladder_law.dat", ("rsel_kohm",))
        if not numpy.array_equal(table["code"], numpy.arange(32)):
            raise PlotError(f"ladder_law at {corner} does not list the codes 0 to 31")
        rsel = table["rsel_kohm"]

        # the law scaled to the measured middle code, as benches/ladder.sp judges it
        law = rsel[MIDDLE_CODE] * (1 + (table["code"] - MIDDLE_CODE) / STEPS_PER_UNIT)
        curves[corner] = {
            "table": table,
            "rsel": {code: float(rsel[code]) for code in (0, MIDDLE_CODE, 31)},
            "law_error_ppm": float(numpy.max(numpy.abs(rsel / law - 1)) * 1e6),
        }
    return curves


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def new_figure(rows: int = 1, columns: int = 1, share: bool = True):
    return pyplot.subplots(rows, columns, figsize=(6.4, 4.0), sharex=share and rows > 1)


def frequency_axis(axis, ticks=None) -> None:
    if ticks is not None:
        axis.set_xticks(ticks)
        axis.xaxis.set_minor_formatter(NullFormatter())
    axis.xaxis.set_major_formatter(EngFormatter())
    axis.set_xlabel("frequency (Hz)")


def finish(figure, title: str, name: str, note: str = FOOTNOTE) -> None:
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    DOC.mkdir(parents=True, exist_ok=True)
    figure.savefig(DOC / name, dpi=100)
    pyplot.close(figure)


def draw_transfer(curves: dict) -> None:
    figure, (top, bottom) = new_figure(2)
    for corner, curve in curves.items():
        table = curve["table"]
        shown = table["frequency"] <= TRANSFER_TOP * 1.001
        label = f"{corner}, f-3dB {curve['f_3db_mhz']:.1f} MHz"
        top.semilogx(table["frequency"][shown], table["amplitude_ua"][shown], color=COLOURS[corner], label=label)
        bottom.semilogx(table["frequency"][shown], table["phase_deg"][shown], color=COLOURS[corner], label=corner)
    top.set_ylabel("I(IOUT) (uA peak)")
    top.legend(loc="lower left")
    bottom.set_ylabel("phase to VIN (deg)")
    frequency_axis(bottom, [1e4, 1e5, 1e6, TRANSFER_TOP])
    bottom.set_xlim(1e4, TRANSFER_TOP)
    finish(figure, "Output current into 1 kOhm, code 16, 200 mV peak at VIN", "transfer.png")


def draw_impedance(curves: dict) -> None:
    figure, axis = new_figure()
    for corner, curve in curves.items():
        table = curve["table"]
        axis.loglog(table["frequency"], table["zout_kohm"], color=COLOURS[corner], label=corner)
    frequency_axis(axis)
    axis.set_ylabel("|Z| at IOUT (kOhm)")
    axis.set_xlim(*ZOUT_SPAN)

    # whole decades around every curve, from 100 kOhm up
    every = numpy.concatenate([curve["table"]["zout_kohm"] for curve in curves.values()])
    low = min(2, math.floor(math.log10(every.min())))
    high = math.ceil(math.log10(every.max()))
    steps = (1, 2, 5) if high - low <= 2 else (1,)
    axis.set_ylim(10.0 ** low, 10.0 ** high)
    axis.set_yticks([step * 10.0 ** decade for decade in range(low, high) for step in steps] + [10.0 ** high])
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.legend(loc="lower left")
    finish(figure, "Output impedance at IOUT, code 16, loop closed", "impedance.png")


def vin_label(vin: str) -> str:
    value = float(vin)
    if value == 0:
        return "VIN = VREF"
    return f"VIN = VREF {'+' if value > 0 else '-'} {abs(value):g} V"


def draw_loop(curves: dict) -> None:
    figure, (top, bottom) = new_figure(2)
    colours = ("tab:blue", "black", "tab:red")
    for colour, (vin, curve) in zip(colours, curves.items()):
        table = curve["table"]
        label = f"{vin_label(vin)}, PM {curve['pm_deg']:.1f} deg, GM {curve['gm_db']:.1f} dB"
        top.semilogx(table["frequency"], table["gain_db"], color=colour, label=label)
        bottom.semilogx(table["frequency"], table["phase_deg"], color=colour)
    top.axhline(0, color="0.5", linewidth=0.6)
    bottom.axhline(-180, color="0.5", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left")
    bottom.set_ylabel("loop phase (deg)")
    frequency_axis(bottom)
    bottom.set_xlim(1e3, 1e9)
    bottom.set_ylim(-540, 0)
    bottom.set_yticks(range(-540, 1, 90))
    finish(figure, f"X-node loop at {LOOP_CORNER}, code {LOOP_CODE}, 5 kOhm and 100 pF on IOUT", "loop_gain.png")


def draw_distortion(points: dict) -> None:
    figure, axis = new_figure()
    frequency = sorted(points)
    axis.semilogx(frequency, [points[value]["thd_dbc"] for value in frequency],
                  color=COLOURS[THD_CORNER], marker="o", markersize=4, label=THD_CORNER)
    frequency_axis(axis, frequency)
    axis.set_ylabel("THD of I(IOUT) (dBc)")
    axis.legend(loc="upper left")
    finish(figure, "Distortion into 5 kOhm, code 16, 200 mV peak at VIN", "distortion.png")


def draw_spread(spreads: dict, conditions) -> None:
    figure, (left, right) = new_figure(1, 2, share=False)
    positions = range(len(CORNERS))

    for position, corner in zip(positions, CORNERS):
        values = spreads[corner]["untrimmed"]
        offsets = numpy.linspace(-0.2, 0.2, len(values))
        left.plot(position + offsets, values, "o", markersize=3, color=COLOURS[corner])

    width = 0.4 / len(conditions)
    for index, condition in enumerate(conditions):
        temp, vdd = condition
        for position, corner in zip(positions, CORNERS):
            values = spreads[corner]["trimmed"][condition]
            offsets = -0.2 + width * (index + numpy.linspace(0.1, 0.9, len(values)))
            label = f"{temp:g} C, {vdd:.1f} V" if position == 0 else None
            right.plot(position + offsets, values, MARKERS[index], markersize=3,
                       color=COLOURS[corner], markerfacecolor="none", label=label)

    left.axhline(0, color="0.5", linewidth=0.6)
    left.set_ylabel("amplitude error at code 16 (%)")
    left.set_title("before trim, 27 C and 3.3 V")
    right.set_ylabel("|amplitude error| after trim (%)")
    right.set_title("after one trim, at the extremes")
    right.set_ylim(bottom=0)
    right.legend(loc="upper right", title="condition", title_fontsize=7)
    for axis in (left, right):
        axis.set_xticks(list(positions), CORNERS)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
        axis.grid(axis="x", visible=False)
    finish(figure, f"Amplitude at 100 kHz into 1 kOhm, {SAMPLES} mismatch samples a corner", "trim_spread.png")


def draw_ladder(curves: dict) -> None:
    figure, axis = new_figure()
    codes = numpy.arange(32)
    axis.plot(codes, NOMINAL_KOHM * (1 + (codes - MIDDLE_CODE) / STEPS_PER_UNIT),
              color="0.5", linestyle="--", label="10 kOhm x (1 + (code - 16)/80)")
    for corner, curve in curves.items():
        table = curve["table"]
        axis.plot(table["code"], table["rsel_kohm"], "o", markersize=3, color=COLOURS[corner], label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("R_SEL (kOhm)")
    axis.set_xlim(-1, 32)
    axis.legend(loc="upper left")
    finish(figure, "R_SEL of the trim ladder against code, 20 uA test current", "ladder_law.png", LADDER_NOTE)


# ----------------------------------------------------------------------------
# Figures for the datasheet
# ----------------------------------------------------------------------------

def table_lines(header, rows) -> list[str]:
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = []
    for row in [header] + rows:
        cells = [str(cell).ljust(widths[0]) if index == 0 else str(cell).rjust(widths[index])
                 for index, cell in enumerate(row)]
        lines.append("  ".join(cells).rstrip())
    return lines


def code_range(codes) -> str:
    if codes.min() == codes.max():
        return f"{codes.min():.0f}"
    return f"{codes.min():.0f} to {codes.max():.0f}"


def statistics(values) -> list[str]:
    return [f"{numpy.min(values):.2f}", f"{numpy.max(values):.2f}",
            f"{numpy.mean(values):.2f}", f"{numpy.std(values, ddof=1):.2f}"]


def header_lines(corners: dict) -> list[str]:
    lines = [
        "Generated by plots/plots.py (make plots) from signoff sim runs. Do not edit by hand.",
        "",
        f"Date:    {datetime.date.today().isoformat()}",
        f"Config:  {CONFIG}, runs under build/plots",
        "Netlist: excite_core extracted from build/layout/excite_core.gds (capacitance only),",
        "         excite_bias, excite_ladder, excite_hold and the top level cirque_excite as schematics",
        "Corners:",
    ]
    named = list(CORNERS) + [LOOP_CORNER]
    width = max(len(name) for name in named)
    lines += [f"  {name.ljust(width)}  {describe_corner(corners[name])}" for name in named]
    return lines


def transfer_lines(transfer: dict) -> list[str]:
    lines = ["", "1. Output current into 1 kOhm, code 16, 200 mV peak at VIN (transfer.png)", ""]
    rows = [[corner, f"{curve['i_10k_ua']:.3f}", f"{curve['i_1meg_ua']:.3f}", f"{curve['i_5meg_ua']:.3f}",
             f"{curve['drop_5meg_db']:.2f}", f"{curve['f_3db_mhz']:.2f}", f"{curve['phase_1meg_deg']:.1f}"]
            for corner, curve in transfer.items()]
    return lines + table_lines(["corner", "i_10k_ua", "i_1meg_ua", "i_5meg_ua", "change_5meg_db", "f_3db_mhz",
                                "phase_1meg_deg"], rows)


def impedance_lines(impedance: dict) -> list[str]:
    lines = ["", "2. Output impedance at IOUT, code 16 (impedance.png)", ""]
    rows = [[corner] + [f"{curve[f'zout_{label}_kohm']:.1f}" for label, _ in ZOUT_POINTS]
            for corner, curve in impedance.items()]
    return lines + table_lines(["corner"] + [f"zout_{label}_kohm" for label, _ in ZOUT_POINTS], rows)


def loop_lines(loop: dict) -> list[str]:
    lines = ["", f"3. X-node loop at {LOOP_CORNER}, code {LOOP_CODE}, 5 kOhm and 100 pF on IOUT (loop_gain.png)", ""]
    rows = [[vin_label(vin), f"{curve['pm_deg']:.1f}", f"{curve['crossover_mhz']:.2f}",
             f"{curve['gm_db']:.1f}", f"{curve['phase_crossover_mhz']:.1f}"]
            for vin, curve in loop.items()]
    return lines + table_lines(["input", "pm_deg", "crossover_mhz", "gm_db", "phase_crossover_mhz"], rows)


def distortion_lines(distortion: dict) -> list[str]:
    lines = ["", f"4. THD into 5 kOhm, code 16, {THD_CORNER} (distortion.png)", ""]
    rows = [[f"{frequency / 1e6:g}", f"{point['i_peak_ua']:.2f}", f"{point['thd_dbc']:.1f}"]
            for frequency, point in sorted(distortion.items())]
    return lines + table_lines(["freq_mhz", "i_peak_ua", "thd_dbc"], rows)


def spread_lines(spreads: dict, conditions) -> list[str]:
    lines = ["", f"5. Amplitude error at 100 kHz into 1 kOhm, {SAMPLES} mismatch samples a corner (trim_spread.png)",
             "   before trim at code 16, 27 C and 3.3 V (signed)", ""]
    rows = [[corner] + statistics(spread["untrimmed"]) for corner, spread in spreads.items()]
    rows.append(["all"] + statistics(numpy.concatenate([spread["untrimmed"] for spread in spreads.values()])))
    lines += table_lines(["corner", "min_pct", "max_pct", "mean_pct", "sigma_pct"], rows)
    condition_text = ", ".join(f"{temp:g} C {vdd:.1f} V" for temp, vdd in conditions)
    lines += ["", f"   after one trim, magnitude, at {condition_text}", ""]
    rows = []
    for corner, spread in spreads.items():
        values = numpy.concatenate(list(spread["trimmed"].values()))
        rows.append([corner] + statistics(values) + [code_range(spread["codes"])])
    every = numpy.concatenate([numpy.concatenate(list(spread["trimmed"].values())) for spread in spreads.values()])
    codes = numpy.concatenate([spread["codes"] for spread in spreads.values()])
    rows.append(["all"] + statistics(every) + [code_range(codes)])
    return lines + table_lines(["corner", "min_pct", "max_pct", "mean_pct", "sigma_pct", "codes"], rows)


def ladder_lines(ladder: dict) -> list[str]:
    lines = ["", "6. R_SEL of the trim ladder, 20 uA test current (ladder_law.png)", ""]
    rows = [[corner] + [f"{curve['rsel'][code]:.3f}" for code in (0, MIDDLE_CODE, 31)] + [f"{curve['law_error_ppm']:.2f}"]
            for corner, curve in ladder.items()]
    rows.append(["ideal"] + [f"{NOMINAL_KOHM * (1 + (code - MIDDLE_CODE) / STEPS_PER_UNIT):.3f}"
                             for code in (0, MIDDLE_CODE, 31)] + ["0.00"])
    lines += table_lines(["corner", "rsel0_kohm", "rsel16_kohm", "rsel31_kohm", "law_error_ppm"], rows)
    return lines + ["", "   law_error_ppm is the largest step error against the law scaled to the measured code 16."]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# Each curve's runs, drawing and section of curves.txt, in the order of that
# file. The trim spread runs last because it is the longest.
def curve_steps(conditions) -> dict:
    return {
        "transfer":    (transfer_curves, draw_transfer, transfer_lines),
        "impedance":   (impedance_curves, draw_impedance, impedance_lines),
        "loop_gain":   (loop_curves, draw_loop, loop_lines),
        "distortion":  (distortion_points, draw_distortion, distortion_lines),
        "trim_spread": (lambda: spread_samples(conditions),
                        lambda spreads: draw_spread(spreads, conditions),
                        lambda spreads: spread_lines(spreads, conditions)),
        "ladder_law":  (ladder_curves, draw_ladder, ladder_lines),
    }


CURVES    = ("transfer", "impedance", "loop_gain", "distortion", "trim_spread", "ladder_law")
RUN_ORDER = ("transfer", "impedance", "loop_gain", "distortion", "ladder_law", "trim_spread")


def main(arguments: list[str]) -> int:
    chosen = arguments or list(CURVES)
    unknown = [name for name in chosen if name not in CURVES]
    if unknown:
        print(f"plots: no curve {', '.join(unknown)}; the curves are {', '.join(CURVES)}", file=sys.stderr)
        return 2

    try:
        if not LAYOUT.is_file():
            raise PlotError(f"{LAYOUT.relative_to(ROOT)} is missing, run make layout first")
        corners, rows = load_configuration(ROOT / CONFIG)
        missing = [name for name in CORNERS + (LOOP_CORNER,) if name not in corners]
        if missing:
            raise PlotError(f"{CONFIG} has no corner {', '.join(missing)}")
        steps = curve_steps(trim_conditions(rows))

        # every run first, so a failure leaves the committed curves alone
        results = {name: steps[name][0]() for name in RUN_ORDER if name in chosen}

        for name in CURVES:
            if name in results:
                steps[name][1](results[name])
        sections = [line for name in CURVES if name in results for line in steps[name][2](results[name])]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # curves.txt holds every curve, so a run of some of them prints their figures instead
    if len(results) == len(CURVES):
        DOC.mkdir(parents=True, exist_ok=True)
        (DOC / "curves.txt").write_text("\n".join(header_lines(corners) + sections) + "\n")
        print(f"plots: curves and figures in {DOC.relative_to(ROOT)}")
    else:
        print("\n".join(sections))
        print(f"plots: {', '.join(name + '.png' for name in CURVES if name in results)} in {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
