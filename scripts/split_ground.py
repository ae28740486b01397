"""Extracted core with its ground split by return"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder.errors import MeasurementError  # noqa: E402
from ladder.ground import GROUNDS, port_name, read_ground  # noqa: E402
from ladder.plan import read_subcircuit, spice_number  # noqa: E402

SCRIPT = "scripts/split_ground.py"
GROUND = "vss"
ENDS = tuple(GROUNDS.values())

# Magic names a net with no label after its lower-left corner, in um with _ for the point
UNNAMED = re.compile(r"net_(\d+)_(\d+)_(\d+)_(\d+)$")

# Wiring that the stability benches sweep: in each cell's vg2 path, and between M2's gate resistor and its gate
CELLS = 4
VG2 = "vg2"
CELL = ROOT / "circuits" / "da_cell.sp"
SAME_AREA = 0.01
WIRING = ("lvg2=0.3n", "lgate=0")


def progress(text):
    print(f"split_ground: {text}", flush=True)


def owner(net):
    """The block that a net belongs to, from the schematic's names."""
    match = re.match(r"x(\d)\.", net) or re.fullmatch(r"[gd](\d)", net)
    if match:
        return f"cell{match.group(1)}"
    for prefixes, block in ((("xmirror.", "ibias"), "replica"), (("xclamp.", "vddc"), "clamp"),
                            (("xcascode.", "vdd", "vg2"), "cascode"),
                            (("xtermg.", "gend"), "term.gend"), (("xtermd.", "dend"), "term.dend"),
                            (("rfin", "gin"), "port.gin"), (("rfout", "dout"), "port.dout")):
        if any(net == prefix or (prefix.endswith(".") and net.startswith(prefix)) for prefix in prefixes):
            return block
    if net in ("gend_arm", "dend_arm"):
        return f"arm.{net[:-4]}"
    return None


def plate_area(label, sizes):
    """Plate area in um2 from a capacitor's w and l."""
    if "w" not in sizes or "l" not in sizes:
        raise MeasurementError(f"{label}: no w and l")
    return spice_number(sizes["w"]) * spice_number(sizes["l"]) * 1e12


def local_bypass_area():
    """Plate area of the cell's local bypass Cl, which the layout draws beside M2's gate whichever net it is on."""
    _, elements, _ = read_subcircuit(str(CELL), "da_cell")
    element = elements.get("xcl")
    if element is None or element.model != "cap_cmim":
        raise MeasurementError(f"{CELL}: no cap_cmim named XCl")
    return plate_area(f"{CELL}: XCl", element.params)


class Splitter:
    def __init__(self, record, local_area):
        self.returns = {entry["name"]: entry["x"] for entry in record["returns"]}
        self.local_area = local_area
        self.turns = {role: sorted(name for name in self.returns if name.endswith(f".{role}"))
                      for role in ("vg2", "local")}
        self.used = {role: 0 for role in self.turns}

    def at(self, x):
        """The return whose extent holds x, or the nearest one."""
        return min(self.returns, key=lambda name: 0.0 if self.returns[name][0] <= x <= self.returns[name][1]
                   else min(abs(x - self.returns[name][0]), abs(x - self.returns[name][1])))

    def block_return(self, block, role):
        name = f"{block}.{role}" if block.startswith("cell") else block
        if name not in self.returns:
            raise MeasurementError(f"the ground record has no return {name}")
        return name

    def for_net(self, net, role):
        """The return that a device or capacitance on net sends to ground."""
        match = UNNAMED.match(net)
        if match:
            return self.at(float(f"{match.group(1)}.{match.group(2)}"))
        block = owner(net)
        if block is None:
            raise MeasurementError(f"no block owns the net {net}")
        return self.block_return(block, role)

    def device(self, words):
        """The line of one device or capacitor with each vss terminal on its return."""
        name = words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1] if name[0] in "xX" else None
        terminals = nodes[:-1] if model else nodes[:2]
        others = [node for node in terminals if node != GROUND]
        if len(others) == len(terminals):
            return words
        if model == "cap_cmim" and others == ["vg2"]:
            # the four vg2 bypasses are alike, so each takes the next cell's return in turn; a capacitor
            # on vg2 of the local bypass's area is drawn where the local bypass is, on that return
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            role = "local" if abs(plate_area(name, sizes) / self.local_area - 1) < SAME_AREA else "vg2"
            if self.used[role] >= len(self.turns[role]):
                raise MeasurementError(f"{name}: more {role} bypasses on vg2 than cells")
            target = self.turns[role][self.used[role]]
            self.used[role] += 1
        elif not others:
            # a dummy with every terminal on vss carries nothing; it stays on the first substrate return
            target = next(name for name in self.returns if name.endswith(".substrate"))
        elif model in ("cap_cmim", "rppd") and re.fullmatch(r"x\d\.s", others[0]):
            target = self.for_net(others[0], "source")
        elif model == "cap_cmim" and re.fullmatch(r"x\d\.(gate2|snub)", others[0]):
            target = self.for_net(others[0], "local")
        elif model == "sg13_lv_nmos" and terminals[2] == GROUND:
            target = self.for_net(others[0], "substrate")
        elif re.fullmatch(r"x\d\.s", others[0]):
            target = self.for_net(others[0], "source")
        else:
            # a device between a block's own net and a shared one, such as Rgx from vg2 or the clamp's
            # follower from vdd, sits in that block
            owned = [node for node in others if re.match(r"x(\d|clamp)\.", node) or UNNAMED.match(node)] or others
            target = self.for_net(owned[0], "substrate")
        port = port_name(target)
        return [port if word == GROUND else word for word in words]


def wired(body):
    """The split core's lines with an inductor in each cell's vg2 path, and a strap between each cell's
    local bypass and M2's gate resistor, as the layout draws it.

    M2's gate resistor is the rsil on x<n>.gate2m that is not the snubber's, and its other end is the
    bypass node, which Magic names x<n>.gate2 from its label or by its place when no label reaches it.
    Rgx is the rsil between vg2 and that node."""
    resistors = []
    for index, line in enumerate(body):
        nodes = [word for word in line.split() if "=" not in word]
        if nodes[-1] == "rsil":
            resistors.append((index, nodes[1:3]))
    changes, found = {}, {"vg2": 0, "strap": 0}
    for number in range(1, CELLS + 1):
        bus, snubber = f"x{number}.gate2m", f"x{number}.snub"
        gate = [(index, ends) for index, ends in resistors if bus in ends and snubber not in ends]
        if len(gate) != 1:
            continue
        index, ends = gate[0]
        bypass = next(node for node in ends if node != bus)
        strap = f"x{number}.gate2_strap"
        changes[index] = (f"Lgate_x{number} {bypass} {strap} {{lgate}}", bypass, strap)
        found["strap"] += 1
        for index, ends in resistors:
            if set(ends) == {VG2, bypass}:
                changes[index] = (f"Lvg2_x{number} {VG2} x{number}.vg2_wire {{lvg2}}", VG2, f"x{number}.vg2_wire")
                found["vg2"] += 1
    if found != {"vg2": CELLS, "strap": CELLS}:
        raise MeasurementError(f"found {found['vg2']} vg2 resistors and {found['strap']} M2 gate resistors, "
                               f"expected {CELLS} of each")
    result = []
    for index, line in enumerate(body):
        if index in changes:
            inductor, old, new = changes[index]
            result.append(inductor)
            line = " ".join(new if word == old else word for word in line.split())
        result.append(line)
    return result


def split(source, record):
    lines = source.read_text().splitlines()
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt da_core ")]
    if len(headers) != 1:
        raise MeasurementError(f"{source}: expected one .subckt da_core, found {len(headers)}")
    header = lines[headers[0]].split()
    ports = header[2:]
    if GROUND not in ports:
        raise MeasurementError(f"{source}: da_core has no {GROUND} port")
    splitter = Splitter(record, local_bypass_area())
    returns = [port_name(entry["name"]) for entry in record["returns"]]
    body, moved = [], 0
    for line in lines[headers[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].startswith("+"):
            raise MeasurementError(f"{source}: continuation lines are not read: {line!r}")
        new = splitter.device(words)
        moved += new != words
        body.append(" ".join(new))
    else:
        raise MeasurementError(f"{source}: .subckt da_core has no .ends")
    kept = [port for port in ports if port != GROUND]
    split_ports, joined = " ".join(kept + returns), " ".join(returns)
    text = [f"* Generated by {SCRIPT} from {source.name} and the layout's ground record, do not edit", "",
            f".subckt da_core_split {split_ports}", *body, ".ends da_core_split", "",
            "* the core with its ground network between the returns and the vss pins, both ends joined",
            f".subckt da_core_grounded {' '.join(ports)}",
            f"Xsplit {split_ports} da_core_split",
            f"Xground {joined} {GROUND} {GROUND} da_core_ground",
            ".ends da_core_grounded", "",
            "* the same with each end's vss pins on a port of its own",
            f".subckt da_core_grounded_ends {' '.join(kept + list(ENDS))}",
            f"Xsplit {split_ports} da_core_split",
            f"Xground {joined} {' '.join(ENDS)} da_core_ground",
            ".ends da_core_grounded_ends", "",
            "* the same with the wiring that the stability benches sweep",
            f".subckt da_core_split_wired {split_ports} {' '.join(WIRING)}", *wired(body), ".ends da_core_split_wired", "",
            f".subckt da_core_grounded_wired {' '.join(ports)} {' '.join(WIRING)}",
            f"Xsplit {split_ports} da_core_split_wired lvg2={{lvg2}} lgate={{lgate}}",
            f"Xground {joined} {GROUND} {GROUND} da_core_ground",
            ".ends da_core_grounded_wired"]
    return "\n".join(text) + "\n", moved


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: split_ground.py EXTRACTED GROUND_RECORD OUTPUT")
    source, ground, output = map(Path, sys.argv[1:])
    try:
        record = read_ground(ground)
        text, moved = split(source, record)
    except MeasurementError as error:
        sys.exit(f"split_ground: {error}")
    output.write_text(text)
    progress(f"moved {moved} devices and capacitances from vss onto {len(record['returns'])} returns, wrote {output}")


if __name__ == "__main__":
    main()
