# ==============================================================================
# plot.py   figure of the sampled echo burst
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from gurna import echo, waveform


def draw(data, sampled, windows, gains, out, switch=None):
    t = data["time"]
    instants, pin, held = sampled
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4), dpi=100)

    # whole record, referred to the first quiet window
    first = min(quiet[0] for _, quiet in windows.values())
    quiet = (instants >= first) & (instants <= min(quiet[1] for _, quiet in windows.values()))
    top.plot(t * 1e6, (data["vin"] - np.median(pin[quiet])) * 1e3, color="C0", linewidth=0.6)
    bottom.step(instants * 1e6, (held - np.median(held[quiet])) * 1e3, where="post", color="C1", linewidth=0.6)

    for name, ((t0, t1), _) in windows.items():
        for axis in (top, bottom):
            axis.axvspan(t0 * 1e6, t1 * 1e6, color="0.92", zorder=0)
        top.text(t0 * 1e6, 1.02, name, transform=top.get_xaxis_transform(), fontsize=8)
    if switch is not None:
        for axis in (top, bottom):
            axis.axvline(switch * 1e6, color="0.4", linewidth=0.8, linestyle="--")
        top.text(switch * 1e6, 1.02, " low_range rises", transform=top.get_xaxis_transform(), fontsize=8)

    # labels
    top.set_ylabel("input pin (mV)")
    bottom.set_ylabel("held (mV)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("   ".join(f"gain_{name} {gain:.2f} dB" for name, gain in gains.items()), fontsize=10)
    figure.tight_layout()

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurna.plot",
                                     description="Plot of the input pin and held samples of an echo run")
    echo.add_arguments(parser)
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--switch", type=float, help="time of the range switch, s")
    args = parser.parse_args(argv)

    try:
        draw(*echo.run(args), args.out, args.switch)
    except (waveform.WaveformError, echo.EchoError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
