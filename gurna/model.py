# ==============================================================================
# model.py   block fit of the Verilog-A model, against the channel
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# One BLAS thread, so that the harmonic fits beside the ngspice runs stay within
# the cores that the run was given.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy.optimize import curve_fit, minimize_scalar

from gurna import hd2, levels
from gurna import routes as routes_module

ROOT    = Path(__file__).resolve().parents[1]
OSDI    = Path("build/model/gurna_lna.osdi")
BLOCKS  = Path("benches/model")
ROUTES  = Path("build/layout/gurna_lna_routes.spice")

# fit bands
NOISE_BAND  = (0.3e6, 30e6)
OUTPUT_BAND = (1e6, 50e6)
PIN_BAND    = (1e6, 10e6)
PIN_DC      = 1e3
TONE        = 5e6
HD2_PERIODS = 10
BENCH_PERIODS = 2       # as the hd2 bench's post fits its shorter record
BENCH_END   = 2.2e-6    # where the hd2 bench's record ends
CLOCK_HARMONICS = 40

# second-order fit: a tone at each range's full input, at frequencies that
# divide the 40 MHz sampler clock. At 8 MHz the clock folds the third harmonic
# onto the second, which the model has no term for.
FULL_PEAK   = {"high": 0.03, "low": 0.05}
FREQUENCIES = (1e6, 2e6, 4e6, 5e6, 10e6)
STEP        = 0.2e-9
# fm stops at 50 MHz, five times the highest tone. Above it the lag adds only
# a phase that grows with frequency, and k2 and k2m grow apart without bound.
LAG_GRID    = np.logspace(5, math.log10(50e6), 55)
# tone at which the derivative part of the second-order term reads k2d, as fd
# in the model's source
DERIVATIVE  = 10e6

# blank ramp: a tone at the pin while blank ramps through its threshold
BLANK_TONE  = 5e6
BLANK_RISE  = 2e-6
BLANK_STOP  = 32e-6
BLANK_STEP  = 0.5e-9

# model parameters, in the order of the card
PARAMETERS = ("cin", "cin2_high", "cin2_low", "rin", "vin_bias", "fc", "fp", "gm_high", "gm_low",
              "k2_high", "k2_low", "k2m_high", "k2m_low", "k2d_high", "k2d_low", "fm_high", "fm_low",
              "rcore_high", "rcore_low", "ravg", "cload_high", "cload_low",
              "vocm_high", "vocm_low", "rshunt", "roff", "vswitch", "vwidth",
              "ghold", "vblank", "vblank_width",
              "noise_white", "noise_flicker", "idd", "ribias")

# fitted by the HD2 run alone; they leave the small-signal runs unchanged
SECOND_ORDER = {"cin2_high": 0.0, "cin2_low": 0.0, "k2_high": 0.0, "k2_low": 0.0,
                "k2m_high": 0.0, "k2m_low": 0.0, "k2d_high": 0.0, "k2d_low": 0.0, "fm_high": 1e6, "fm_low": 1e6}

LOADED_CORE = """\
xcore     vdd 0 in outp outn vload inb vgate vsinkb junction blank  gurna_core
xcmfb     vdd 0 outp outn vcm junction vload vload itail             gurna_cmfb
xbias     vdd 0 ibias inb vgate vsinkb vcm itail low_range           gurna_bias"""
LOADED_RANGE = "xrange    vdd 0 outp outn low_range                          gurna_range"
MODEL_INSTANCE = "ndut      vdd 0 in outp outn low_range blank ibias  gurna_model"


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def figures(text, required=()):
    try:
        found = levels.parse(text)
    except levels.LevelsError as error:
        raise ModelError(str(error)) from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {value}")
    missing = [name for name in required if name not in found]
    if missing:
        raise ModelError(f"figures {', '.join(missing)} were not printed")
    return found


def table(path, names):
    # wrdata with wr_singlescale: a scale column, then one column a vector
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    if header[1:] != list(names):
        raise ModelError(f"{path}: vectors {header[1:]} where {list(names)} were expected")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise ModelError(f"{path}: rows do not hold {len(header)} values")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: NaN or an infinite value")
    return {name: data[:, column] for column, name in enumerate(["scale", *names])}


def band(frequency, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise ModelError(f"fewer than 3 points between {low:g} and {high:g} Hz")
    return inside


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit_noise(frequency, density, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """White and flicker parts of a voltage density in V/rtHz, as V2/Hz and V2."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = band(frequency, low, high)
    frequency, power = frequency[inside], power[inside]
    if np.any(power <= 0):
        raise ModelError("noise density is not positive")

    # linear start, then a relative fit in units of the median density and of 1 MHz
    unit = np.median(power)
    x = frequency / 1e6
    y = power / unit
    start, *_ = np.linalg.lstsq(np.column_stack([np.ones_like(x), 1 / x]) / y[:, None],
                                np.ones_like(x), rcond=None)
    start = np.clip(start, [1e-3, 1e-6], None)
    (white, flicker), _ = curve_fit(lambda f, w, k: w + k / f, x, y, p0=start, sigma=y,
                                    bounds=([0, 0], [np.inf, np.inf]))
    white, flicker = white * unit, flicker * unit * 1e6
    return white, flicker


def transconductance(frequency, gm, fc, fp):
    s = 1j * frequency
    return gm * (s / fc) / (1 + s / fc) / (1 + s / fp)


def fit_transconductance(frequency, values):
    """gm, coupling corner and pole of a complex gm(f)."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    peak = np.argmax(np.abs(values))
    gm0 = values[peak].real if abs(values[peak].real) > 0 else abs(values[peak])
    below = np.flatnonzero(np.abs(values[:peak + 1]) < abs(values[peak]) / math.sqrt(2))
    above = np.flatnonzero(np.abs(values[peak:]) < abs(values[peak]) / math.sqrt(2))
    fc0 = frequency[below[-1]] if len(below) else frequency[0]
    fp0 = frequency[peak + above[0]] if len(above) else frequency[-1] * 10
    scale = np.abs(values)

    def stacked(f, gm, log_fc, log_fp):
        model = transconductance(f, gm, math.exp(log_fc), math.exp(log_fp)) / scale
        return np.concatenate([model.real, model.imag])

    target = np.concatenate([(values / scale).real, (values / scale).imag])
    (gm, log_fc, log_fp), _ = curve_fit(stacked, frequency, target,
                                        p0=[gm0, math.log(fc0), math.log(fp0)])
    return gm, math.exp(log_fc), math.exp(log_fp)


def fit_admittance(frequency, values, low=OUTPUT_BAND[0], high=OUTPUT_BAND[1]):
    """Conductance and capacitance of Y = G + j w C over a band."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    inside = band(frequency, low, high)
    omega = 2 * np.pi * frequency[inside]
    values = values[inside]
    scale = np.abs(values)

    def stacked(w, g, c):
        return np.concatenate([g / scale, w * c / scale])

    start = [np.median(values.real), np.median(values.imag / omega)]
    (conductance, capacitance), _ = curve_fit(stacked, omega,
                                              np.concatenate([values.real / scale, values.imag / scale]),
                                              p0=start)
    return conductance, capacitance


def logistic(level, on, off, centre, width):
    return off + (on - off) / (1 + np.exp(np.clip(-(level - centre) / width, -500, 500)))


def fit_turn_on(level, conductance):
    """Closed and open conductance, centre and width of a logistic turn-on."""
    level = np.asarray(level, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    order = np.argsort(level)
    level, conductance = level[order], conductance[order]
    on, off = conductance[-1], conductance[0]
    if not on > 10 * abs(off):
        raise ModelError(f"does not turn on ({off:.3g} to {on:.3g})")
    centre = level[np.argmin(np.abs(conductance - (on + off) / 2))]
    width = max((level[-1] - level[0]) / 100, 1e-3)
    (on_fit, off_fit, centre, width), _ = curve_fit(logistic, level, conductance / on,
                                                    p0=[1, off / on, centre, width])
    return on_fit * on, off_fit * on, centre, abs(width)


def hold_conductance(frequency, fc, ratio):
    """Gate hold of the model, relative to its gate network, that cuts the
    transconductance at one frequency by |ratio|: |1 + jx| / |1 + g + jx|, x = f / fc."""
    ratio = np.abs(np.asarray(ratio, dtype=complex))
    if not fc > 0 or not frequency > 0:
        raise ModelError(f"frequency {frequency:g} Hz and corner {fc:g} Hz must be positive")
    if np.any(ratio == 0) or not np.all(np.isfinite(ratio)):
        raise ModelError("the blanked transconductance is zero or not a number")
    x = frequency / fc
    return np.sqrt(np.maximum((1 + x * x) / ratio ** 2 - x * x, 0)) - 1


def tone_windows(t, signals, f0):
    """Centre time and complex amplitude at f0 of each signal over every whole
    period of the record."""
    t = np.asarray(t, dtype=float)
    periods = int(math.floor((t[-1] - t[0]) * f0 + 1e-9))
    if periods < 2:
        raise ModelError("record holds fewer than 2 periods")
    index = np.minimum(np.floor((t - t[0]) * f0 + 1e-9).astype(int), periods)
    times, found = [], [[] for _ in signals]
    for period in range(periods):
        inside = index == period
        if inside.sum() < 8:
            raise ModelError(f"period {period} holds fewer than 8 points")
        phase = 2 * np.pi * f0 * t[inside]
        basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
        times.append(t[0] + (period + 0.5) / f0)
        for column, signal in enumerate(signals):
            coefficients, *_ = np.linalg.lstsq(basis, np.asarray(signal, dtype=float)[inside], rcond=None)
            found[column].append(coefficients[1] - 1j * coefficients[2])
    return np.array(times), [np.array(values) for values in found]


def blank_turn(t, pin, current, level, f0, fc, rise):
    """blank levels and the model's gate hold at each, from a tone at the pin
    while blank ramps; the periods before rise give the open transconductance."""
    times, (tone, flow) = tone_windows(t, (pin, current), f0)
    levels = np.interp(times, t, level)
    gm = flow / tone
    before = times + 0.5 / f0 <= rise * (1 + 1e-9)
    after = times - 0.5 / f0 >= rise * (1 - 1e-9)
    if before.sum() < 2 or after.sum() < 3:
        raise ModelError(f"the blank record needs two periods before {rise:g} s and three after it")
    ratio = gm[after] / np.mean(gm[before])
    return levels[after], hold_conductance(f0, fc, ratio)


def tone_phasors(t, signals, f0, periods, count):
    """Complex amplitudes of the first count harmonics of each signal over the
    last periods of the record."""
    t = np.asarray(t, dtype=float)
    start = t[-1] - periods / f0
    if start < t[0]:
        raise ModelError(f"record holds fewer than {periods} periods")
    inside = t >= start
    phase = 2 * np.pi * f0 * (t[inside] - start)
    columns = [np.ones_like(phase)]
    for k in range(1, count + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    basis = np.column_stack(columns)
    found = []
    for signal in signals:
        coefficients, *_ = np.linalg.lstsq(basis, np.asarray(signal, dtype=float)[inside], rcond=None)
        found.append(coefficients[1::2] - 1j * coefficients[2::2])
    return found


def second_harmonic(t, pin, output, f0=TONE, periods=HD2_PERIODS, count=CLOCK_HARMONICS):
    """V2 / (V1 X1) of an output against the tone X at the pin, as a complex number in 1/V."""
    tone, response = tone_phasors(t, (pin, output), f0, periods, count)

    # the HD2 measure's own checks: enough points, a clean tone
    hd2.harmonics(t, output, f0, periods, count)
    return response[1] / (response[0] * tone[0])


def pin_second_order(t, pin, current, f0=TONE, periods=HD2_PERIODS, count=CLOCK_HARMONICS):
    """cin2 in F/V of a pin charge cin v + cin2 v^2, from the second harmonic of
    the current into the pin under a tone X: I2 = j 2 w cin2 X^2 / 2."""
    tone, flow = tone_phasors(t, (pin, current), f0, periods, count)
    hd2.harmonics(t, pin, f0, periods, count)
    charge = flow[1] / (2j * np.pi * 2 * f0)
    return float((charge / (tone[0] ** 2 / 2)).real)


def lagged(frequency, k2, k2m, fm, k2d=0.0):
    """Second-order term at a tone: k2 + k2m / (1 + j f / fm) + j k2d f / fd."""
    frequency = np.asarray(frequency, dtype=float)
    return k2 + k2m / (1 + 1j * frequency / fm) + 1j * k2d * frequency / DERIVATIVE


def fit_second_order(frequency, block, background, direct, image=None):
    """k2, k2m, k2d and fm that bring the model's V2 / (V1 X1) to the block's
    over frequency, by least relative error. The model's is background +
    direct k + image conj(k) for a term k(f) = k2 + k2m / (1 + j f / fm) +
    j k2d f / fd, where image is the part that the clocked samplers fold back
    onto the second harmonic."""
    frequency = np.asarray(frequency, dtype=float)
    block, background, direct = (np.asarray(values, dtype=complex) for values in (block, background, direct))
    image = np.zeros_like(direct) if image is None else np.asarray(image, dtype=complex)
    if not len(frequency) == len(block) == len(background) == len(direct) == len(image):
        raise ModelError("second-order fit needs one block, background and unit value a frequency")
    if len(set(frequency.tolist())) < 2:
        raise ModelError("second-order fit needs at least two frequencies")
    for values in (block, background, direct, image):
        if not np.all(np.isfinite(values)):
            raise ModelError("second-order fit got NaN or an infinite value")
    if np.any(block == 0) or np.any(direct + image == 0):
        raise ModelError("a block run or the model's unit run shows no second harmonic")

    slope = lagged(frequency, 0, 0, 1, 1)

    def solve(log_fm):
        lag = lagged(frequency, 0, 1, math.exp(log_fm))
        columns = np.column_stack([direct + image, direct * lag + image * np.conj(lag),
                                   direct * slope + image * np.conj(slope)]) / block[:, None]
        wanted = (block - background) / block
        stacked = np.concatenate([columns.real, columns.imag])
        terms, *_ = np.linalg.lstsq(stacked, np.concatenate([wanted.real, wanted.imag]), rcond=None)
        return float(np.sum(np.abs(columns @ terms - wanted) ** 2)), *terms

    # coarse grid, then the best cell refined
    grid = np.log(LAG_GRID)
    errors = [solve(value)[0] for value in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    refined = minimize_scalar(lambda value: solve(value)[0], bounds=(low, high), method="bounded")
    log_fm = refined.x if refined.fun <= errors[best] else grid[best]
    _, k2, k2m, k2d = solve(log_fm)
    return float(k2), float(k2m), float(k2d), math.exp(log_fm)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(source, header=None, netlist=None, values=None, root=ROOT):
    """A deck from a template: placeholders @name@ filled, includes made absolute,
    and the corner's header and netlist placed after the title line."""
    text = Path(root / source).read_text()
    for name, value in (values or {}).items():
        text = text.replace(f"@{name}@", f"{value:.6g}" if isinstance(value, float) else str(value))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise ModelError(f"{source}: no value for {', '.join(sorted(set(left)))}")
    text = re.sub(r"^\.include (\S+)", lambda m: f".include {(root / m[1]).resolve()}", text, flags=re.M)
    title, rest = text.split("\n", 1)
    lines = [title]
    if header:
        lines.append(f".include {Path(header).resolve()}")
    if netlist:
        lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines) + "\n" + rest


def with_model(text, card, osdi):
    """The channel's testbench with the model instance in place of gurna_lna."""
    text, count = re.subn(r"^\.include \S*gurna_lna\.spice\n", "", text, flags=re.M)
    if count != 1:
        raise ModelError("the testbench does not include the channel exactly once")
    text, count = re.subn(r"^xdut(\s+.*\s)gurna_lna\s*$", r"ndut\1gurna_model", text, flags=re.M)
    if count != 1:
        raise ModelError("the testbench does not place gurna_lna exactly once as xdut")
    text, count = re.subn(r"^\.control\n", f".control\npre_osdi {Path(osdi).resolve()}\n", text, flags=re.M)
    if count != 1:
        raise ModelError("the testbench has no single control block")
    title, rest = text.split("\n", 1)
    return title + "\n" + card + rest


def model_card(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters {', '.join(missing)} are missing")
    lines = [".model gurna_model gurna_lna"]
    lines += [f"+ {name:<14} = {parameters[name]:.6g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    try:
        return levels.ngspice(Path(folder), name, text)
    except levels.LevelsError as error:
        raise ModelError(str(error)) from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice {name}.sp ran out of time") from None


# ------------------------------------------------------------------------------
# Block runs and fit
# ------------------------------------------------------------------------------

def wire_load(routes=ROOT / ROUTES, nodes=("outp", "outn")):
    """Route capacitance on each output as the differential signal sees it, in F:
    each capacitor from the output once, the one between the outputs twice."""
    try:
        pairs = routes_module.capacitors(Path(routes).read_text(), str(routes))
    except OSError:
        raise ModelError(f"{routes} is missing; run make layout") from None
    except routes_module.RoutesError as error:
        raise ModelError(str(error)) from None
    found = {}
    for pair, value in pairs.items():
        weight = 2 if set(pair) == set(nodes) else 1
        for node in set(pair) & set(nodes):
            found[node] = found.get(node, 0.0) + weight * value
    if set(found) != set(nodes):
        raise ModelError(f"{routes}: no route capacitance on {', '.join(sorted(set(nodes) - set(found)))}")
    return found


def blocks(folder, header, netlist, vdd):
    """Run the blocks and return their printed figures and fitted parameters."""
    folder = Path(folder)
    measured = {}

    # core
    text = run(folder, "core", deck(BLOCKS / "core.sp", header, netlist))
    measured.update(figures(text, ("vin_bias", "vcm_high", "vcm_low", "v_junction", "v_ibias",
                                   "i_reference", "i_core", "i_bias")))
    core = table(folder / "core_gm.txt", ("gm_re", "gm_im", "pin_re", "pin_im"))
    output = table(folder / "core_output.txt", ("side_re", "side_im"))
    core_low = table(folder / "core_gm_low.txt", ("gm_re", "gm_im"))
    output_low = table(folder / "core_output_low.txt", ("side_re", "side_im"))
    noise = table(folder / "core_noise.txt", ("referred",))

    # CMFB at the core's junction level
    text = run(folder, "cmfb", deck(BLOCKS / "cmfb.sp", header, netlist, {"junction": measured["v_junction"]}))
    measured.update(figures(text, ("i_cmfb",)))
    cmfb = table(folder / "cmfb_output.txt", ("side_re", "side_im"))

    # core under blank, in a transient
    run(folder, "blank", deck(BLOCKS / "blank.sp", header, netlist,
                              {"vpin": measured["vin_bias"], "frequency": BLANK_TONE, "rise": BLANK_RISE,
                               "stop": BLANK_STOP, "step": BLANK_STEP}))
    blank = table(folder / "core_blank.txt", ("pin", "level", "current"))

    # shunt at the low range's own vcm
    text = run(folder, "range", deck(BLOCKS / "range.sp", header, netlist,
                                     {"vdd": vdd, "common": measured["vcm_low"]}))
    measured.update(figures(text, ("i_range",)))
    shunt_on = table(folder / "range_on.txt", ("side_re", "side_im"))
    shunt_off = table(folder / "range_off.txt", ("side_re", "side_im"))
    turn = table(folder / "range_turn.txt", ("level", "conductance"))

    return measured, fit(measured, core, core_low, output, output_low, noise, cmfb, shunt_on, shunt_off, turn,
                         blank)


def fit(measured, core, core_low, output, output_low, noise, cmfb, shunt_on, shunt_off, turn, blank,
        wires=None):
    wires = wires or wire_load()
    parameters = {}

    # pin
    frequency = core["scale"]
    pin = core["pin_re"] + 1j * core["pin_im"]
    dc = np.argmin(np.abs(frequency - PIN_DC))
    if not pin.real[dc] > 0:
        raise ModelError(f"pin conductance at {frequency[dc]:g} Hz is {pin.real[dc]:.3g} S")
    parameters["rin"] = 1 / pin.real[dc]
    inside = band(frequency, *PIN_BAND)
    parameters["cin"] = float(np.mean(pin.imag[inside] / (2 * np.pi * frequency[inside])))
    parameters["vin_bias"] = measured["vin_bias"]

    # transconductance
    gm, fc, fp = fit_transconductance(frequency, core["gm_re"] + 1j * core["gm_im"])
    gm_low, _, _ = fit_transconductance(core_low["scale"], core_low["gm_re"] + 1j * core_low["gm_im"])
    parameters.update(gm_high=gm, gm_low=gm_low, fc=fc, fp=fp)

    # loads per side
    core_g, core_c = fit_admittance(output["scale"], output["side_re"] + 1j * output["side_im"])
    low_g, _ = fit_admittance(output_low["scale"], output_low["side_re"] + 1j * output_low["side_im"])
    cmfb_g, cmfb_c = fit_admittance(cmfb["scale"], cmfb["side_re"] + 1j * cmfb["side_im"])
    on_g, on_c = fit_admittance(shunt_on["scale"], shunt_on["side_re"] + 1j * shunt_on["side_im"])
    off_g, off_c = fit_admittance(shunt_off["scale"], shunt_off["side_re"] + 1j * shunt_off["side_im"])
    for name, value in (("core", core_g), ("low-range core", low_g), ("averaging", cmfb_g), ("shunt", on_g)):
        if not value > 0:
            raise ModelError(f"{name} conductance per side is {value:.3g} S")
    parameters["rcore_high"] = 1 / core_g
    parameters["rcore_low"] = 1 / low_g
    parameters["ravg"] = 1 / cmfb_g
    # The shunt's inner nodes sit at the differential null once the gate is
    # closed, so its capacitance per side falls from tens of fF to a few.
    parameters["cload_high"] = core_c + cmfb_c + off_c + max(wires.values())
    parameters["cload_low"] = core_c + cmfb_c + on_c + max(wires.values())
    parameters["rshunt"] = 2 / on_g
    parameters["roff"] = 2 / max(abs(off_g), 1e-12)
    parameters["vocm_high"] = measured["vcm_high"]
    parameters["vocm_low"] = measured["vcm_low"]

    # turn-on of the shunt
    try:
        _, _, centre, width = fit_turn_on(turn["level"], turn["conductance"])
    except ModelError as error:
        raise ModelError(f"range shunt: {error}") from None
    parameters["vswitch"] = centre
    parameters["vwidth"] = width

    # gate hold under blank
    try:
        levels, hold = blank_turn(blank["scale"], blank["pin"], blank["current"], blank["level"], BLANK_TONE, fc,
                                  BLANK_RISE)
        ghold, _, vblank, vblank_width = fit_turn_on(levels, hold)
    except ModelError as error:
        raise ModelError(f"blank: {error}") from None
    parameters.update(ghold=ghold, vblank=vblank, vblank_width=vblank_width)

    # noise
    white, flicker = fit_noise(noise["scale"], noise["referred"])
    parameters["noise_white"] = white
    parameters["noise_flicker"] = flicker

    # supply and reference
    parameters["idd"] = measured["i_core"] + measured["i_cmfb"] + measured["i_bias"] + measured["i_range"]
    parameters["ribias"] = measured["v_ibias"] / measured["i_reference"]

    extra = {"core_cout": core_c, "cmfb_cout": cmfb_c, "shunt_cout_off": off_c, "shunt_cout_on": on_c,
             "wire_cout": max(wires.values())}
    return parameters, extra


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(folder, header, netlist, parameters, osdi=OSDI):
    folder = Path(folder)
    card = model_card(parameters)
    found = {}
    for bench, names in (("ac", ("gain_high_db", "bw_high_mhz", "gain_low_db", "bw_low_mhz")),
                         ("noise", ("avg_nv",))):
        source = Path("benches") / f"{bench}.sp"
        channel = figures(run(folder, f"channel_{bench}", deck(source, header, netlist)), names)
        model = figures(run(folder, f"model_{bench}", with_model(deck(source, header), card, osdi)), names)
        for name in names:
            found[f"channel_{name}"] = channel[name]
            found[f"model_{name}"] = model[name]
    return found


def errors(found):
    result = {}
    for side in ("high", "low"):
        result[f"gain_error_{side}_db"] = abs(found[f"model_gain_{side}_db"] - found[f"channel_gain_{side}_db"])
    result["noise_error_db"] = abs(20 * math.log10(found["model_avg_nv"] / found["channel_avg_nv"]))
    return result


def tone_deck(side, frequency, header, vin_bias, netlist=None, parameters=None, osdi=OSDI, clocked=True):
    """The loaded-core block at one range's full input: the transistors, or the
    model with the given parameters. Its record holds the last two periods
    before 2.2 us, where the hd2 bench reads the channel, because the gate
    networks still drift then, and 0.1 us more as the hd2 bench's does."""
    values = {"vpin": vin_bias, "amplitude": FULL_PEAK[side], "frequency": frequency,
              "lowsel": 1 if side == "low" else 0, "clocked": 1 if clocked else 0, "step": STEP,
              "start": BENCH_END - BENCH_PERIODS / frequency - 0.1e-6, "stop": BENCH_END}
    if netlist is not None:
        cells = LOADED_CORE + ("\n" + LOADED_RANGE if side == "low" else "")
        return deck(BLOCKS / "core_loaded.sp", header, netlist, dict(values, dut=cells, osdi=""))
    return deck(BLOCKS / "core_loaded.sp", header, None,
                dict(values, dut=model_card(parameters) + MODEL_INSTANCE, osdi=f"pre_osdi {Path(osdi).resolve()}"))


def tone_run(folder, text, frequency, pin=False):
    """V2 / (V1 X1) at the outputs, or cin2 of the pin."""
    run(folder, "core_loaded", text)
    record = table(Path(folder) / "core_loaded.txt", ("pin", "output", "current"))
    try:
        if pin:
            return pin_second_order(record["scale"], record["pin"], record["current"], f0=frequency,
                                    periods=BENCH_PERIODS)
        return second_harmonic(record["scale"], record["pin"], record["output"], f0=frequency,
                               periods=BENCH_PERIODS)
    except hd2.Hd2Error as error:
        raise ModelError(f"{folder}/core_loaded.txt: {error}") from None


def core_second_order(folder, header, netlist, parameters, osdi=OSDI, frequencies=FREQUENCIES):
    """Second-order parameters of both ranges from the loaded core at several
    frequencies, and the figures of the fit."""
    folder = Path(folder)
    frequencies = tuple(frequencies)
    neutral = dict(parameters, **SECOND_ORDER)
    bias = parameters["vin_bias"]
    fitted, found, blocks = {}, {}, {}
    for side, peak in FULL_PEAK.items():
        fitted[f"cin2_{side}"] = tone_run(folder / f"pin_{side}",
                                          tone_deck(side, TONE, header, bias, netlist, clocked=False), TONE, pin=True)
        block, background, direct, image = [], [], [], []
        for frequency in frequencies:
            name = f"{side}_{frequency / 1e6:g}"
            block.append(tone_run(folder / f"block_{name}", tone_deck(side, frequency, header, bias, netlist),
                                  frequency))

            # The model's second harmonic is linear in the term k, but the clocked
            # samplers add a part in conj(k), so a real k (k2 = 1) and a turned
            # one (k2m = 2 at fm = f, k = 1 - j) are both run.
            trials = {"background": {}, "real": {f"k2_{side}": 1.0},
                      "turned": {f"k2m_{side}": 2.0, f"fm_{side}": frequency}}
            response = {kind: tone_run(folder / f"{kind}_{name}",
                                       tone_deck(side, frequency, header, bias, parameters=dict(neutral, **change),
                                                 osdi=osdi), frequency)
                        for kind, change in trials.items()}
            real = response["real"] - response["background"]
            turned = -1j * (real - (response["turned"] - response["background"]))
            background.append(response["background"])
            direct.append((real + turned) / 2)
            image.append((real - turned) / 2)

        k2, k2m, k2d, fm = fit_second_order(frequencies, block, background, direct, image)
        fitted.update({f"k2_{side}": k2, f"k2m_{side}": k2m, f"k2d_{side}": k2d, f"fm_{side}": fm})
        blocks[side] = block
        nearest = int(np.argmin(np.abs(np.array(frequencies) - TONE)))
        found[f"block_hd2_{side}_dbc"] = 20 * math.log10(abs(block[nearest]) * peak)

    # the fitted model in the same block, against the transistors
    model = dict(parameters, **fitted)
    for side in FULL_PEAK:
        misses = []
        for frequency, ratio in zip(frequencies, blocks[side]):
            check = tone_run(folder / f"check_{side}_{frequency / 1e6:g}",
                             tone_deck(side, frequency, header, bias, parameters=model, osdi=osdi), frequency)
            misses.append(abs(20 * math.log10(abs(check) / abs(ratio))))
        found[f"fit_error_{side}_db"] = max(misses)
    return fitted, found


def compare_hd2(folder, header, netlist, parameters, osdi=OSDI):
    """HD2 of the model and of the channel in the channel's hd2 testbench."""
    folder = Path(folder)
    source = Path("benches") / "hd2.sp"
    runs = {"model": with_model(deck(source, header), model_card(parameters), osdi),
            "channel": deck(source, header, netlist)}
    found = {}
    for name, text in runs.items():
        run(folder / name, "hd2", text)
        for side in ("high", "low"):
            try:
                found[f"{name}_hd2_{side}_dbc"] = hd2.measure(folder / name / f"hd2_{side}.txt", TONE,
                                                              BENCH_PERIODS, count=CLOCK_HARMONICS)
            except (hd2.Hd2Error, hd2.waveform.WaveformError) as error:
                raise ModelError(str(error)) from None
    for side in ("high", "low"):
        found[f"hd2_error_{side}_db"] = abs(found[f"model_hd2_{side}_dbc"] - found[f"channel_hd2_{side}_dbc"])
    return found


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"{name} names {os.environ[name]}, which is missing")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.model",
                                     description="fit the model from block runs and compare it with the channel")
    parser.add_argument("--osdi", default=str(OSDI), help="compiled model")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--hd2", action="store_true",
                        help="fit the second-order term and compare HD2 in place of gain and noise")
    args = parser.parse_args(argv)

    try:
        if not Path(args.osdi).is_file():
            raise ModelError(f"{args.osdi} is missing; run make model")
        header, netlist, vdd = environment()
        folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
        measured, (parameters, extra) = blocks(folder, header, netlist, vdd)
        if args.hd2:
            fitted, fit_figures = core_second_order(folder, header, netlist, parameters, args.osdi)
            parameters.update(fitted)
            found = {**compare_hd2(folder, header, netlist, parameters, args.osdi), **fit_figures}
        else:
            found = compare(folder, header, netlist, dict(parameters, **SECOND_ORDER), args.osdi)
            found = {**errors(found), **found}
    except (ModelError, RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in {**found, **parameters, **extra}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
