import re
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_F_PER_M2 = 1.5e-3
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|m|k|meg)?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def subcircuits(*texts):
    """Ports and instance lines of every subcircuit, by lower-case name."""
    found = {}
    name = None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head.startswith(".ends"):
                name = None
            elif name is not None and head.startswith("x"):
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                found[name][1].append((head, nodes[:-1], nodes[-1], parameters))
    return found


def flatten(definitions, top):
    """Kit devices under top as (path, model, nets, parameters), nets named at top's level."""
    if top not in definitions:
        raise LookupError(f"no subcircuit {top}")
    devices = []

    def walk(cell, path, nets, depth):
        if depth > 20:
            raise RecursionError(f"subcircuit {cell} nests too deep")
        ports, instances = definitions[cell]
        for instance, nodes, child, parameters in instances:
            mapped = tuple(nets.get(node, node if not path else f"{path}.{node}") for node in nodes)
            where = f"{path}.{instance}" if path else instance
            if child in definitions:
                if len(definitions[child][0]) != len(mapped):
                    raise ValueError(f"{where} has {len(mapped)} nodes for {child}'s {len(definitions[child][0])} ports")
                walk(child, where, dict(zip(definitions[child][0], mapped)), depth + 1)
            else:
                devices.append((where, child, mapped, parameters))

    walk(top, "", {port: port for port in definitions[top][0]}, 0)
    return devices


def gate_devices(devices, net):
    """Kit transistors whose gate is on net, as (path, model)."""
    return [(path, model) for path, model, nets, _ in devices if model in MOS and nets[1] == net]


def fixed_capacitance(devices, net):
    """Wire loads and MIM capacitors on net, the MIM from its area at a stated 1.5 fF per um2."""
    total = 0.0
    for _, model, nets, parameters in devices:
        if net not in nets[:2]:
            continue
        if model == "cparasitic":
            total += number(parameters["c"])
        elif model == "cap_cmim":
            total += number(parameters["w"]) * number(parameters["l"]) * MIM_F_PER_M2
    return total


def output_currents(devices, block, net):
    """Channel-current vectors of the transistors of block with a drain or source on net.

    Each comes with the sign that makes the sum the current the block delivers into net.
    """
    found = []
    for path, model, nets, _ in devices:
        if not path.startswith(block + ".") or model not in MOS:
            continue
        drain, _, source = nets[:3]
        if net not in (drain, source):
            continue
        outward = 1.0 if model == "sg13_lv_pmos" else -1.0
        sign = outward if drain == net else -outward
        found.append((f"@n.xdut.{path}.n{model}[ids]", sign))
    if not found:
        raise LookupError(f"no transistor of {block} has a drain or source on {net}")
    return found


def macro_devices(netlist, root):
    """Kit devices of lsp_top from the run's cell netlist and the project's SPICE levels."""
    texts = [Path(netlist).read_text()] + [path.read_text() for path in sorted((Path(root) / "spice").glob("*.spice"))]
    return flatten(subcircuits(*texts), "lsp_top")
