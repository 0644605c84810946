#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import washold_model as model  # noqa: E402

LIMITS = ROOT / "signoff" / "washold.limits.toml"
ERROR_MAP = ROOT / "build" / "error_map.csv"
OUT = ROOT / "doc" / "plots"
PLOTS = ["droop_time", "error_map", "improvement", "pedestal", "guard_time"]

MODEL_TEMP = 70
MAP_TEMPS = [37, 70]
CHECK_TIMES = [("10ms", 10e-3), ("30ms", 30e-3), ("", 100e-3)]
CURVE_CHECK = 100e-3
STEP_SHARES = [0.0, 0.25, 0.5, 0.75, 1.0]      # step0_mv .. step4_mv of the pedestal bench
DROOP_LIMIT_MV = 2.0
LONGEST_HOLD = 150e-3
RATIO_LIMIT = 10.0
GUARD_CORNER = "ff_hot"
GUARD_SIGMAS = 3
GUARD_TIMES = np.logspace(-4, np.log10(3.0), 49)
GUARD_LIMITS = [(100e-3, 0.1), (1.0, 1.0)]     # guarded droop rows, (hold time in s, mV)
SIZE = (6, 4)
DPI = 100
COLOURS = ["tab:blue", "tab:orange", "tab:red", "tab:green", "tab:purple"]

POINT_COLUMNS = ["stored_v", "held_v", "transistor_k3_v", "model_k3_v", "transistor_k1_v", "model_k1_v",
                 "transistor_k3_10ms_v", "transistor_k3_30ms_v", "transistor_k1_10ms_v", "transistor_k1_30ms_v"]
CURVE_COLUMNS = ["time_s", "droop_k1_v", "droop_k2_v", "droop_k3_v", "droop_k4_v"]
MAP_COLUMNS = ["corner", "temp_c", "vdd", "stored_v", "held_v", "droop_uv"]
COMMAND_FIGURES = ["transistor_k1_mv", "transistor_k3_mv", "improvement_k2", "improvement_k3", "improvement_k4"]


class InputError(Exception):
    pass


# INPUTS
def corners():
    try:
        table = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{LIMITS}: {error}") from None
    return [(corner["name"], float(corner["vdd"]), float(corner["temp"])) for corner in table["corner"]]


def point_folder(root, bench, corner, temp=None):
    names = [corner] if temp is None else [f"{corner}_temp_{temp}", f"{corner}_temp_{float(temp)}"]
    for name in names:
        folder = root / "spec" / bench / name
        if folder.is_dir():
            return folder
    raise InputError(f"{root / 'spec' / bench / names[0]}: no such folder")


def table(path, columns):
    try:
        return model.read_table(path, columns)
    except model.BenchOutputError as error:
        raise InputError(str(error)) from None


def printed(path, names):
    """Figures that a bench printed as 'name = number'."""
    if not path.is_file():
        raise InputError(f"{path}: missing")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), flags=re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise InputError(f"{path}: {name} = {value} is not a number") from None
    for name in names:
        if name not in found:
            raise InputError(f"{path}: no line {name} = ...")
        if not np.isfinite(found[name]):
            raise InputError(f"{path}: {name} is {found[name]}")
    return {name: found[name] for name in names}


def droop_inputs(root, corner):
    folder = point_folder(root, "model", corner, MODEL_TEMP)
    curves = table(folder / "droop_curves.txt", CURVE_COLUMNS)
    points = table(folder / "points.txt", POINT_COLUMNS)
    times = curves["time_s"]
    if np.any(np.diff(times) <= 0) or times[0] <= 0:
        raise InputError(f"{folder / 'droop_curves.txt'}: times must be positive and rising")
    if not times[0] <= CURVE_CHECK <= times[-1]:
        raise InputError(f"{folder / 'droop_curves.txt'}: does not reach {CURVE_CHECK * 1e3:g} ms")

    # The bench draws each curve at the grid point where the model droops most. That point
    # is found again here and checked against the curve, so tables of two runs never mix.
    result = {"time": times}
    for k in (3, 1):
        modelled = points[f"model_k{k}_v"]
        row = int(np.argmax(np.abs(modelled)))
        at_check = np.interp(np.log(CURVE_CHECK), np.log(times), curves[f"droop_k{k}_v"])
        if abs(at_check - modelled[row]) > 1e-3 * abs(modelled[row]):
            raise InputError(f"{folder}: the k = {k} curve reads {at_check:.4g} V at {CURVE_CHECK * 1e3:g} ms, "
                             f"points.txt {modelled[row]:.4g} V at its worst point")
        result[k] = {
            "curve": curves[f"droop_k{k}_v"],
            "points": [points[f"transistor_k{k}_{suffix}_v" if suffix else f"transistor_k{k}_v"][row]
                       for suffix, _ in CHECK_TIMES],
            "stored": points["stored_v"][row],
            "held": points["held_v"][row],
        }
    return result


def error_map_inputs(path, names):
    if not path.is_file():
        raise InputError(f"{path}: missing (make error-map writes it)")
    grids = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != MAP_COLUMNS:
            raise InputError(f"{path}, line 1: header {header}, expected {MAP_COLUMNS}")
        for number, row in enumerate(reader, 2):
            if len(row) != len(MAP_COLUMNS):
                raise InputError(f"{path}, line {number}: {len(row)} fields")
            corner = row[0]
            try:
                temp, _, stored, held, droop = (float(field) for field in row[1:])
            except ValueError:
                raise InputError(f"{path}, line {number}: a field that is not a number") from None
            if not np.isfinite(droop):
                raise InputError(f"{path}, line {number}: droop is {row[5]}")
            grids.setdefault((corner, temp), {})[(round(stored, 4), round(held, 4))] = droop

    maps = {}
    for corner in names:
        for temp in MAP_TEMPS:
            grid = grids.get((corner, float(temp)))
            if not grid:
                raise InputError(f"{path}: no rows for {corner} at {temp} C (see the failures in the error map record)")
            levels = sorted({stored for stored, _ in grid})
            if len(grid) != len(levels) ** 2 or sorted({held for _, held in grid}) != levels:
                raise InputError(f"{path}: the grid of {corner} at {temp} C is not complete")
            maps[(corner, temp)] = (np.array(levels),
                                    np.array([[grid[(stored, held)] for held in levels] for stored in levels]))
    return maps


def pedestal_inputs(model_root, pedestal_root, corner, vdd, temp):
    log = point_folder(pedestal_root, "pedestal", corner) / "run.log"
    steps = printed(log, [f"step{index}_mv" for index in range(len(STEP_SHARES))])
    stored = 0.2 + np.array(STEP_SHARES) * (vdd - 0.4)

    folder = point_folder(model_root, "model", corner, MODEL_TEMP)
    try:
        blocks = model.load_blocks(folder)
    except model.BenchOutputError as error:
        raise InputError(str(error)) from None
    levels = np.linspace(0.2, vdd - 0.2, 61)
    estimate = [1e3 * model.pedestal(blocks, level).hold for level in levels]
    return {"stored": stored, "steps": list(steps.values()), "levels": levels, "estimate": estimate, "temp": temp}


def guard_inputs(root, vdd):
    folder = point_folder(root, "model", GUARD_CORNER, MODEL_TEMP)
    try:
        blocks = model.load_blocks(folder)
    except model.BenchOutputError as error:
        raise InputError(str(error)) from None
    levels = [0.2, vdd / 2, vdd - 0.2]
    offset = GUARD_SIGMAS * model.READ_OFFSET_SIGMA
    grid = [(stored, held) for stored in levels for held in levels]
    check = [GUARD_TIMES[0], 100e-3]

    # Each curve is drawn at the point where it droops most after 100 ms.
    curves = {}
    for name, k in (("passive", 3), ("TG", 1)):
        point = max(grid, key=lambda point: abs(model.droop(blocks, k, *point, check)[-1]))
        curves[name] = (point, None, model.droop(blocks, k, *point, GUARD_TIMES))
    cases = [(point, vos) for point in grid for vos in (offset, -offset)]
    point, vos = max(cases, key=lambda case: abs(model.guarded_droop(blocks, case[0][0], case[1], check, case[0][1])[-1]))
    curves["guarded"] = (point, vos, model.guarded_droop(blocks, point[0], vos, GUARD_TIMES, point[1]))
    return curves


# PLOTS
def figure(title, label):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.set_title(f"{title}\n{label}", fontsize=9)
    ax.tick_params(labelsize=8)
    return fig, ax


def save(fig, out, name):
    path = out / f"{name}.png"
    fig.tight_layout()
    # The file names its generator, since it is committed.
    fig.savefig(path, dpi=DPI, metadata={"Software": "make datasheet-plots (model/plots.py)"})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def plot_droop_time(data, names, label, out):
    fig, ax = figure("washold (k = 3) and TG reference (k = 1) droop after the hold, 70 C", label)
    for corner, colour in zip(names, COLOURS):
        inputs = data[corner]
        for k, style, marker in ((3, "-", "o"), (1, "--", "s")):
            print(f"{corner}: k = {k} drawn at stored {inputs[k]['stored']:.2f} V, hold-phase {inputs[k]['held']:.2f} V")
            ax.plot(1e3 * inputs["time"], 1e3 * np.abs(inputs[k]["curve"]), style, color=colour, lw=1.2)
            ax.plot([1e3 * at for _, at in CHECK_TIMES], 1e3 * np.abs(inputs[k]["points"]), marker,
                    color=colour, mfc="none" if k == 1 else colour, ms=5, ls="none")
    ax.axhline(DROOP_LIMIT_MV, color="grey", ls=":", lw=1)
    ax.axvline(1e3 * LONGEST_HOLD, color="grey", ls="-.", lw=1)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("hold time (ms)", fontsize=9)
    ax.set_ylabel("|droop| on HOLD (mV)", fontsize=9)

    handles = [Line2D([], [], color=colour, lw=1.5, label=corner) for corner, colour in zip(names, COLOURS)]
    handles += [Line2D([], [], color="k", ls="-", label="model, k = 3"),
                Line2D([], [], color="k", ls="--", label="model, k = 1"),
                Line2D([], [], color="k", marker="o", ls="none", label="transistors, k = 3"),
                Line2D([], [], color="k", marker="s", mfc="none", ls="none", label="transistors, k = 1"),
                Line2D([], [], color="grey", ls=":", label="2 mV limit at 100 ms"),
                Line2D([], [], color="grey", ls="-.", label="longest hold, 150 ms")]
    ax.legend(handles=handles, fontsize=7, ncol=2, loc="upper left")
    ax.grid(True, which="major", lw=0.3)
    save(fig, out, "droop_time")


def plot_error_map(maps, names, label, out):
    fig, axes = plt.subplots(1, len(MAP_TEMPS), figsize=SIZE, dpi=DPI)
    fig.suptitle(f"Model droop of washold 1 s after the hold, worst corner at each temperature\n{label}", fontsize=9)
    for ax, temp in zip(axes, MAP_TEMPS):
        corner = max(names, key=lambda name: np.abs(maps[(name, temp)][1]).max())
        levels, droop = maps[(corner, temp)]
        edges = np.concatenate(([levels[0] - 0.1], (levels[:-1] + levels[1:]) / 2, [levels[-1] + 0.1]))
        mesh = ax.pcolormesh(edges, edges, droop, cmap="viridis")
        bar = fig.colorbar(mesh, ax=ax, orientation="horizontal", pad=0.2)
        bar.set_label("droop after 1 s (uV)", fontsize=8)
        bar.ax.tick_params(labelsize=7)
        ax.set_title(f"{corner}, {temp} C", fontsize=9)
        ax.set_xlabel("hold-phase input (V)", fontsize=8)
        ax.set_ylabel("stored level (V)", fontsize=8)
        ax.set_aspect("equal")
        ax.tick_params(labelsize=7)
    save(fig, out, "error_map")


def plot_improvement(figures, names, label, out):
    fig, ax = figure("Improvement over the standard gate, worst over worst droop at 100 ms, 70 C", label)
    width = 0.16
    x = np.arange(len(names))
    bars = [("model, k = 1", lambda f: 1.0, "0.8", None),
            ("model, k = 2, no circuit", lambda f: f["improvement_k2"], "tab:cyan", "//"),
            ("model, k = 3 (washold)", lambda f: f["improvement_k3"], "tab:blue", None),
            ("model, k = 4, no circuit", lambda f: f["improvement_k4"], "tab:purple", "//"),
            ("transistors, k = 1 over k = 3", lambda f: f["transistor_k1_mv"] / f["transistor_k3_mv"], "k", None)]
    for index, (name, value, colour, hatch) in enumerate(bars):
        heights = [value(figures[corner]) for corner in names]
        ax.bar(x + (index - 2) * width, heights, width, color=colour, hatch=hatch, edgecolor="k", lw=0.5, label=name)
    ax.axhline(RATIO_LIMIT, color="grey", ls=":", lw=1, label="limit of 10")
    ax.set_yscale("log")
    ax.set_ylim(0.7, 20 * max(max(value(figures[corner]) for corner in names) for _, value, _, _ in bars))
    ax.set_xticks(x, names, fontsize=8)
    ax.set_ylabel("TG droop over ladder droop", fontsize=9)
    ax.legend(fontsize=7, loc="upper left", ncol=2)
    ax.grid(True, axis="y", which="major", lw=0.3)
    save(fig, out, "improvement")


def plot_pedestal(data, names, label, out):
    fig, ax = figure("Step on HOLD at the opening edge against the stored level", label)
    for corner, colour in zip(names, COLOURS):
        inputs = data[corner]
        ax.plot(inputs["stored"], inputs["steps"], "o-", color=colour, ms=4, lw=1,
                label=f"{corner}, {inputs['temp']:g} C")
        ax.plot(inputs["levels"], inputs["estimate"], "--", color=colour, lw=1)
    ax.axhline(0, color="grey", lw=0.5)
    ax.set_xlabel("stored level (V)", fontsize=9)
    ax.set_ylabel("step on HOLD (mV)", fontsize=9)
    handles, _ = ax.get_legend_handles_labels()
    handles += [Line2D([], [], color="k", marker="o", ms=4, label="pedestal bench, each corner's own temperature"),
                Line2D([], [], color="k", ls="--", label="model estimate, tables at 70 C")]
    ax.legend(handles=handles, fontsize=7, ncol=2, loc="best")
    ax.grid(True, lw=0.3)
    save(fig, out, "pedestal")


def plot_guard_time(curves, names, label, out):
    fig, ax = figure(f"Passive, guarded and TG droop from the model, {GUARD_CORNER}, {MODEL_TEMP} C", label)
    styles = {"passive": ("tab:blue", "-"), "guarded": ("tab:green", "-"), "TG": ("tab:red", "--")}
    for name, ((stored, held), vos, droop) in curves.items():
        colour, style = styles[name]
        text = f"{name}, stored {stored:.2f} V, hold-phase {held:.2f} V"
        if vos is not None:
            text += f", Vos {1e3 * vos:+.2f} mV"
        print(f"guard_time: {text}")
        ax.plot(GUARD_TIMES, 1e3 * np.abs(droop), style, color=colour, lw=1.4, label=text)
    ax.plot(*zip(*GUARD_LIMITS), "v", color="tab:green", mfc="none", ms=7, ls="none", label="guarded limits")
    ax.plot([100e-3], [DROOP_LIMIT_MV], "v", color="grey", ms=7, ls="none", label="passive limit, 2 mV at 100 ms")
    ax.axvline(LONGEST_HOLD, color="grey", ls="-.", lw=1, label="longest passive hold, 150 ms")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlim(GUARD_TIMES[0], GUARD_TIMES[-1])
    ax.set_xlabel("hold time (s)", fontsize=9)
    ax.set_ylabel("|droop| on HOLD (mV)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, which="major", lw=0.3)
    save(fig, out, "guard_time")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run or sim")
    parser.add_argument("run", type=Path, help="folder that holds spec/ of the run")
    parser.add_argument("--label", help="the run as the titles name it, for example 'signoff run of 1a2b3c4, CI'")
    parser.add_argument("--pedestal-run", type=Path, help="folder that holds spec/pedestal, if not the run's own")
    parser.add_argument("--error-map", type=Path, default=ERROR_MAP)
    parser.add_argument("--error-map-label", default="make error-map, recorded in doc/records/error_map.txt",
                        help="the run that wrote the error map, which is not the run of the other plots")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--only", help=f"comma-separated subset of {','.join(PLOTS)}")
    arguments = parser.parse_args()

    chosen = arguments.only.split(",") if arguments.only else PLOTS
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    label = arguments.label or f"run in {arguments.run}"
    root = arguments.run
    pedestal_root = arguments.pedestal_run or root

    # Every input is read before the first plot is drawn, so a bad file leaves no plot behind.
    try:
        if not (root / "spec").is_dir():
            raise InputError(f"{root}: no spec folder")
        listed = corners()
        names = [name for name, _, _ in listed]
        inputs = {}
        if "droop_time" in chosen:
            inputs["droop_time"] = {name: droop_inputs(root, name) for name in names}
        if "error_map" in chosen:
            inputs["error_map"] = error_map_inputs(arguments.error_map, names)
        if "improvement" in chosen:
            inputs["improvement"] = {name: printed(point_folder(root, "model", name, MODEL_TEMP) / "command.log",
                                                   COMMAND_FIGURES) for name in names}
        if "guard_time" in chosen:
            vdd = {name: vdd for name, vdd, _ in listed}[GUARD_CORNER]
            try:
                inputs["guard_time"] = guard_inputs(root, vdd)
            except RuntimeError as error:
                raise InputError(str(error)) from None
        if "pedestal" in chosen:
            inputs["pedestal"] = {name: pedestal_inputs(root, pedestal_root, name, vdd, temp)
                                  for name, vdd, temp in listed}
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    draw = {"droop_time": plot_droop_time, "error_map": plot_error_map, "improvement": plot_improvement,
            "pedestal": plot_pedestal, "guard_time": plot_guard_time}
    for name in PLOTS:
        if name in chosen:
            draw[name](inputs[name], names, arguments.error_map_label if name == "error_map" else label, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
