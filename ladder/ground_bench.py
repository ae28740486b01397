"""Ground budget of the drawn core"""

import os

from ladder.errors import MeasurementError
from ladder.ground import BUDGET_HZ, between_pins, budget, build_network, henry, read_ground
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
    ends = [pin["end"] for pin in record["pins"]]
    progress(SCRIPT, f"read {RECORD}: {len(record['returns'])} returns, {len(record['pins'])} vss pins, "
                     f"{ends.count('in')} at the input end and {ends.count('out')} at the output end")
    network = build_network(record)
    progress(SCRIPT, f"{len(network.branches)} branches and {len(network.couplings)} couplings")
    table = budget(network)
    for port, row in table.items():
        progress(SCRIPT, f"{port}: {row['plane_ph']:.2f} pH and {row['plane_ohm'] * 1e3:.1f} mohm to the plane, "
                         f"{row['pin_ph']:.2f} pH and {row['pin_ohm'] * 1e3:.1f} mohm to a vss pin")

    # band and plane alone from each band pin to the next
    pins = sorted((pin["x"], number) for number, pin in enumerate(record["pins"]) if pin["band"])
    for (start, first), (end, second) in zip(pins, pins[1:]):
        impedance = between_pins(network, first, second)
        progress(SCRIPT, f"pin at {start:.1f} um to pin at {end:.1f} um: {henry(impedance, BUDGET_HZ) * 1e12:.2f} pH "
                         f"and {impedance.real * 1e3:.1f} mohm")
    print_figures(figures(table))


if __name__ == "__main__":
    run(SCRIPT, main)
