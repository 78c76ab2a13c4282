# ==============================================================================
# figures.py   typical curves of the datasheet
# ==============================================================================
# Generates doc/datasheet_*.png (make datasheet) from the run folders of named
# signoff sim runs. Every PNG says in its footer and in its PNG text chunks
# that this script generated it, from which run folder and commit, and which
# cells the run simulated from their extracted layouts.

import argparse
import re
import struct
import sys
import zlib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from gurna import recovery, runs, waveform

CORNERS    = ("tt", "slow_cold", "slow_hot", "fast_hot")
COLOURS    = {"tt": "C0", "slow_cold": "C1", "slow_hot": "C3", "fast_hot": "C2"}
SIZE       = (8, 4)
DPI        = 100
GENERATOR  = "gurna/figures.py (make datasheet)"
LOOPS      = ("high_track", "high_hold", "low_track", "low_hold")
BURST      = (2e-6, 3e-6)
BASELINE   = (1e-6, 2e-6)
BLANK      = (1.8e-6, 4.5e-6)
QUIET      = (1e-6, 1.7e-6)
FLOOR      = 0.01
CELL_LINE  = re.compile(r"\* (\w+), extracted by Magic")
SUBCKT     = re.compile(r"\.subckt\s+(\w+)", re.IGNORECASE)


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_sweep(path, names):
    """Columns of a wrdata file of an AC or noise sweep, frequency first."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise FigureError(f"{path}: fewer than two data rows")

    width = len(lines[1].split())
    header = waveform.split_names(lines[0], width)
    if len(header) != width or header[0] != "frequency":
        raise FigureError(f"{path}: header {lines[0].split()} does not start with frequency "
                          f"or does not match {width} columns")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise FigureError(f"{path}: a row holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise FigureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: NaN or an infinite value")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise FigureError(f"{path}: frequency is not positive and increasing")

    columns = dict(zip(header, data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name: columns[name] for name in ["frequency", *names]}


def read_loops(folder):
    """The common-mode loop of both ranges, sampler tracking and holding."""
    folder = Path(folder)
    missing = [f"loop_{name}.txt" for name in LOOPS if not (folder / f"loop_{name}.txt").is_file()]
    if missing:
        raise FigureError(f"{folder}: the cmloop run wrote no {', '.join(missing)}; "
                          f"benches/cmloop.sp must write them with wrdata")
    return {name: read_sweep(folder / f"loop_{name}.txt", ["loop_db", "loop_phase"]) for name in LOOPS}


def crossing(loop):
    """Unity-gain frequency and phase margin (180 + phase at the first 0 dB fall)."""
    frequency, gain, phase = loop["frequency"], loop["loop_db"], loop["loop_phase"]
    falls = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if not len(falls):
        raise FigureError("the loop gain never falls through 0 dB")
    k = falls[0]
    fraction = gain[k] / (gain[k] - gain[k + 1])
    at = 10 ** (np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k]))
    return at, 180 + phase[k] + fraction * (phase[k + 1] - phase[k])


def source(run):
    """Which cells a run simulated from their extracted layouts."""
    cells = Path(run) / "cells.spice"
    if not cells.is_file():
        raise FigureError(f"{run}: no cells.spice, so the run's views are unknown")
    text = cells.read_text(errors="replace")
    extracted = CELL_LINE.findall(text)
    schematic = [name for name in SUBCKT.findall(text) if name not in extracted]
    if not extracted:
        return "all cells schematic"
    words = f"{', '.join(extracted)} extracted"
    return f"{words}, {', '.join(schematic)} schematic" if schematic else words


def corner_runs(bench, corners=CORNERS):
    nominal, _ = runs.folders(bench)
    missing = [corner for corner in corners if corner not in nominal]
    if missing:
        raise FigureError(f"{bench}: no nominal run at {', '.join(missing)}")
    return {corner: nominal[corner] for corner in corners}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def note(run, commit, views, generator=GENERATOR):
    return f"Generated by {generator} from {run}, commit {commit}; {views}."


def save(figure, out, text):
    figure.text(0.005, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, metadata={"Software": GENERATOR, "Description": text})
    plt.close(figure)
    return out


def new_figure(columns=1):
    return plt.subplots(1, columns, figsize=SIZE, dpi=DPI, squeeze=False)


def with_note(png, text, out):
    """Copy a PNG, adding a tEXt chunk after the header chunk."""
    data = Path(png).read_bytes() if Path(png).is_file() else b""
    signature = b"\x89PNG\r\n\x1a\n"
    if not data.startswith(signature) or data[12:16] != b"IHDR":
        raise FigureError(f"{png}: not a PNG file")
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\x00" + text.encode("latin-1", "replace")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_bytes(data[:header_end] + chunk + data[header_end:])
    return out


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_figure(bench, out, commit):
    folders = corner_runs(bench)
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner, folder in folders.items():
        for name, style in (("high", "-"), ("low", "--")):
            curve = read_sweep(folder / f"gain_{name}.txt", ["gain_db"])
            axis.semilogx(curve["frequency"], curve["gain_db"], style, color=COLOURS[corner],
                          linewidth=1, label=f"{corner}, {name}")
    axis.axvline(5e6, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the pin (dB)")
    axis.set_title("Differential gain, high range (solid) and low range (dashed), samplers tracking", fontsize=9)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7, ncol=2)
    return save(figure, out, note(bench, commit, source(folders["tt"])))


def noise_figure(bench, out, commit):
    folders = corner_runs(bench)
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner, folder in folders.items():
        curve = read_sweep(folder / "noise_high.txt", ["referred_nv"])
        at5 = np.interp(np.log10(5e6), np.log10(curve["frequency"]), curve["referred_nv"])
        axis.loglog(curve["frequency"], curve["referred_nv"], color=COLOURS[corner], linewidth=1,
                    label=f"{corner}, {at5:.1f} nV/rtHz at 5 MHz")
    axis.axvspan(1e6, 10e6, color="0.94", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title("Input noise density at the pin, high range. Estimate from .noise with the samplers "
                   "tracking,\nbecause ngspice has no periodic noise analysis for the clocked samplers",
                   fontsize=9)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7)
    return save(figure, out, note(bench, commit, source(folders["tt"])))


def psrr_figure(bench, out, commit):
    folders = corner_runs(bench)
    figure, axes = new_figure(2)
    output, referred = axes[0]
    for corner, folder in folders.items():
        for name, style in (("high", "-"), ("low", "--")):
            curve = read_sweep(folder / f"psrr_{name}.txt", ["supply_db", "referred_db"])
            output.semilogx(curve["frequency"], curve["supply_db"], style, color=COLOURS[corner],
                            linewidth=1, label=f"{corner}, {name}")
            referred.semilogx(curve["frequency"], curve["referred_db"], style, color=COLOURS[corner],
                              linewidth=1)
    output.set_ylabel("v(outp, outn) / v(vdd) (dB)")
    output.set_title("Supply to differential output", fontsize=9)
    output.legend(fontsize=7, ncol=2)
    referred.set_ylabel("gain - supply transfer (dB)")
    referred.set_title("Rejection referred to the pin", fontsize=9)
    for axis in (output, referred):
        axis.axvline(5e6, color="0.6", linewidth=0.8, linestyle=":")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", color="0.9")
    figure.suptitle("Supply rejection, high range (solid) and low range (dashed), samplers tracking", fontsize=9)
    return save(figure, out, note(bench, commit, source(folders["tt"])))


def settling(burst, settle, corner, data, level, end, label):
    """One corner's trace of a burst record: the pin and the output around the
    burst at tt, and every corner's distance from its baseline after end."""
    t = data["time"]
    if corner == "tt":
        near = (t >= 1.5e-6) & (t <= 6e-6)
        burst.plot(t[near] * 1e6, data["vin"][near], color="0.5", linewidth=0.6, label="pin (V)")
        burst.plot(t[near] * 1e6, data["vout"][near] - level, color=COLOURS[corner], linewidth=0.6,
                   label="output, tt (V)")
    after = t > end
    deviation = np.maximum(np.abs(data["vout"][after] - level) * 1e3, FLOOR)
    settle.semilogy((t[after] - end) * 1e6, deviation, color=COLOURS[corner], linewidth=0.8, label=label)


def finish_settling(burst, settle, bands, burst_title, settle_xlabel, settle_title):
    for band in bands:
        settle.axhline(band, color="0.5", linewidth=0.8, linestyle=":")
    burst.set_xlabel("time (us)")
    burst.set_title(burst_title, fontsize=9)
    burst.legend(fontsize=7)
    settle.set_ylim(FLOOR, None)
    settle.set_xlabel(settle_xlabel)
    settle.set_ylabel("|output - baseline| (mV)")
    settle.set_title(settle_title, fontsize=9)
    settle.grid(True, which="both", color="0.9")
    settle.legend(fontsize=7)


def recovery_figure(bench, out, commit):
    folders = corner_runs(bench)
    figure, axes = new_figure(2)
    burst, settle = axes[0]
    for corner, folder in folders.items():
        data = waveform.read(folder / "recovery.txt")
        if "vout" not in data or "vin" not in data:
            raise FigureError(f"{folder}/recovery.txt: needs vout and vin")
        level, times = recovery.measure(data, BASELINE, BURST[1])
        label = (f"{corner}, {times['recover_5mv_us'] * 1e6:.1f} / "
                 f"{times['recover_1mv_us'] * 1e6:.1f} us")
        settling(burst, settle, corner, data, level, BURST[1], label)
    finish_settling(burst, settle, (5, 1), "1 Vpp burst at the pin, high range", "time after the burst (us)",
                    "Recovery, samplers tracking (within 5 / 1 mV)")
    return save(figure, out, note(bench, commit, source(folders["tt"])))


def blank_figure(bench, out, commit):
    folders = corner_runs(bench)
    figure, axes = new_figure(2)
    burst, settle = axes[0]
    burst.axvspan(BLANK[0] * 1e6, BLANK[1] * 1e6, color="0.92", label="blank high")
    for corner, folder in folders.items():
        data = waveform.read(folder / "recovery.txt")
        figures = recovery.blanked(data, waveform.read(folder / "pedestal.txt"), QUIET, BLANK[1])
        label = (f"{corner}, {figures['blank_us']:.2f} us, "
                 f"pedestal {figures['pedestal_mv']:.2f} mV")
        settling(burst, settle, corner, data, figures["baseline_mv"] / 1e3, BLANK[1], label)
    finish_settling(burst, settle, (1,), "1 Vpp burst at the pin under blank, high range",
                    "time after blank falls (us)", "Recovery after blank, samplers tracking (within 1 mV)")
    return save(figure, out, note(bench, commit, source(folders["tt"])))


def offset_figure(bench, out, commit, corner="tt"):
    numbers, values = runs.sample_figures(bench, corner, "gate_mv")
    if len(values) < 2:
        raise FigureError(f"{bench}: {len(values)} samples cannot give a sigma")
    sigma = np.std(values, ddof=1)
    figure, axes = new_figure()
    axis = axes[0, 0]
    axis.hist(values, bins=12, color="C0", edgecolor="white")
    axis.set_xlabel("offset at the pair's gates (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset of {len(values)} mismatch samples at {corner}: mean {np.mean(values):.3f} mV, "
                   f"sigma {sigma:.3f} mV", fontsize=9)
    _, samples = runs.folders(bench)
    return save(figure, out, note(bench, commit, source(samples[corner][numbers[0]])))


def loop_figure(folder, out, commit):
    loops = read_loops(folder)
    figure, axes = new_figure(2)
    magnitude, phase = axes[0]
    for name, loop in loops.items():
        at, margin = crossing(loop)
        style = "-" if name.endswith("track") else "--"
        colour = "C0" if name.startswith("high") else "C1"
        label = f"{name.replace('_', ', ')}: {at / 1e6:.1f} MHz, {margin:.1f} deg"
        magnitude.semilogx(loop["frequency"], loop["loop_db"], style, color=colour, linewidth=1, label=label)
        phase.semilogx(loop["frequency"], loop["loop_phase"], style, color=colour, linewidth=1)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("loop phase (deg)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", color="0.9")
    figure.suptitle("Common-mode loop at the load gates, range and sampler state "
                    "(crossing, phase margin)", fontsize=9)
    return save(figure, out, note(folder, commit, source(folder)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.figures",
                                     description="Typical curves of the datasheet from signoff run folders")
    parser.add_argument("--out", type=Path, required=True, help="folder for datasheet_*.png")
    parser.add_argument("--commit", required=True, help="commit of the runs, for the figures' notes")
    parser.add_argument("--curves", type=Path, help="run folder of the curves bench (spec/curves)")
    parser.add_argument("--psrr", type=Path, help="run folder of the psrr bench")
    parser.add_argument("--recovery", type=Path, help="run folder of the overload bench, blank low")
    parser.add_argument("--blank", type=Path, help="run folder of the recovery bench, under blank")
    parser.add_argument("--offset", type=Path, help="run folder of the offset bench, mismatch samples")
    parser.add_argument("--cmloop", type=Path, help="one cmloop run folder with the loop_*.txt files")
    parser.add_argument("--echo", type=Path, nargs=2, metavar=("PNG", "RUN"),
                        help="the echo plot of make echo and its run folder")
    args = parser.parse_args(argv)

    jobs = []
    if args.curves:
        jobs += [("gain", gain_figure, args.curves), ("noise", noise_figure, args.curves)]
    if args.psrr:
        jobs.append(("psrr", psrr_figure, args.psrr))
    if args.recovery:
        jobs.append(("recovery", recovery_figure, args.recovery))
    if args.blank:
        jobs.append(("blank", blank_figure, args.blank))
    if args.offset:
        jobs.append(("offset", offset_figure, args.offset))
    if args.cmloop:
        jobs.append(("cmloop", loop_figure, args.cmloop))
    if not jobs and not args.echo:
        parser.error("no run folder given")

    # Every figure is attempted, and any that fails fails the command.
    failed = 0
    for name, draw, folder in jobs:
        try:
            written = draw(folder, args.out / f"datasheet_{name}.png", args.commit)
            print(f"{written} written")
        except (FigureError, runs.RunError, recovery.RecoveryError, waveform.WaveformError) as error:
            print(f"figures: {name}: {error}", file=sys.stderr)
            failed += 1
    if args.echo:
        png, run = args.echo
        try:
            text = note(run, args.commit, source(run), f"gurna/plot.py (make echo), copied by {GENERATOR},")
            print(f"{with_note(png, text, args.out / 'datasheet_echo_tt.png')} written")
        except FigureError as error:
            print(f"figures: echo: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
