"""S-parameter plot"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from ladder.sparams import db, rollett_k
from ladder.touchstone import read_s2p


def main(source, target):
    network = read_s2p(source)
    print(f"plot_sp: read {source}, {len(network.f)} points")
    ghz = network.f / 1e9
    s = network.s

    # draw the four S-parameters with the band limits
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), dpi=100)
    for (row, column), label in [((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"), ((0, 1), "S12")]:
        left.plot(ghz, db(s[:, row, column]), label=label)
    left.axvspan(1, 12, color="0.92")
    left.axhline(5.5, color="k", lw=0.6, ls="--")
    left.axhline(9.5, color="k", lw=0.6, ls="--")
    left.set_xlim(0, 40)
    left.set_ylim(-70, 15)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.legend(loc="lower left", fontsize=8)
    left.grid(alpha=0.3)

    # draw Rollett K on a log scale
    right.semilogy(ghz, rollett_k(s))
    right.axhline(1, color="k", lw=0.6, ls="--")
    right.set_xlim(0, 40)
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("Rollett K")
    right.grid(alpha=0.3)

    figure.suptitle("pearl-ladder, extracted core with line models, tt (make sim)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_sp: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sp.py NETWORK.s2p PLOT.png")
    main(sys.argv[1], sys.argv[2])
