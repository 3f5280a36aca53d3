"""Plots of the main job: DCO tuning curves and the transistor lock transient."""

from pathlib import Path

import numpy as np


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def tuning_curves(table, path, corner_name):
    """Band edges of every measured tap and the fine sweeps, from the DCO bench's table."""
    plt = _pyplot()
    rows = np.array(table, dtype=float)
    taps = sorted(set(rows[:, 0].astype(int)))
    fig, (bands, sweeps) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for tap in taps:
        at_tap = rows[rows[:, 0] == tap]
        codes = at_tap[:, 1]
        if 0 in codes and 255 in codes:
            low = 1e6 / at_tap[codes == 255, 2][0]
            high = 1e6 / at_tap[codes == 0, 2][0]
            bands.plot([tap, tap], [low, high], color="tab:blue", linewidth=3)
        if len(codes) > 2:
            order = np.argsort(codes)
            sweeps.plot(codes[order], 1e6 / at_tap[order, 2], ".-", label=f"tap {tap}")
    for axis in (bands, sweeps):
        axis.axhspan(300, 600, color="tab:green", alpha=0.08)
        axis.grid(True, alpha=0.3)
    bands.set_xlabel("coarse tap")
    bands.set_ylabel("frequency (MHz)")
    bands.set_title("bands, fine code 255 to 0")
    sweeps.set_xlabel("fine code")
    sweeps.set_title("fine sweeps")
    sweeps.legend(fontsize=8)
    fig.suptitle(f"DCO, {corner_name} (schematic)", fontsize=10)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
