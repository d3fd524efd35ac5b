import re

DEVICE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)


def subcircuits(text):
    """Device lines of every subcircuit in a netlist, by subcircuit name."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name is not None:
            match = DEVICE.match(line)
            if match:
                device, drain, gate, source, _, model = match.groups()
                found[name].append((device.lower(), drain.lower(), gate.lower(), source.lower(), model.lower()))
    return found


def rail_device(devices, gate, rail, model):
    """The one device of a model with that gate and a terminal on that rail."""
    hits = [device for device, drain, gate_net, source, kind in devices
            if kind == model and gate_net == gate and rail in (drain, source)]
    if len(hits) != 1:
        raise LookupError(f"{len(hits)} {model} devices with gate {gate} on {rail}")
    return hits[0]


def half_device(devices, gate, rail, model):
    """The switch of one half: on the rail, or above the tail of a split n source.

    A split source keeps the segments below the switches on VSS, so the switch's other
    terminal is the tail's top, which every other device of the half reaches through a
    chain of source segments. Only one device of the model may have the gate.
    """
    gated = [device for device, _, gate_net, _, kind in devices if kind == model and gate_net == gate]
    if len(gated) != 1:
        raise LookupError(f"{len(gated)} {model} devices with gate {gate}")
    if any(device == gated[0] for device, drain, gate_net, source, kind in devices
           if rail in (drain, source)):
        return gated[0]
    return _above_tail(devices, gated[0], rail, model)


def _above_tail(devices, switch, rail, model):
    """The switch, if one of its terminals leads to the rail through one gate's stack."""
    terminals = next((drain, source) for device, drain, _, source, _ in devices if device == switch)
    for start in terminals:
        net, seen, gates = start, {switch}, set()
        while net != rail:
            steps = [(device, drain if source == net else source, gate_net)
                     for device, drain, gate_net, source, kind in devices
                     if kind == model and device not in seen and net in (drain, source)]
            if len(steps) != 1:
                break
            device, net, gate_net = steps[0]
            seen.add(device)
            gates.add(gate_net)
        if net == rail and len(gates) == 1:
            return switch
    raise LookupError(f"{switch} is neither on {rail} nor above a stack that ends on it")


def halves(netlist_text, cell):
    """The devices at the rail ends of a controlled inverter's p and n halves.

    The plain inverter's halves end in the input's switches, the gated one's in its gate switches.
    """
    devices = subcircuits(netlist_text).get(cell)
    if devices is None:
        raise LookupError(f"no subcircuit {cell} in the netlist")
    gate = "s" if cell == "lsp_cinv_gated" else "in"
    return (rail_device(devices, gate, "vdd", "sg13_lv_pmos"),
            half_device(devices, gate, "vss", "sg13_lv_nmos"))


def current_vector(path, device, model):
    """ngspice's name for the channel current of a kit transistor inside instance path.

    The kit's model gives this current as positive in the normal direction of either type.
    """
    return f"@n.{path}.{device}.n{model}[ids]"
