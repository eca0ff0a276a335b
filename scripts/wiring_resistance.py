# Wiring resistance of the RF paths

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeasure import MeasurementError, netlist  # noqa: E402

# A piece of an RC-extracted net carries a suffix after two underscores
# (gate__label0xt0, net_13_285__a_2657_5070t27)
CIN_SIDE = "57.6u"
M1_SIZE = {"w": "3.6u", "l": "0.13u"}
M2_SIZE = {"w": "3.2u", "l": "0.2u"}


def base(node):
    return node.split("__")[0]


def sized(instance, size):
    return instance.model == "sg13_lv_nmos" and all(instance.parameters.get(key) == value
                                                      for key, value in size.items())


def read_core(path, cell="lna_core"):
    """Resistors, M1 and M2 fingers of an RC-extracted core, and Cin's g1 node."""
    try:
        _, instances = netlist.read_subcircuit(path, cell)
    except MeasurementError as error:
        raise SystemExit(f"error: {error}") from None

    # Take the wiring resistors, which are plain elements
    resistors = []
    for instance in instances.values():
        if instance.model == "resistor":
            try:
                resistors.append((*instance.nets, float(instance.value)))
            except ValueError:
                raise SystemExit(f"error: {path}: {instance.name} has the value {instance.value}") from None
    if not resistors:
        raise SystemExit(f"error: {path}: no wiring resistors, so this is not an RC extraction")
    plates = [instance for instance in instances.values()
              if instance.model == "cap_cmim" and instance.parameters.get("l") == CIN_SIDE]
    if not plates:
        raise SystemExit(f"error: {path}: no Cin ({CIN_SIDE} cap_cmim) in {cell}")
    cin = plates[0].nets[1]

    # Keep the fingers whose gate is on Cin's g1 plate, which leaves out M3 and the dummies
    g1 = base(cin)
    fingers = [instance.nets for instance in instances.values() if sized(instance, M1_SIZE) and base(instance.gate) == g1]
    cascode = [instance.nets for instance in instances.values() if sized(instance, M2_SIZE)]
    if not fingers:
        raise SystemExit(f"error: {path}: no M1 finger has its gate on {g1}")
    if not cascode:
        raise SystemExit(f"error: {path}: no M2 finger (w {M2_SIZE['w']}, l {M2_SIZE['l']})")
    return resistors, fingers, cascode, cin


def resistance(resistors, start, ends):
    """Resistance from node start to the nodes ends, all tied together."""
    ground = set(ends)
    if start in ground:
        return 0.0

    # Keep the wiring that start reaches
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    missing = ground - reached
    if missing:
        raise SystemExit(f"error: no resistive path from {start} to {', '.join(sorted(missing)[:3])}")
    resistors = [(a, b, ohm) for a, b, ohm in resistors if a in reached]
    nodes = sorted(reached)
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise SystemExit(f"error: resistor of {ohm} ohm between {a} and {b}")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm

    # Drive 1 A into start with the ends at 0 V
    free = [index[node] for node in nodes if node not in ground]
    current = np.zeros(len(free))
    current[free.index(index[start])] = 1.0
    matrix = conductance[np.ix_(free, free)]
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise SystemExit(f"error: no resistive path from {start} to the far ends") from None
    return float(voltage[free.index(index[start])])


def channel_ends(fingers, pin):
    """The drain or source end of each finger that lies on the pin's net."""
    ends = [node for drain, _, other, _ in fingers for node in (drain, other) if base(node) == pin]
    if len(ends) != len(fingers):
        raise SystemExit(f"error: {len(ends)} ends on {pin} found for {len(fingers)} fingers")
    return ends


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: wiring_resistance.py EXTRACTED.spice")
    resistors, fingers, cascode, cin = read_core(sys.argv[1])
    print(f"{len(resistors)} wiring resistors, {len(fingers)} M1 and {len(cascode)} M2 fingers", file=sys.stderr)

    # Take Cin's plate to every gate, and each pin to the fingers' ends on it
    gates = [gate for _, gate, _, _ in fingers]
    print(f"gate_path_ohm = {resistance(resistors, cin, gates):.6g}")
    for name, group in [("source", fingers), ("drain1", fingers), ("source2", cascode), ("drain2", cascode)]:
        print(f"{name}_path_ohm = {resistance(resistors, name, channel_ends(group, name)):.6g}")


if __name__ == "__main__":
    main()
