"""Wired S-parameter post step"""

from ladder.post_sp import read_network, stability_of_both
from ladder.report import print_figures, run, signoff_dir

SCRIPT = "post_sp_wired"

# Ports 1 and 2 hold the wired product, 3 and 4 its copy with skin-effect inductors
PRODUCT = ("sp_wired.dat", "pearl_ladder_wired.s2p", ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))
SKIN = ("sp_wired_skin.dat", "pearl_ladder_wired_skin.s2p", ("S_3_3", "S_4_3", "S_3_4", "S_4_4"))


def main():
    folder = signoff_dir()
    product = read_network(SCRIPT, folder, *PRODUCT)
    skin = read_network(SCRIPT, folder, *SKIN)
    print_figures(stability_of_both(product, skin))


if __name__ == "__main__":
    run(SCRIPT, main)
