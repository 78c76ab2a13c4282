# ==============================================================================
# recovery.py   settling of the output after an overload burst
# ==============================================================================

import argparse
import sys

import numpy as np

from gurna import waveform

BANDS          = (("recover_5mv_us", 5e-3), ("recover_1mv_us", 1e-3))
NEVER          = 1000e-6
FEWEST_POINTS  = 10


class RecoveryError(Exception):
    pass


def window(text):
    try:
        start, stop = (float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START,STOP in seconds") from None
    if not start < stop:
        raise argparse.ArgumentTypeError(f"window {text!r} must start before it ends")
    return start, stop


def baseline(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < FEWEST_POINTS:
        raise RecoveryError(f"the baseline window {start:g} to {stop:g} s holds "
                            f"{np.count_nonzero(inside)} points, fewer than {FEWEST_POINTS}")
    return float(np.mean(v[inside]))


def recovery_time(t, v, level, end, band):
    """Time from end until v stays within band of level, or NEVER past the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not band > 0:
        raise RecoveryError(f"band {band} V must be positive")
    if not t[0] <= end < t[-1]:
        raise RecoveryError(f"the burst's end at {end:g} s lies outside the record "
                            f"({t[0]:g} to {t[-1]:g} s)")
    if t[-1] - end >= NEVER:
        raise RecoveryError(f"a record of {(t[-1] - end) * 1e6:g} us after the burst "
                            f"reaches the {NEVER * 1e6:g} us that stands for never")

    after = t >= end
    t = t[after]
    error = np.abs(v[after] - level)
    if error[-1] > band:
        return NEVER
    outside = np.flatnonzero(error > band)
    if not len(outside):
        return 0.0

    # last exit, interpolated to the band's edge
    k = outside[-1]
    fraction = (error[k] - band) / (error[k] - error[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - end)


def measure(data, baseline_window, end):
    if "vout" not in data:
        raise RecoveryError("the record holds no vector 'vout'")
    t = data["time"]
    if baseline_window[1] > end:
        raise RecoveryError("the baseline window must close before the burst ends")
    level = baseline(t, data["vout"], *baseline_window)
    return level, {name: recovery_time(t, data["vout"], level, end, band) for name, band in BANDS}


def blanked(record, pedestal, baseline_window, fall, period=200e-9, hold=(0.5e-6, 1.5e-6)):
    """Recovery after blank falls, the pin's residual then, and the pedestal of a toggle alone."""
    for data, name in ((record, "burst"), (pedestal, "pedestal")):
        for vector in ("vout", "vin"):
            if vector not in data:
                raise RecoveryError(f"the {name} record holds no vector '{vector}'")
    if baseline_window[1] > fall:
        raise RecoveryError("the baseline window must close before blank falls")

    t = record["time"]
    level = baseline(t, record["vout"], *baseline_window)
    settle = recovery_time(t, record["vout"], level, fall, 1e-3)

    # the pin's envelope over the last period before the fall
    pin_level = baseline(t, record["vin"], *baseline_window)
    last = (t >= fall - period) & (t <= fall)
    if np.count_nonzero(last) < FEWEST_POINTS:
        raise RecoveryError(f"the period before blank falls holds {np.count_nonzero(last)} points")
    deviation = record["vin"][last] - pin_level
    residual = float(deviation[np.argmax(np.abs(deviation))])

    tp = pedestal["time"]
    quiet = baseline(tp, pedestal["vout"], *baseline_window)
    step = baseline(tp, pedestal["vout"], fall + hold[0], fall + hold[1]) - quiet
    return {"baseline_mv": level * 1e3, "blank_us": settle * 1e6,
            "pin_residual_mv": residual * 1e3, "pedestal_mv": step * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.recovery",
                                     description="Recovery times of the differential output after a burst")
    parser.add_argument("record", help="wrdata file with time and vout")
    parser.add_argument("--baseline", type=window, required=True, help="START,STOP of the quiet window before the burst, s")
    parser.add_argument("--end", type=float, help="time at which the burst ends, s")
    parser.add_argument("--fall", type=float, help="time at which blank falls, s")
    parser.add_argument("--pedestal", help="wrdata file of blank toggled with no burst")
    args = parser.parse_args(argv)
    if (args.end is None) == (args.fall is None):
        parser.error("give exactly one of --end (no blank) and --fall (blanked)")
    if (args.fall is None) != (args.pedestal is None):
        parser.error("--fall needs --pedestal")

    if args.fall is not None:
        try:
            figures = blanked(waveform.read(waveform.locate(args.record)),
                              waveform.read(waveform.locate(args.pedestal)), args.baseline, args.fall)
        except (waveform.WaveformError, RecoveryError) as error:
            print(f"recovery: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return 0

    try:
        level, times = measure(waveform.read(waveform.locate(args.record)), args.baseline, args.end)
    except (waveform.WaveformError, RecoveryError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1

    print(f"baseline_mv = {level * 1e3:.4f}")
    for name, value in times.items():
        print(f"{name} = {value * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
