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


def draw(data, sampled, windows, gains, out):
    t = data["time"]
    instants, pin, held = sampled
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4), dpi=100)

    for name, ((t0, t1), (q0, q1)) in windows.items():
        span = (t >= q0) & (t <= t1)
        marks = (instants >= q0) & (instants <= t1)
        quiet = (instants >= q0) & (instants <= q1)

        pin_mv = (data["vin"][span] - np.median(pin[quiet])) * 1e3
        held_mv = (held[marks] - np.median(held[quiet])) * 1e3
        top.plot(t[span] * 1e6, pin_mv, color="C0", linewidth=0.8)
        bottom.step(instants[marks] * 1e6, held_mv, where="post", color="C1", linewidth=0.8)
        bottom.plot(instants[marks] * 1e6, held_mv, ".", color="C1", markersize=2)

        for axis in (top, bottom):
            axis.axvspan(t0 * 1e6, t1 * 1e6, color="0.92", zorder=0)
        top.text(t0 * 1e6, 1.02, name, transform=top.get_xaxis_transform(), fontsize=8)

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
    args = parser.parse_args(argv)

    try:
        draw(*echo.run(args), args.out)
    except (waveform.WaveformError, echo.EchoError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
