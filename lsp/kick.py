import math

import numpy as np

from .measure import _window
from .wave import WaveError, check_signal, check_time


def _inside(t, y, window, name):
    t = check_time(t)
    y = check_signal(t, y, name)
    start, end = _window(t, window)
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2:
        raise WaveError(f"fewer than two points of {name} in the window {start:.4g} s to {end:.4g} s")
    return y[inside]


def ripple_mv(t, y, window):
    """Peak-to-peak of a bias line over the window, in mV."""
    y = _inside(t, y, window, "bias line")
    return float(y.max() - y.min()) * 1e3


def swing(t, y, window):
    """Peak-to-peak of a switch node over the window, in volts."""
    y = _inside(t, y, window, "switch node")
    return float(y.max() - y.min())


def line_capacitance_at(read, gates, fixed):
    """Summed gate capacitance on a line at one instant, read by name, plus its fixed capacitance."""
    if not gates:
        raise WaveError("no gate on the line")
    total = float(fixed)
    for name in gates:
        value = read(name)
        if value is None or not (math.isfinite(value) and value >= 0):
            raise WaveError(f"gate capacitance {name} is {value!r}")
        total += value
    if not (math.isfinite(total) and total > 0):
        raise WaveError(f"line capacitance {total} F is not positive")
    return total


def kick_mv(t, c_gs, node, c_line, window):
    """Step on a bias line when a source's switch node swings, C_gs dV / C_line, in mV.

    C_gs is its largest value in the window, which is its value while the source conducts.
    """
    c_gs = _inside(t, c_gs, window, "C_gs")
    if not np.all(c_gs >= 0) or c_gs.max() <= 0:
        raise WaveError("C_gs must be positive")
    if not (math.isfinite(c_line) and c_line > 0):
        raise WaveError(f"line capacitance {c_line} F is not positive")
    return float(c_gs.max()) * swing(t, node, window) / c_line * 1e3


def kicking_source(devices, cell, line, rails=("vdd", "vss")):
    """The starving source of cell on line, as its devices and its switch node.

    A source may be a series stack, in one chain from the cell's output to its switch, or with
    its head there and a tail below the switches that ends on a rail. The switch node is the
    inner end of the chain that reaches the output. Every segment is returned, so that their
    summed C_gs over the switch node's swing bounds the kick from above.
    """
    stack = [(path, model, nets) for path, model, nets, _ in devices
             if path.startswith(cell + ".") and model in ("sg13_lv_nmos", "sg13_lv_pmos") and nets[1] == line]
    if not stack:
        raise LookupError(f"no source on {line} in {cell}")
    count = {}
    for _, _, nets in stack:
        for net in (nets[0], nets[2]):
            count[net] = count.get(net, 0) + 1

    # chains of segments joined by the nets that two of them share
    chain = list(range(len(stack)))

    def root(index):
        while chain[index] != index:
            index = chain[index]
        return index

    for first, (_, _, nets) in enumerate(stack):
        for second in range(first + 1, len(stack)):
            shared = {nets[0], nets[2]} & {stack[second][2][0], stack[second][2][2]}
            if any(count[net] == 2 for net in shared):
                chain[root(second)] = root(first)
    ends = {}
    for index, (_, _, nets) in enumerate(stack):
        for net in (nets[0], nets[2]):
            if count[net] == 1:
                ends.setdefault(root(index), []).append(net)

    heads = []
    for found in ends.values():
        inner = [net for net in found if net.startswith(cell + ".")]
        outer = [net for net in found if not net.startswith(cell + ".")]
        if len(found) != 2 or len(inner) != 1:
            raise LookupError(f"the sources on {line} in {cell} do not form chains with one end inside it")
        if outer[0] not in rails:
            heads.append(inner[0])
    if len(heads) != 1 or len(ends) > 2:
        raise LookupError(f"the sources on {line} in {cell} do not form one chain from the output to a switch")
    return [(path, model) for path, model, _ in stack], heads[0]
