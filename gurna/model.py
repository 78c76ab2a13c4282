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

import numpy as np
from scipy.optimize import curve_fit

from gurna import hd2, levels

ROOT    = Path(__file__).resolve().parents[1]
OSDI    = Path("build/model/gurna_lna.osdi")
BLOCKS  = Path("benches/model")
CHANNEL = Path("spice/gurna_lna.spice")

# fit bands
NOISE_BAND  = (0.3e6, 30e6)
OUTPUT_BAND = (1e6, 50e6)
PIN_BAND    = (1e6, 10e6)
PIN_DC      = 1e3
TONE        = 5e6
TONE_PEAK   = 0.03
HD2_PERIODS = 10
BENCH_PERIODS = 2       # as the hd2 bench's post fits its shorter record
CLOCK_HARMONICS = 40

# model parameters, in the order of the card
PARAMETERS = ("cin", "rin", "vin_bias", "fc", "fp", "gm_high", "gm_low", "k2", "rcore_high", "rcore_low",
              "ravg", "cload_high", "cload_low",
              "vocm_high", "vocm_low", "rshunt", "roff", "vswitch", "vwidth",
              "noise_white", "noise_flicker", "idd", "ribias")

LOADED_CORE = """\
xcore     vdd 0 in outp outn vload inb vgate vsinkb junction 0  gurna_core
xcmfb     vdd 0 outp outn vcm junction vload vload itail         gurna_cmfb
xbias     vdd 0 ibias inb vgate vsinkb vcm itail low_range       gurna_bias"""
MODEL_INSTANCE = "ndut      vdd 0 in outp outn low_range ibias    gurna_model"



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
        raise ModelError(f"the shunt does not turn on ({off:.3g} S to {on:.3g} S)")
    centre = level[np.argmin(np.abs(conductance - (on + off) / 2))]
    width = max((level[-1] - level[0]) / 100, 1e-3)
    (on_fit, off_fit, centre, width), _ = curve_fit(logistic, level, conductance / on,
                                                    p0=[1, off / on, centre, width])
    return on_fit * on, off_fit * on, centre, abs(width)


def second_harmonic(t, pin, output, f0=TONE, periods=HD2_PERIODS, count=CLOCK_HARMONICS):
    """V2 / (V1 X1) of an output against the tone X at the pin, as a complex number in 1/V."""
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

    def phasors(signal):
        coefficients, *_ = np.linalg.lstsq(basis, np.asarray(signal, dtype=float)[inside], rcond=None)
        return coefficients[1::2] - 1j * coefficients[2::2]

    # the HD2 measure's own checks: enough points, a clean tone
    hd2.harmonics(t, output, f0, periods, count)
    tone = phasors(pin)[0]
    response = phasors(output)
    return response[1] / (response[0] * tone)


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

def wire_load(netlist=ROOT / CHANNEL, nodes=("outp", "outn")):
    """Estimated wire capacitance of each output in the top level, in F."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"^cw_(\w+)\s+(\w+)\s+(\w+)\s+(\S+)\s*$", line)
        if match and match[2] in nodes:
            found[match[2]] = float(match[4].lower().replace("f", "e-15"))
    if set(found) != set(nodes):
        raise ModelError(f"{netlist}: no wire load on {', '.join(sorted(set(nodes) - set(found)))}")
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

    # shunt at the low range's own vcm
    text = run(folder, "range", deck(BLOCKS / "range.sp", header, netlist,
                                     {"vdd": vdd, "common": measured["vcm_low"]}))
    measured.update(figures(text, ("i_range",)))
    shunt_on = table(folder / "range_on.txt", ("side_re", "side_im"))
    shunt_off = table(folder / "range_off.txt", ("side_re", "side_im"))
    turn = table(folder / "range_turn.txt", ("level", "conductance"))

    return measured, fit(measured, core, core_low, output, output_low, noise, cmfb, shunt_on, shunt_off, turn)


def fit(measured, core, core_low, output, output_low, noise, cmfb, shunt_on, shunt_off, turn, wires=None):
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
    parameters.update(gm_high=gm, gm_low=gm_low, fc=fc, fp=fp, k2=measured.get("k2", 0.0))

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
    _, _, centre, width = fit_turn_on(turn["level"], turn["conductance"])
    parameters["vswitch"] = centre
    parameters["vwidth"] = width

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


def core_second_order(folder, header, netlist, parameters, osdi=OSDI, amplitude=TONE_PEAK):
    """k2 from the core's HD2 into its loads, matched by the model in the same testbench."""
    folder = Path(folder)
    values = {"vpin": parameters["vin_bias"], "amplitude": amplitude}
    trial = dict(parameters, k2=1.0)
    runs = {"block": deck(BLOCKS / "core_loaded.sp", header, netlist,
                          dict(values, dut=LOADED_CORE, osdi="")),
            "trial": deck(BLOCKS / "core_loaded.sp", header, None,
                          dict(values, dut=model_card(trial) + MODEL_INSTANCE,
                               osdi=f"pre_osdi {Path(osdi).resolve()}"))}
    ratios = {}
    for name, text in runs.items():
        run(folder / name, "core_loaded", text)
        record = table(folder / name / "core_loaded.txt", ("pin", "output"))
        try:
            ratios[name] = second_harmonic(record["scale"], record["pin"], record["output"])
        except hd2.Hd2Error as error:
            raise ModelError(f"{name}/core_loaded.txt: {error}") from None

    # The second harmonic grows linearly with k2 and leaves the first alone.
    ratio = ratios["block"] / ratios["trial"]
    block_dbc = 20 * math.log10(abs(ratios["block"]) * amplitude)
    return math.copysign(abs(ratio), ratio.real), block_dbc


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
            parameters["k2"], block_dbc = core_second_order(folder, header, netlist, parameters, args.osdi)
            found = compare_hd2(folder, header, netlist, parameters, args.osdi)
            found["block_hd2_high_dbc"] = block_dbc
        else:
            found = compare(folder, header, netlist, parameters, args.osdi)
            found = {**errors(found), **found}
            # k2 is left at zero here and fitted by the hd2 comparison alone
            parameters = {name: value for name, value in parameters.items() if name != "k2"}
    except (ModelError, RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in {**found, **parameters, **extra}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
