"""Ground network of the drawn core"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder.errors import MeasurementError  # noqa: E402
from ladder.ground import build_network, read_ground, subcircuit  # noqa: E402

SCRIPT = "scripts/ground_network.py"
NAME = "da_core_ground"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: ground_network.py GROUND_RECORD OUTPUT")
    record_path, output = map(Path, sys.argv[1:])
    try:
        record = read_ground(record_path)
        print(f"ground_network: read {len(record['returns'])} returns and {len(record['pins'])} vss pins "
              f"from {record_path}", flush=True)
        network = build_network(record)
    except MeasurementError as error:
        sys.exit(f"ground_network: {error}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(subcircuit(network, NAME, f"{SCRIPT} from the layout's ground record"))
    print(f"ground_network: {len(network.branches)} branches, {len(network.couplings)} couplings, "
          f"wrote {output}", flush=True)


if __name__ == "__main__":
    main()
