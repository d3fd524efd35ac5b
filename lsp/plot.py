import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

from .wave import read_wrdata

TRACES = ("ph0", "ph1", "ph2", "ph3", "clk")


def plot_phases(wrdata, png, names=TRACES, title=None):
    """Stacked traces of the phases and CLK against time in us, written as a PNG."""
    waves = read_wrdata(wrdata)
    signals = [(name.upper(), waves[name]) for name in names]
    time = waves.time * 1e6

    figure, grid = plt.subplots(len(signals), 1, sharex=True, squeeze=False,
                                figsize=(10, 1.2 * len(signals) + 1))
    axes = grid[:, 0]
    try:
        for axis, (label, values) in zip(axes, signals):
            axis.plot(time, values, linewidth=0.8)
            axis.set_ylabel(f"{label} (V)")
            axis.grid(True, linewidth=0.3)
        axes[-1].set_xlabel("time (us)")
        if title:
            axes[0].set_title(title)
        figure.tight_layout()
        figure.savefig(png, dpi=100)
    finally:
        plt.close(figure)
    return png
