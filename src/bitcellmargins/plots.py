"""Matplotlib glue shared by the datasheet and report writers: a headless
pyplot, the common axis dressing and the save-and-close step."""
from __future__ import annotations

from pathlib import Path

from .runsafe import atomic_savefig


def pyplot():
    """pyplot on the Agg backend (no display needed)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def dress(ax, xlabel=None, ylabel=None, title=None, legend=None, title_size=9):
    """Labels, a light grid and (legend = font size) a legend on ax."""
    if xlabel is not None:
        ax.set_xlabel(xlabel)
    if ylabel is not None:
        ax.set_ylabel(ylabel)
    if title is not None:
        ax.set_title(title, fontsize=title_size)
    ax.grid(alpha=0.3)
    if legend and ax.get_legend_handles_labels()[0]:
        ax.legend(fontsize=legend)


def save(fig, path, dpi=80) -> str:
    """tight_layout, write PNG to path, close fig; returns the file name."""
    fig.tight_layout()
    path = Path(path)
    atomic_savefig(fig, path, dpi=dpi)   # a full disk keeps the old plot
    pyplot().close(fig)
    return path.name
