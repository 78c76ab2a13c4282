# ==============================================================================
# echo.py   sampled echo gain of the receive channel
# ==============================================================================

import argparse
import re
import sys

import numpy as np

from gurna import waveform

HOLD_DELAY       = 2e-9
FEWEST_INSTANTS  = 8
VECTORS          = ("vin", "vheld", "clk")


class EchoError(Exception):
    pass


def crossings(t, clk, threshold, falling):
    above = clk >= threshold
    if falling:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - clk[index]) / (clk[index + 1] - clk[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, vin, vheld, clk, threshold=None, hold_delay=HOLD_DELAY):
    if threshold is None:
        threshold = 0.5 * np.max(clk)
    if not hold_delay >= 0:
        raise EchoError(f"hold delay {hold_delay} s is negative")

    instants = crossings(t, clk, threshold, falling=True)
    if not len(instants):
        raise EchoError(f"no falling clock edges through {threshold:.3g} V")

    # The held voltage is read after the edge, so that moment must still fall
    # inside the hold phase.
    rises = crossings(t, clk, threshold, falling=False)
    following = np.searchsorted(rises, instants, side="right")
    closed = following < len(rises)
    hold = rises[following[closed]] - instants[closed]
    if len(hold) and hold.min() <= hold_delay:
        raise EchoError(f"hold delay {hold_delay * 1e9:.3g} ns is not shorter than "
                        f"the hold phase of {hold.min() * 1e9:.3g} ns")

    instants = instants[instants + hold_delay <= t[-1]]
    return instants, np.interp(instants, t, vin), np.interp(instants + hold_delay, t, vheld)


def gain_db(instants, pin, held, burst, quiet):
    (t0, t1), (q0, q1) = burst, quiet
    if not (t0 < t1 and q0 < q1):
        raise EchoError("a window must start before it ends")
    if q1 > t0:
        raise EchoError("the quiet window must end before the burst starts")

    in_burst = (instants >= t0) & (instants <= t1)
    in_quiet = (instants >= q0) & (instants <= q1)
    for window, inside in (("burst", in_burst), ("quiet", in_quiet)):
        if inside.sum() < FEWEST_INSTANTS:
            raise EchoError(f"{window} window holds {inside.sum()} sampling instants, "
                            f"at least {FEWEST_INSTANTS} are needed")

    # DC removed
    pin = pin[in_burst] - np.median(pin[in_quiet])
    held = held[in_burst] - np.median(held[in_quiet])

    rms_pin = np.sqrt(np.mean(pin ** 2))
    rms_held = np.sqrt(np.mean(held ** 2))
    if rms_pin == 0 or rms_held == 0:
        raise EchoError("input or held samples are flat in the burst window")
    return 20 * np.log10(rms_held / rms_pin)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def windows(texts):
    found = {}
    for text in texts:
        match = re.fullmatch(r"([A-Za-z]\w*)=([^,]+),([^,]+)", text)
        try:
            name, edges = match[1], (float(match[2]), float(match[3]))
        except (TypeError, ValueError):
            raise EchoError(f"{text!r} is not NAME=START,END in seconds") from None
        if name in found:
            raise EchoError(f"window {name} is given twice")
        found[name] = edges
    return found


def add_arguments(parser):
    parser.add_argument("file", help="wrdata file with time, vin, vheld and clk")
    parser.add_argument("--burst", action="append", required=True, metavar="NAME=T0,T1")
    parser.add_argument("--quiet", action="append", default=[], metavar="NAME=Q0,Q1")
    parser.add_argument("--threshold", type=float,
                        help="clock threshold in V (default half its maximum)")
    parser.add_argument("--hold-delay", type=float, default=HOLD_DELAY,
                        help="time in s from the falling edge to the held reading")
    parser.add_argument("--dir", help="folder of a relative file (default $SIGNOFF_DIR)")


def run(args):
    bursts = windows(args.burst)
    quiets = windows(args.quiet)
    if bursts.keys() != quiets.keys():
        alone = sorted(bursts.keys() ^ quiets.keys())
        raise EchoError(f"every burst needs one quiet window of the same name ({', '.join(alone)})")

    path = waveform.locate(args.file, args.dir)
    data = waveform.read(path)
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise EchoError(f"{path}: no vector {', '.join(missing)} among {', '.join(data)}")

    gains = {}
    try:
        sampled = sample(data["time"], data["vin"], data["vheld"], data["clk"],
                         args.threshold, args.hold_delay)
        for name in bursts:
            try:
                gains[name] = gain_db(*sampled, bursts[name], quiets[name])
            except EchoError as error:
                raise EchoError(f"{name}: {error}") from None
    except EchoError as error:
        raise EchoError(f"{path}: {error}") from None
    return data, sampled, {name: (bursts[name], quiets[name]) for name in bursts}, gains


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.echo",
                                     description="Sampled echo gain from an ngspice wrdata file")
    add_arguments(parser)
    args = parser.parse_args(argv)

    try:
        gains = run(args)[3]
    except (waveform.WaveformError, EchoError) as error:
        print(f"echo: {error}", file=sys.stderr)
        return 1

    for name, gain in gains.items():
        print(f"gain_{name}_db = {gain:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
