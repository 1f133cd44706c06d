import argparse
import os
import re
import subprocess
import sys
import tempfile
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import amp_fit
import block_fits
import model
import residue_check
import wake_time
from waveform import WaveformError, crossings, load, sample

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})

CORNERS = ["tt", "ss", "ff"]
CORNER_COLORS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
LAYOUT_CELLS = ["residue_amp", "bias_gen"]
PLOTS = ["amp_transfer", "residue_ramp", "trim_gain", "wake", "layout"]
WAKE_COLUMNS = ["time", "clk", "pd", "ready", "voutp", "voutn", "vinp", "vinn", "vrefp", "vrefn"]
SIZE_IN = (6.4, 4.0)
DPI = 100

CELL_LINE = re.compile(r"^\*\s+(\w+)(?:,\s+extracted by\s+(\w+))?\s*$")
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)


class PlotError(Exception):
    pass


# RUN FOLDERS

def shown_path(path):
    """A path as the caption gives it: relative to the working folder when inside it, else absolute."""
    real = os.path.realpath(path)
    here = os.path.realpath(os.getcwd())
    if os.path.commonpath([real, here]) == here:
        return os.path.relpath(real, here)
    return real


class CornerRun:
    """One bench at one corner of a run, with the conditions and netlists it was simulated with."""

    def __init__(self, run, bench, corner):
        self.folder = os.path.join(run, "spec", bench, corner)
        if not os.path.isdir(self.folder):
            raise PlotError(f"{self.folder} is missing")
        self.bench, self.corner = bench, corner

        # Symbolic links are followed so that the caption names the run that really made the files
        real = os.path.realpath(self.folder)
        self.run = shown_path(os.path.dirname(os.path.dirname(os.path.dirname(real))))
        self.vdd, self.temp = self.conditions()
        self.cells = self.netlists()

    def path(self, name):
        path = os.path.join(self.folder, name)
        if not os.path.isfile(path):
            raise PlotError(f"{path} is missing")
        return path

    def conditions(self):
        """Supply (V) and temperature (C) from the corner's header, or from the deck of a plain bench."""
        for name in ("header.spice", "run.sp"):
            path = os.path.join(self.folder, name)
            if not os.path.isfile(path):
                continue
            vdd = temp = None
            with open(path) as handle:
                for line in handle:
                    line = line.strip()
                    if TEMP_LINE.match(line):
                        temp = TEMP_LINE.match(line).group(1)
                    elif VDD_LINE.match(line):
                        vdd = VDD_LINE.match(line).group(1)
            try:
                return float(vdd), float(temp)
            except (TypeError, ValueError):
                raise PlotError(f"{path} gives no numeric .temp and .param vdd") from None
        raise PlotError(f"{self.folder} holds neither header.spice nor run.sp")

    def netlists(self):
        """Each cell of the bench and whether it came from its schematic or its extracted layout."""
        path = self.path("cells.spice")
        cells = {}
        with open(path) as handle:
            for line in handle:
                match = CELL_LINE.match(line)
                if match:
                    cells[match.group(1)] = "extracted layout" if match.group(2) else "schematic"
        if not cells:
            raise PlotError(f"{path} names no cells")
        return cells

    def netlist(self, cell):
        if cell not in self.cells:
            raise PlotError(f"{self.path('cells.spice')} does not hold {cell}")
        return self.cells[cell]

    def where(self):
        return f"{self.corner} ({self.vdd:g} V, {self.temp:g} C)"


def in_words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def stage_netlists(run):
    """Which blocks of the stage were simulated from extracted layout."""
    drawn = [cell for cell, kind in run.cells.items() if kind == "extracted layout"]
    if not drawn:
        return "every block from its schematic"
    return f"{in_words(drawn)} from extracted layout, the other blocks from schematic"


def source(runs):
    """Run folders, bench and corners of a plot, grouped by the run that made them."""
    groups = {}
    for run in runs:
        groups.setdefault((run.run, run.bench), []).append(run.where())
    parts = []
    for (folder, bench), places in groups.items():
        parts.append(f"{folder}, bench {bench} at {in_words(places)}")
    return "From " + "; ".join(parts) + "."


# AMPLIFIER TRANSFER

def amplifier_curve(run):
    path = run.path(block_fits.AMP_RECORD)
    try:
        vid, vod, voc = amp_fit.load(path)
        coefficients = amp_fit.cubic_fit(vid, vod)
        parameters = block_fits.about_offset(coefficients)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from error
    return {"vid": vid, "vod": vod, "fit": np.polyval(coefficients, vid),
            "alpha": parameters["alpha"], "beta_alpha": parameters["beta"] / parameters["alpha"],
            "netlist": run.netlist("residue_amp")}


def draw_amp_transfer(runs, curves, caption_extra):
    figure, (transfer, residual) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI,
                                                gridspec_kw={"height_ratios": [2, 1]})
    inside = None
    for run, curve in zip(runs, curves):
        color = CORNER_COLORS[run.corner]
        vid_mv = 1e3 * curve["vid"]
        transfer.plot(vid_mv, 1e3 * curve["vod"], "o", color=color, markersize=2.5,
                      label=f"{run.corner}  gain {curve['alpha']:.3f}, beta/alpha {curve['beta_alpha']:+.3f} /V²")
        transfer.plot(vid_mv, 1e3 * curve["fit"], "-", color=color, linewidth=0.8)
        inside = np.abs(curve["vid"]) <= amp_fit.FIT_RANGE + 1e-9
        residual.plot(vid_mv[inside], 1e6 * (curve["vod"] - curve["fit"])[inside], "o-", color=color,
                      markersize=2, linewidth=0.8)
    limit = 1e3 * amp_fit.FIT_RANGE
    for axis in (transfer, residual):
        axis.axvspan(-limit, limit, color="0.93", zorder=0)
        axis.grid(True, linewidth=0.3)
    transfer.set_ylabel("output (mV, differential)")
    transfer.legend(loc="upper left", fontsize=7, title="points simulated, lines cubic fit", title_fontsize=7)
    residual.set_ylabel("simulated - fit (µV)")
    residual.set_xlabel("input (mV, differential)")
    transfer.set_title("Residue amplifier DC transfer")
    netlists = sorted({curve["netlist"] for curve in curves})
    caption = (f"{source(runs)} Amplifier from {in_words(netlists)}. Cubic fit over the shaded "
               f"±{limit:g} mV (benches/amp_fit.py).")
    return finish(figure, caption, caption_extra)


# RESIDUE ALONG THE RAMP

def parameters_of(run):
    """The model's parameters as the model bench derives them from its block runs."""
    amplifier = block_fits.amplifier_parameters(run.path(block_fits.AMP_RECORD))
    trim = block_fits.trim_parameters(block_fits.read_trim_table(run.path("trim_att.txt")))
    return {"alpha": amplifier["alpha"], "beta": amplifier["beta"], "ratio0": trim["ratio0"],
            "weights": trim["weights"]}


def ramp_curves(run):
    try:
        parameters = parameters_of(run)
        record = run.path("model_transistors.txt")
        transistors = residue_check.conversions(load(record, model.COLUMNS), run.vdd, model.RAMP_POINTS,
                                                start=model.PERIOD_S, bits=model.BITS)
        modelled = model.read_record(run.path("model_ramp_record.txt"), model.RAMP_POINTS)
        worst = model.agreement(transistors, modelled)["residue_error_mv"]
    except WaveformError as error:
        raise PlotError(f"{run.folder}: {error}") from error
    return {"vin": np.array([row["vin"] for row in transistors]),
            "transistors": np.array([row["residue"] for row in transistors]),
            "model": np.array([row["residue"] for row in modelled]),
            "code": model.nearest_code(parameters), "worst_mv": worst}


def draw_residue_ramp(run, curve, caption_extra):
    figure, (residue, difference) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI,
                                                 gridspec_kw={"height_ratios": [2, 1]})
    vin_mv = 1e3 * curve["vin"]
    residue.plot(vin_mv, 1e3 * curve["transistors"], "o", markersize=4, markerfacecolor="none",
                 color="tab:blue", label="transistors")
    residue.plot(vin_mv, 1e3 * curve["model"], "x", markersize=4, color="tab:orange", label="model")
    residue.set_ylabel("residue (mV, differential)")
    bottom, top = residue.get_ylim()
    residue.set_ylim(bottom, top + 0.3 * (top - bottom))
    residue.legend(loc="upper center", ncol=2, fontsize=7)
    difference.plot(vin_mv, 1e3 * (curve["transistors"] - curve["model"]), "o-", markersize=2.5,
                    linewidth=0.8, color="k")
    difference.axhline(0, color="0.5", linewidth=0.6)
    difference.set_ylabel("transistors - model (mV)")
    difference.set_xlabel("stage input (mV, differential)")
    for axis in (residue, difference):
        axis.grid(True, linewidth=0.3)
    residue.set_title(f"Residue along the ramp at {run.corner}, trim code {curve['code']}")
    caption = (f"{source([run])} Transistors with {stage_netlists(run)}. Model in Icarus with parameters "
               f"from the block runs. Largest difference {curve['worst_mv']:.3f} mV.")
    return finish(figure, caption, caption_extra)


# TRIM GAIN

def trim_curve(run):
    try:
        parameters = parameters_of(run)
    except WaveformError as error:
        raise PlotError(f"{run.folder}: {error}") from error
    codes = np.arange(2 ** block_fits.TRIM_BITS)
    return {"codes": codes, "gain": np.array([model.model_gain(parameters, code) for code in codes]),
            "chosen": model.nearest_code(parameters),
            "netlists": {cell: run.netlist(cell) for cell in ("residue_amp", "trim_array")}}


def draw_trim_gain(runs, curves, caption_extra):
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for run, curve in zip(runs, curves):
        color = CORNER_COLORS[run.corner]
        chosen = curve["chosen"]
        axis.plot(curve["codes"], curve["gain"], "-", color=color, linewidth=1,
                  label=f"{run.corner}  code {chosen}, gain {curve['gain'][chosen]:.4f}")
        axis.plot(chosen, curve["gain"][chosen], "o", color=color, markersize=4)
    axis.axhline(model.TARGET_GAIN, color="k", linestyle="--", linewidth=0.8, label=f"target {model.TARGET_GAIN:g}")
    axis.set_xlim(0, curve["codes"][-1])
    axis.set_xlabel("trim code")
    axis.set_ylabel("stage gain")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=7, title="dot: code nearest the target", title_fontsize=7)
    axis.set_title("Stage gain against trim code")
    kinds = curves[0]["netlists"]
    caption = (f"{source(runs)} The model's gain alpha / ratio(code) from block runs, the amplifier's DC sweep "
               f"and the trim array's attenuation table, with residue_amp from {kinds['residue_amp']} and "
               f"trim_array from {kinds['trim_array']}.")
    return finish(figure, caption, caption_extra)


# WAKE-UP

def wake_curves(run):
    path = run.path("wake.txt")
    try:
        wave = load(path, WAKE_COLUMNS)
        result = wake_time.wake_time(wave, run.vdd)
        time = wave["time"]
        releases = crossings(time, wave["pd"], run.vdd / 2, "fall")
        ends = crossings(time, wave["clk"], run.vdd / 2, "rise")
        ends = ends[ends > releases[0]]
        residue = wave["voutp"] - wave["voutn"]
        sampled = sample(time, residue, ends)
    except WaveformError as error:
        raise PlotError(f"{path}: {error}") from error
    own = len(releases) > 1
    wakes = [{"released": released,
              "ready_ns": result[f"ready_{number}_ns" if own else "ready_ns"],
              "wake_ns": result[f"wake_{number}_ns" if own else "wake_ns"]}
             for number, released in enumerate(releases, 1)]
    return {"time": time, "pd": wave["pd"], "ready": wave["ready"], "residue": residue,
            "ends": ends, "sampled": sampled, "wakes": wakes}


def draw_wake(run, curve, caption_extra):
    figure, (logic, residue) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI,
                                            gridspec_kw={"height_ratios": [1, 2]})
    time_ns = 1e9 * curve["time"]
    logic.plot(time_ns, curve["pd"], color="tab:gray", linewidth=1, label="pd")
    logic.plot(time_ns, curve["ready"], color="tab:purple", linewidth=1, label="ready")
    logic.set_ylabel("level (V)")
    logic.legend(loc="center right", fontsize=7)
    residue.plot(time_ns, 1e3 * curve["residue"], color="tab:blue", linewidth=0.6, label="voutp - voutn")
    residue.plot(1e9 * curve["ends"], 1e3 * curve["sampled"], "o", color="tab:blue", markersize=3,
                 label="at the end of amplify")
    residue.set_ylabel("residue (mV, differential)")
    residue.set_xlabel("time (ns)")
    for wake in curve["wakes"]:
        for axis in (logic, residue):
            axis.axvline(1e9 * wake["released"] + wake["ready_ns"], color="tab:purple", linestyle="--", linewidth=0.8)
            axis.axvline(1e9 * wake["released"] + wake["wake_ns"], color="tab:red", linestyle=":", linewidth=1)
    for axis in (logic, residue):
        axis.grid(True, linewidth=0.3)
    ready_text = " and ".join(f"{wake['ready_ns']:.1f}" for wake in curve["wakes"])
    wake_text = " and ".join(f"{wake['wake_ns']:.1f}" for wake in curve["wakes"])
    residue.plot([], [], color="tab:purple", linestyle="--", linewidth=0.8, label=f"ready, {ready_text} ns after pd")
    residue.plot([], [], color="tab:red", linestyle=":", linewidth=1,
                 label=f"first marked residue sampled, {wake_text} ns after pd")
    residue.legend(loc="center left", fontsize=7)
    logic.set_title(f"Wake-up at {run.corner}, {wake_text} ns from pd falling to the first marked residue")
    caption = f"{source([run])} Whole stage from transistors with {stage_netlists(run)}."
    return finish(figure, caption, caption_extra)


# FIGURE OUTPUT

def finish(figure, caption, caption_extra):
    """Put the caption at the foot and leave room for it."""
    text = caption if not caption_extra else f"{caption} {caption_extra}"
    lines = textwrap.wrap(text, 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom", ha="left", color="0.25")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.93, bottom=0.13 + 0.026 * len(lines), hspace=0.12)
    return figure


def save(figure, path):
    try:
        figure.savefig(path, dpi=DPI)
    finally:
        plt.close(figure)
    if os.path.getsize(path) == 0:
        raise PlotError(f"{path} came out empty")


def layout_picture(cell, layout, staged):
    """The layout picture of a cell, drawn by layout/picture.py with the Python that holds klayout."""
    gds = os.path.join(layout, f"{cell}.gds")
    if not os.path.isfile(gds):
        raise PlotError(f"{gds} is missing")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set, so there is no Python with klayout for the layout pictures")
    png = os.path.join(staged, f"{cell}_layout.png")
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        done = subprocess.run([python, os.path.join(ROOT, "layout", "picture.py"), gds, png], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise PlotError(f"cannot start {python}: {error}") from error
    if done.returncode != 0:
        raise PlotError(f"layout/picture.py failed on {gds}:\n{done.stdout.strip()}")
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise PlotError(f"layout/picture.py wrote no picture of {gds}")
    return png


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run.")
    parser.add_argument("run", nargs="?", default="build/signoff/hinres", help="run folder (holds spec/)")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    parser.add_argument("--run", dest="note", default="", help="text added to every caption")
    parser.add_argument("--amp-bench", choices=["amp_dc", "model"], default="amp_dc",
                        help="bench whose DC sweep gives the amplifier transfer")
    parser.add_argument("--layout", default="build/layout", help="folder of the drawn cells' GDS")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"comma-separated subset of {', '.join(PLOTS)}")
    options = parser.parse_args(argv)
    options.only = [name.strip() for name in options.only.split(",") if name.strip()]
    unknown = [name for name in options.only if name not in PLOTS]
    if unknown or not options.only:
        parser.error(f"--only takes names from {', '.join(PLOTS)}")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    note = options.note.strip()
    try:
        if not os.path.isdir(os.path.join(options.run, "spec")):
            raise PlotError(f"{os.path.join(options.run, 'spec')} is missing")

        # Every input is read before anything is drawn, so a bad file leaves no plot behind
        drawings = []
        if "amp_transfer" in options.only:
            runs = [CornerRun(options.run, options.amp_bench, corner) for corner in CORNERS]
            curves = [amplifier_curve(run) for run in runs]
            drawings.append(("amp_transfer.png", lambda: draw_amp_transfer(runs, curves, note)))
        if "residue_ramp" in options.only:
            ramp_run = CornerRun(options.run, "model", "tt")
            ramp = ramp_curves(ramp_run)
            drawings.append(("residue_ramp.png", lambda: draw_residue_ramp(ramp_run, ramp, note)))
        if "trim_gain" in options.only:
            trim_runs = [CornerRun(options.run, "model", corner) for corner in CORNERS]
            trims = [trim_curve(run) for run in trim_runs]
            drawings.append(("trim_gain.png", lambda: draw_trim_gain(trim_runs, trims, note)))
        if "wake" in options.only:
            wake_run = CornerRun(options.run, "wake", "tt")
            wake = wake_curves(wake_run)
            drawings.append(("wake.png", lambda: draw_wake(wake_run, wake, note)))

        os.makedirs(options.out, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=options.out) as staged:
            made = []
            for name, draw in drawings:
                save(draw(), os.path.join(staged, name))
                made.append(name)
            if "layout" in options.only:
                for cell in LAYOUT_CELLS:
                    made.append(os.path.basename(layout_picture(cell, options.layout, staged)))
            for name in made:
                os.replace(os.path.join(staged, name), os.path.join(options.out, name))
    except PlotError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1

    for name in made:
        path = os.path.join(options.out, name)
        print(f"{path}  {os.path.getsize(path) / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
