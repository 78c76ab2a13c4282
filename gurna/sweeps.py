# ==============================================================================
# sweeps.py   model HD2 over amplitude and frequency
# ==============================================================================

import argparse
import math
import os
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# One BLAS thread, so that the harmonic fits beside the ngspice runs stay within
# the cores that the run was given.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from gurna import hd2, levels, model

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gurna.toml"
LIMITS = "signoff/gurna.limits.toml"
RUNS   = Path("build/signoff/gurna.sim.model/spec/model")

# full input of each range at the pin, in mVpp, and the sweep grid
FULL        = {"high": 60, "low": 100}
AMPLITUDES  = {"high": (10, 20, 30, 45, 60, 75, 90), "low": (10, 25, 50, 75, 100, 125, 150)}
FREQUENCIES = (1e6, 2e6, 5e6, 10e6)
TONE        = 5e6
SCALES      = (1.0, 1.25, 1.5, 1.75, 2.0)
DEVICES     = ("mk", "mf", "m1", "m2")

STEP    = 0.2e-9
SETTLE  = 1.9e-6
PERIODS = 10

CHANNEL = (".include spice/gurna_lna.spice\n"
           "xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna")


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Saturation mark
# ------------------------------------------------------------------------------

def least_margin(figures, side):
    names = [f"peak_margin_{device}_{side}" for device in DEVICES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SweepError(f"levels bench printed no {', '.join(missing)}")
    return min(figures[name] for name in names)


def saturation_mark(amplitudes, margins):
    """Amplitude at which the least margin first crosses zero, by linear
    interpolation; None when it stays positive, the first amplitude when it
    starts below zero."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if len(amplitudes) != len(margins) or len(amplitudes) < 2:
        raise SweepError("a mark needs at least two amplitudes and a margin for each")
    if np.any(np.diff(amplitudes) <= 0):
        raise SweepError("amplitudes must rise")
    if margins[0] <= 0:
        return float(amplitudes[0])
    for index in range(1, len(margins)):
        if margins[index] <= 0:
            low, high = amplitudes[index - 1], amplitudes[index]
            above, below = margins[index - 1], margins[index]
            return float(low + (high - low) * above / (above - below))
    return None


def scaled_levels(scale, root=ROOT):
    text = (root / "benches" / "levels.sp").read_text()
    for side, peak in (("high", 0.03), ("low", 0.05)):
        old = f"let drive = {peak:g} / mag(v(in))"
        if text.count(old) != 1:
            raise SweepError(f"levels bench does not set the {side} range's drive as '{old}'")
        text = text.replace(old, f"let drive = {peak * scale:.6g} / mag(v(in))")
    return text


def margins(corner, pdk, folder, scale):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "levels_scaled.sp"
    bench.write_text(scaled_levels(scale))
    try:
        figures = levels.parse(levels.simulate(corner, pdk, folder, bench))
    except levels.LevelsError as error:
        raise SweepError(str(error)) from None
    return {side: least_margin(figures, side) for side in FULL}


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def point_deck(side, mvpp, frequency, header, netlist=None, parameters=None, osdi=model.OSDI):
    stop = SETTLE + PERIODS / frequency + 0.1e-6
    values = {"lowsel": 1 if side == "low" else 0, "frequency": frequency, "peak": mvpp / 2000,
              "step": STEP, "stop": stop, "start": SETTLE}
    if parameters is None:
        values.update(dut=CHANNEL, osdi="")
        return model.deck(model.BLOCKS / "sweep.sp", header, netlist, values)
    values.update(dut=model.model_card(parameters) + model.MODEL_INSTANCE,
                  osdi=f"pre_osdi {Path(osdi).resolve()}")
    return model.deck(model.BLOCKS / "sweep.sp", header, None, values)


def point(folder, text, frequency):
    model.run(folder, "sweep", text)
    try:
        return hd2.measure(Path(folder) / "sweep.txt", frequency, PERIODS, count=model.CLOCK_HARMONICS)
    except (hd2.Hd2Error, hd2.waveform.WaveformError) as error:
        raise SweepError(str(error)) from None


def past_mark(side, mark):
    """First amplitude above the mark: on the grid, else at a levels scale
    beyond it, else the top of the grid."""
    beyond = [amplitude for amplitude in AMPLITUDES[side] if mark is not None and amplitude > mark]
    beyond += [round(FULL[side] * scale) for scale in SCALES if mark is not None and FULL[side] * scale > mark]
    return beyond[0] if beyond else AMPLITUDES[side][-1]


def checkpoints(corner, marks):
    """Transistor points: three a curve at tt, one of them past the saturation
    mark, and one a curve elsewhere."""
    chosen = []
    for side in FULL:
        past = past_mark(side, marks[side])
        if corner == "tt":
            chosen += [(side, AMPLITUDES[side][1], TONE), (side, FULL[side], TONE), (side, past, TONE),
                       (side, FULL[side], 2e6), (side, FULL[side], 10e6)]
        else:
            chosen += [(side, past, TONE), (side, FULL[side], 10e6)]
    return list(dict.fromkeys(chosen))


# ------------------------------------------------------------------------------
# Model parameters from the model bench
# ------------------------------------------------------------------------------

def bench_parameters(corner, runs=RUNS):
    folder = Path(runs) / corner
    log = folder / "command.log"
    if not log.is_file():
        raise SweepError(f"{log} is missing; the model bench did not run at {corner}")
    try:
        figures = model.figures(log.read_text(), [name for name in model.PARAMETERS if name not in model.SECOND_ORDER])
    except model.ModelError as error:
        raise SweepError(f"{log}: {error}") from None
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise SweepError(f"{folder / name} is missing")
    return figures, folder / "header.spice", folder / "cells.spice"


# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------

def cell(value):
    return "" if value is None else f"{value:.1f}"


def rst_table(caption, header, rows):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def verdict(difference, past):
    if past:
        return "past the mark"
    return "within 3 dB" if difference <= 3 else "missed"


def document(results, commit, corner_names, command="make sweeps (python3 -m gurna.sweeps)", schematic=False,
             minutes=None):
    cells = "schematics of the core, CMFB, range shunt and bias" if schematic else \
        "the extracted core, CMFB, range shunt and bias"
    channel = "the schematic channel" if schematic else "the extracted channel"
    frequencies = ", ".join(f"{frequency / 1e6:g}" for frequency in model.FREQUENCIES)
    method = [
        "The Verilog-A model carries the HD2 sweeps. At each corner its parameters come from a fresh run of the "
        f"model bench (block runs of {cells}). Its second-order terms come from the core, CMFB and bias (with the "
        "range shunt in the low range) driven at the pin by an ideal source at each range's full input, at "
        f"{frequencies} MHz, with the samplers on their 40 MHz clock, each read over its last two periods before "
        "2.2 us as the hd2 testbench reads the channel. The output term k2 + k2m / (1 + j f / fm) + j k2d f / fd, "
        "with fd = 10 MHz, is fitted to the block's second harmonic over those frequencies, and the pin's "
        "second-order charge cin2 to the second harmonic of the pin current at 5 MHz with the samplers "
        "tracking. Each point places the model "
        "in the hd2 testbench (transducer, samplers on the 40 MHz clock) with the tone set at the pin, and "
        "measures ten periods after 1.9 us.",
        "A second-order term has no compression, so the model stops at the amplitude where a stacked device "
        "leaves saturation. That mark comes from the levels testbench (schematic netlists) at 1.0 to 2.0 times "
        "the full input, interpolated to where the least VDS - VDSsat of MK, MF, M1 and M2 at the signal peaks "
        "crosses zero. Past it only transistor points are given, and one transistor point a range at tt lies "
        "past the mark (beyond the grid where the mark is). The transistor points run the same testbench with "
        f"{channel}." + ("" if minutes is None else f" This run took {minutes:.0f} minutes of wall time.")]
    lines = [".. " + "=" * 78,
             ".. sweeps.rst   model HD2 over amplitude and frequency",
             ".. " + "=" * 78,
             f".. Generated by {command} at commit {commit}. Do not edit.",
             "",
             "GURNA HD2 sweeps",
             "================",
             "",
             "1. Method",
             "---------",
             ""]
    for paragraph in method:
        lines += [textwrap.fill(paragraph, 80), ""]
    lines += ["2. Saturation marks",
              "-------------------",
              ""]
    rows = []
    for name in corner_names:
        result = results[name]
        for side in FULL:
            least = " / ".join(f"{value * 1e3:.0f}" for value in result["margins"][side])
            mark = result["marks"][side]
            rows.append([name, side, least, f"none up to {SCALES[-1]:g}x" if mark is None else f"{mark:.0f}"])
    scales = ", ".join(f"{scale:g}" for scale in SCALES)
    lines.append(rst_table(f"The least margins at {scales} times the full input, and the amplitude "
                           "at which the first device leaves saturation, are given in the following table.",
                           ["Corner", "Range", "Least margin (mV)", "Mark (mVpp at the pin)"], rows))

    lines += ["3. Second-order terms", "---------------------", ""]
    rows = []
    for name in corner_names:
        result = results[name]
        for side in FULL:
            terms = result["terms"]
            rows.append([name, side, f"{terms[f'k2_{side}']:.4g}", f"{terms[f'k2m_{side}']:.4g}",
                         f"{terms[f'fm_{side}'] / 1e6:.3g}", f"{terms[f'k2d_{side}']:.4g}",
                         f"{terms[f'cin2_{side}'] * 1e15:.0f}",
                         f"{result['fit'][f'fit_error_{side}_db']:.1f}"])
    lines.append(rst_table("The fitted terms at each corner, and the model's worst miss against the block "
                           "over the fit's frequencies, are given in the following table.",
                           ["Corner", "Range", "k2 (1/V)", "k2m (1/V)", "fm (MHz)", "k2d (1/V)", "cin2 (fF/V)",
                            "Fit miss (dB)"], rows))

    lines += ["4. Model HD2", "------------", "",
              "Every figure is HD2 in dBc, from the model. A blank cell lies past the saturation mark.", ""]
    for name in corner_names:
        result = results[name]
        for side in FULL:
            rows = []
            for amplitude in AMPLITUDES[side]:
                rows.append([f"{amplitude}"] + [cell(result["model"].get((side, amplitude, frequency)))
                                                for frequency in FREQUENCIES])
            lines.append(rst_table(f"HD2 of the model at {name}, {side} range, is given in the following table.",
                                   ["mVpp at the pin"] + [f"{frequency / 1e6:g} MHz" for frequency in FREQUENCIES],
                                   rows))

    lines += ["5. Transistor checkpoints", "-------------------------", "",
              "The model is held to 3 dB of the transistors, as in the modelhd2 testbench. A point past",
              "the saturation mark compares the model's extrapolation, which is not used.", ""]
    rows = []
    for name in corner_names:
        result = results[name]
        for (side, amplitude, frequency), value in result["channel"].items():
            predicted = result["model_raw"].get((side, amplitude, frequency))
            mark = result["marks"][side]
            difference = abs(predicted - value)
            rows.append([name, side, f"{amplitude}", f"{frequency / 1e6:g}", f"{predicted:.1f}", f"{value:.1f}",
                         f"{difference:.1f}", verdict(difference, mark is not None and amplitude > mark)])
    lines.append(rst_table(f"HD2 of {channel} at the checkpoints is given in the following table.",
                           ["Corner", "Range", "mVpp", "MHz", "Model (dBc)", "Transistors (dBc)",
                            "Difference (dB)", "Result"], rows))
    return "\n".join(lines)


def plot(results, corner_names, path, view="extracted"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=80)
    colours = dict(zip(corner_names, ("C0", "C1", "C2", "C3", "C4")))
    for column, side in enumerate(FULL):
        amplitude_axis, frequency_axis = axes[0][column], axes[1][column]
        for name in corner_names:
            result = results[name]
            colour = colours[name]
            grid = [a for a in AMPLITUDES[side] if (side, a, TONE) in result["model"]]
            amplitude_axis.plot(grid, [result["model"][(side, a, TONE)] for a in grid], "-", color=colour,
                                label=name)
            frequency_axis.plot([f / 1e6 for f in FREQUENCIES],
                                [result["model_raw"][(side, FULL[side], f)] for f in FREQUENCIES], "-",
                                color=colour, label=name)
            mark = result["marks"][side]
            if mark is not None:
                amplitude_axis.axvline(mark, color=colour, linestyle=":")
            for (point_side, amplitude, frequency), value in result["channel"].items():
                if point_side != side:
                    continue
                if frequency == TONE:
                    amplitude_axis.plot(amplitude, value, "o", color=colour, fillstyle="none")
                if amplitude == FULL[side]:
                    frequency_axis.plot(frequency / 1e6, value, "o", color=colour, fillstyle="none")
        amplitude_axis.set_title(f"{side} range, 5 MHz")
        amplitude_axis.set_xlabel("input at the pin (mVpp)")
        frequency_axis.set_title(f"{side} range, {FULL[side]} mVpp")
        frequency_axis.set_xlabel("frequency (MHz)")
        for axis in (amplitude_axis, frequency_axis):
            axis.set_ylabel("HD2 (dBc)")
            axis.grid(True, alpha=0.3)
    axes[0][0].legend(fontsize=8)
    figure.suptitle(f"HD2, model (lines) and {view} transistors (circles); dotted: saturation mark",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.sweeps",
                                     description="model HD2 over amplitude and frequency at every corner")
    parser.add_argument("--commit", required=True, help="commit that the table names")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweeps"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "sweeps.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "hd2_sweeps.png"))
    parser.add_argument("--schematic", action="store_true",
                        help="fit and check on the schematics even where there is a layout")
    args = parser.parse_args(argv)

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    out = Path(args.out)
    try:
        corners = levels.corners(ROOT / LIMITS)
        names = [corner["name"] for corner in corners]

        # fresh model bench at every corner
        began = time.monotonic()
        command = ["signoff", "sim", CONFIG, "model", "--samples", "0", "-j", str(args.jobs)]
        command += ["--schematic"] if args.schematic else []
        bench = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out).mkdir(parents=True, exist_ok=True)
        (out / "model_bench.log").write_text(bench.stdout + bench.stderr)
        fitted = {name: bench_parameters(name, ROOT / RUNS) for name in names}

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            # second-order terms and saturation marks
            order_jobs = {name: pool.submit(model.core_second_order, out / name / "second_order", header, netlist,
                                            parameters)
                          for name, (parameters, header, netlist) in fitted.items()}
            level_jobs = {(corner["name"], scale): pool.submit(margins, corner, pdk,
                                                               out / corner["name"] / f"levels_{scale:g}", scale)
                          for corner in corners for scale in SCALES}
            results = {}
            for name in names:
                parameters, header, netlist = fitted[name]
                terms, fit_figures = order_jobs[name].result()
                found = {side: [level_jobs[(name, scale)].result()[side] for scale in SCALES] for side in FULL}
                marks = {side: saturation_mark([FULL[side] * scale for scale in SCALES], found[side])
                         for side in FULL}
                results[name] = {"terms": terms, "fit": fit_figures, "margins": found, "marks": marks,
                                 "parameters": dict(parameters, **terms), "header": header, "netlist": netlist}

            # model grid and transistor checkpoints
            model_jobs, channel_jobs = {}, {}
            for name in names:
                result = results[name]
                for side in FULL:
                    for amplitude in AMPLITUDES[side]:
                        for frequency in FREQUENCIES:
                            key = (side, amplitude, frequency)
                            folder = out / name / "model" / f"{side}_{amplitude}_{frequency / 1e6:g}"
                            text = point_deck(side, amplitude, frequency, result["header"],
                                              parameters=result["parameters"])
                            model_jobs[(name, key)] = pool.submit(point, folder, text, frequency)
                for key in checkpoints(name, result["marks"]):
                    side, amplitude, frequency = key
                    if (name, key) not in model_jobs:
                        folder = out / name / "model" / f"{side}_{amplitude}_{frequency / 1e6:g}"
                        text = point_deck(side, amplitude, frequency, result["header"],
                                          parameters=result["parameters"])
                        model_jobs[(name, key)] = pool.submit(point, folder, text, frequency)
                    folder = out / name / "channel" / f"{side}_{amplitude}_{frequency / 1e6:g}"
                    text = point_deck(side, amplitude, frequency, result["header"], result["netlist"])
                    channel_jobs[(name, key)] = pool.submit(point, folder, text, frequency)

            for name in names:
                result = results[name]
                result["model_raw"] = {key: job.result() for (corner, key), job in model_jobs.items()
                                       if corner == name}
                result["model"] = {key: value for key, value in result["model_raw"].items()
                                   if key[1] in AMPLITUDES[key[0]]
                                   and (result["marks"][key[0]] is None or key[1] <= result["marks"][key[0]])}
                result["channel"] = {key: job.result() for (corner, key), job in channel_jobs.items()
                                     if corner == name}
    except (SweepError, model.ModelError, levels.LevelsError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    minutes = (time.monotonic() - began) / 60
    written = "python3 -m gurna.sweeps --schematic" if args.schematic else "make sweeps (python3 -m gurna.sweeps)"
    Path(args.table).write_text(document(results, args.commit, names, written, args.schematic, minutes))
    plot(results, names, args.plot, "schematic" if args.schematic else "extracted")
    print(f"table written to {args.table}, plot to {args.plot}, {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
