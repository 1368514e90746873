"""Histograms of a model run."""

import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

from .firing import CODES  # noqa: E402


def histograms(result, directory, title):
    """Write bit_errors.png and codes.png into the directory; returns their paths."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)

    figure, (errors, margins) = plt.subplots(1, 2, figsize=(10, 4))
    most = int(result.errors.max())
    errors.hist(result.errors, bins=np.arange(-0.5, most + 1.5, 1), color="tab:red")
    errors.xaxis.set_major_locator(MaxNLocator(integer=True))
    errors.set_xlabel("bit errors per die (256 reads of 0)")
    errors.set_ylabel("dies")
    errors.set_title(f"BER {result.ber:.3g} over {result.draws} dies")
    margins.hist(result.least_margin * 1e3, bins=40, color="tab:blue")
    margins.axvline(150, color="black", linestyle="--", label="150 mV")
    margins.set_xlabel("least read '0' margin of the die at SAE (mV)")
    margins.set_ylabel("dies")
    margins.legend()
    figure.suptitle(title)
    figure.tight_layout()
    bit_errors = directory / "bit_errors.png"
    figure.savefig(bit_errors, dpi=100)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 4))
    chosen = np.bincount(result.chosen, minlength=CODES)
    first = np.bincount(result.first_fail, minlength=CODES + 1)
    axis.bar(np.arange(CODES) - 0.2, chosen, width=0.4, label="chosen code")
    axis.bar(np.arange(CODES + 1) + 0.2, first, width=0.4, label="first failing code (8: none)")
    axis.set_xticks(range(CODES + 1))
    axis.set_xlabel("replica code")
    axis.set_ylabel("dies")
    axis.legend()
    axis.set_title(title)
    figure.tight_layout()
    codes = directory / "codes.png"
    figure.savefig(codes, dpi=100)
    plt.close(figure)
    return bit_errors, codes
