"""Ground budget of the drawn core"""

import os

from ladder.errors import MeasurementError
from ladder.ground import budget, build_network, read_ground
from ladder.report import print_figures, progress, run

SCRIPT = "ground_bench"
RECORD = os.path.join("build", "layout", "da_core.ground.json")

# Returns judged against the drawn-return budget; the port blocks' bottom plates return through the
# substrate, which holds no metal path, so their figure is reported beside it
SOURCE = "_source"
SUBSTRATE_ONLY = ("ret_port_",)


def figures(table):
    """Worst figures of the budget table, each with the return that sets it."""
    sources = {port: row for port, row in table.items() if port.endswith(SOURCE)}
    drawn = {port: row for port, row in table.items() if not port.startswith(SUBSTRATE_ONLY)}
    ports = {port: row for port, row in table.items() if port.startswith(SUBSTRATE_ONLY)}
    if not sources or not drawn:
        raise MeasurementError("the ground network has no source returns or no drawn returns")
    result = {
        "source_plane_ph": max(row["plane_ph"] for row in sources.values()),
        "source_plane_ohm": max(row["plane_ohm"] for row in sources.values()),
        "return_pin_ph": max(row["pin_ph"] for row in drawn.values()),
    }
    if ports:
        result["port_substrate_pin_ph"] = max(row["pin_ph"] for row in ports.values())
    return result


def main():
    record = read_ground(RECORD)
    progress(SCRIPT, f"read {RECORD}: {len(record['returns'])} returns, {len(record['pins'])} vss pins")
    network = build_network(record)
    progress(SCRIPT, f"{len(network.branches)} branches and {len(network.couplings)} couplings")
    table = budget(network)
    for port, row in table.items():
        progress(SCRIPT, f"{port}: {row['plane_ph']:.2f} pH and {row['plane_ohm'] * 1e3:.1f} mohm to the plane, "
                         f"{row['pin_ph']:.2f} pH and {row['pin_ohm'] * 1e3:.1f} mohm to a vss pin")
    print_figures(figures(table))


if __name__ == "__main__":
    run(SCRIPT, main)
