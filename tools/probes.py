"""Device probes that hold on the schematic and on the extracted netlists alike.

A probe names a schematic device, as in @m.x1.xbbics.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]. Where
the simulated netlist has that instance, the probe stands. Where the layout's extraction has
renumbered it, the probe is rewritten as the devices of the same model, gate and channel ends:
one of them when they are units of the schematic device's own width, or all of them when the
schematic device is the whole group drawn as fingers.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PROBE = re.compile(r"@m\.((?:[\w]+\.)+)m([\w]+)\[(\w+)\]", re.IGNORECASE)


class ProbeError(RuntimeError):
    pass


def read_subcircuits(text):
    """Subcircuits of a SPICE text: name -> (ports, [(instance, nodes, model, params)])."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            cells[current][1].append((keyword, [node.lower() for node in nodes[:-1]], nodes[-1].lower(), params))
    return cells


def size(value):
    """A width or length in um; the kit cells write theirs with a u suffix under a scale of 1e-6."""
    text = value.lower()
    return float(text[:-1]) if text.endswith("u") else float(text)


class Resolver:
    def __init__(self, simulated, top):
        """simulated: the netlist text that is simulated; top: instance path -> cell, as {"x1": "gw_sensor"}."""
        self.simulated = read_subcircuits(simulated)
        self.top = {key.lower(): value.lower() for key, value in top.items()}
        self.schematics = {}

    def schematic(self, cell):
        if cell not in self.schematics:
            path = ROOT / "netlist" / f"{cell}.sp"
            self.schematics[cell] = read_subcircuits(path.read_text()) if path.exists() else {}
        return self.schematics[cell].get(cell)

    def cell_of(self, path):
        """Cell of an instance path such as x1.xbbics, walking the top-level map and the schematics."""
        parts = path.split(".")
        cell = self.top.get(parts[0])
        for instance in parts[1:]:
            if cell is None:
                break
            body = self.simulated.get(cell) or self.schematic(cell)
            found = [model for name, _, model, _ in (body[1] if body else []) if name == instance]
            cell = found[0] if found else None
        if cell is None:
            raise ProbeError(f"no cell for instance path {path}")
        return cell

    def terms(self, path, instance, model, param):
        """The vectors whose magnitudes add up to the schematic device's [param]."""
        cell = self.cell_of(path)
        body = self.simulated.get(cell)
        if body is None:
            raise ProbeError(f"{cell} is not in the simulated netlist")
        if any(name == instance for name, _, _, _ in body[1]):
            return [f"@m.{path}.{instance}.m{model}[{param}]"]

        schematic = self.schematic(cell)
        if schematic is None:
            raise ProbeError(f"no schematic of {cell} for {instance}")
        mine = [device for device in schematic[1] if device[0] == instance]
        if not mine:
            raise ProbeError(f"{instance} is not in the schematic of {cell}")
        _, (drain, gate, source, body_node), _, params = mine[0]
        width, length = size(params["w"]), size(params["l"])

        def same(nodes, device_model, device_params):
            return (device_model == model and nodes[1] == gate and nodes[3] == body_node
                    and {nodes[0], nodes[2]} == {drain, source}
                    and abs(size(device_params["l"]) / length - 1) < 0.01)

        group = [device for device in schematic[1] if same(device[1], device[2], device[3])]
        drawn = [device for device in body[1] if same(device[1], device[2], device[3])]
        group_width = sum(size(device[3]["w"]) for device in group)
        drawn_width = sum(size(device[3]["w"]) for device in drawn)
        if not drawn or abs(drawn_width / group_width - 1) > 0.01:
            raise ProbeError(f"{instance} of {cell}: {drawn_width:g} um drawn against {group_width:g} um")

        def term(device):
            return f"@m.{path}.{device[0]}.m{model}[{param}]"

        if len(group) == 1 and abs(group_width / width - 1) < 0.01:
            return [term(device) for device in drawn]
        units = [device for device in drawn if abs(size(device[3]["w"]) / width - 1) < 0.01]
        if len(units) != len(drawn):
            raise ProbeError(f"{instance} of {cell}: the drawn units are not {width:g} um wide")
        return [term(units[group.index(mine[0])])]

    def names(self, probe):
        """The vectors that make up the probe."""
        match = PROBE.fullmatch(probe)
        if not match:
            raise ProbeError(f"{probe} is not a device probe")
        path, instance = match.group(1).rstrip(".").lower().rsplit(".", 1)
        return self.terms(path, instance, match.group(2).lower(), match.group(3).lower())

    def expression(self, probe):
        """A vector expression for the probe. Fingers in parallel add up as magnitudes, because
        ngspice gives id the same sign whichever end the extraction calls the drain."""
        names = self.names(probe)
        return f"({names[0]})" if len(names) == 1 else "(" + " + ".join(f"abs({name})" for name in names) + ")"

    def rewrite(self, deck):
        """The deck with every device probe replaced: by its vectors on a save line, by an expression elsewhere."""
        lines, saving = [], False
        for line in deck.splitlines():
            if not line.lstrip().startswith("+"):
                saving = line.split()[:1] in (["save"], [".save"])
            if saving:
                line = PROBE.sub(lambda match: " ".join(self.names(match.group(0))), line)
            else:
                line = PROBE.sub(lambda match: self.expression(match.group(0)), line)
            lines.append(line)
        return "\n".join(lines)
