import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from run_data import CORNERS

COLOURS = dict(zip(CORNERS, ["C0", "C1", "C2", "C3", "C4"]))


def axes():
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def save(figure, axis, out, title, **legend):
    axis.set_title(title, fontsize=9)
    axis.legend(**{"fontsize": 7, "ncol": 2, **legend})
    figure.tight_layout()
    figure.savefig(out)
