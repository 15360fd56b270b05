import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGSIZE = (6.4, 3.6)
DPI = 80


def wrapped(title, width=90):
    return "\n".join(textwrap.fill(line, width) for line in title.split("\n"))


def training_plot(heights_by_code, post_k, path, title):
    codes = np.arange(len(heights_by_code))
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax.plot(codes, heights_by_code, "o-", color="tab:blue")
    ax.plot([post_k], [heights_by_code[post_k]], "o", color="tab:red", label=f"k = {post_k}")
    ax.set_xlabel("post code k (half slices on the post tap)")
    ax.set_ylabel("worst-case eye at the worst delays (mV)")
    ax.set_xticks(codes)
    ax.grid(alpha=0.3)
    ax.legend()
    ax.set_title(wrapped(title), fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(path), dpi=DPI)
    plt.close(fig)


def bathtub_plot(offset_ui, log10_ber, path, title, floor=-40):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    ax.plot(offset_ui, np.maximum(log10_ber, floor), color="tab:blue")
    ax.axhline(-12, color="tab:gray", linestyle="--", linewidth=0.8)
    ax.set_xlabel("sampling time from the middle of the opening at 1e-12 (UI)")
    ax.set_ylabel(f"log10 estimated error rate, cut at {floor}")
    ax.set_ylim(floor, 0)
    ax.set_xlim(-0.5, 0.5)
    ax.grid(alpha=0.3)
    ax.set_title(wrapped(title), fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(path), dpi=DPI)
    plt.close(fig)
