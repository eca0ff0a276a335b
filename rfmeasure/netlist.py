# SPICE subcircuit reading and device rules

import re
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

from rfmeasure import MeasurementError

# Kind of each kit device that a flat netlist calls
KIT_KINDS = {
    "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos",
    "rppd": "resistor", "rhigh": "resistor", "rsil": "resistor",
    "cap_cmim": "capacitor", "cap_rfcmim": "capacitor",
}

# Plain elements and their node counts
ELEMENT_KINDS = {"r": ("resistor", 2), "c": ("capacitor", 2), "l": ("inductor", 2)}


@dataclass(frozen=True)
class Instance:
    """One line of a subcircuit: name, nets, model (or subcircuit) and kind,
    with the parameters of a subcircuit call or the value of a plain element."""
    name: str
    nets: tuple
    model: str
    kind: str
    parameters: dict = field(default_factory=dict, compare=False, hash=False)
    value: str = field(default=None, compare=False)

    @property
    def gate(self):
        return self.nets[1] if self.kind == "mos" else None

    @property
    def ends(self):
        """Drain and source of a MOS, the two plates or ends of anything else."""
        return (self.nets[0], self.nets[2]) if self.kind == "mos" else self.nets[:2]


def _logical_lines(path, text):
    # Join continuations and drop comments, keeping each line's first number
    lines = []
    for number, raw in enumerate(text.split("\n"), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return lines


def _tokens(line):
    # Tie "w = 2u" into "w=2u"
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


def _instance(path, number, tokens, defined):
    name = tokens[0]
    letter = name[0]
    if letter == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if any("=" in token for token in tokens[1:len(positional) + 1]):
            raise MeasurementError(f"{path}:{number}: {name} has a parameter among its nets")
        if len(positional) < 2:
            raise MeasurementError(f"{path}:{number}: {name} has no nets or no model")
        *nets, model = positional
        if model in KIT_KINDS:
            kind = KIT_KINDS[model]
        elif model in defined:
            kind = "subcircuit"
        else:
            raise MeasurementError(f"{path}:{number}: {name} calls {model}, which is neither a kit device "
                                   f"nor a subcircuit of the file")
        if kind == "mos" and len(nets) != 4:
            raise MeasurementError(f"{path}:{number}: {name} is a MOS with {len(nets)} nets instead of 4")
        if kind in ("resistor", "capacitor") and len(nets) not in (2, 3):
            raise MeasurementError(f"{path}:{number}: {name} is a {kind} with {len(nets)} nets")
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        return Instance(name, tuple(nets), model, kind, parameters)
    if letter in ELEMENT_KINDS:
        kind, count = ELEMENT_KINDS[letter]
        if len(tokens) < count + 2:
            raise MeasurementError(f"{path}:{number}: {name} needs {count} nets and a value")
        return Instance(name, tuple(tokens[1:count + 1]), kind, kind, value=tokens[count + 1])
    raise MeasurementError(f"{path}:{number}: cannot read the line {' '.join(tokens)}")


def read_subcircuit(path, cell):
    """Ports and instances of one subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = _logical_lines(path, path.read_text())
    cell = cell.lower()

    # Note every subcircuit the file defines
    defined = set()
    for number, line in lines:
        tokens = _tokens(line)
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise MeasurementError(f"{path}:{number}: .subckt without a name")
            defined.add(tokens[1])
    if cell not in defined:
        raise MeasurementError(f"{path}: no subcircuit {cell}")

    # Read the cell's body up to its .ends
    ports = None
    instances = {}
    for number, line in lines:
        tokens = _tokens(line)
        if ports is None:
            if tokens[:2] == [".subckt", cell]:
                ports = tuple(token for token in tokens[2:] if "=" not in token)
            continue
        if tokens[0] == ".ends":
            if len(tokens) > 1 and tokens[1] != cell:
                raise MeasurementError(f"{path}:{number}: .ends {tokens[1]} closes {cell}")
            break
        if tokens[0].startswith("."):
            raise MeasurementError(f"{path}:{number}: {tokens[0]} inside {cell}")
        instance = _instance(path, number, tokens, defined)
        if instance.name in instances:
            raise MeasurementError(f"{path}:{number}: {instance.name} appears twice in {cell}")
        instances[instance.name] = instance
    else:
        raise MeasurementError(f"{path}: {cell} has no .ends")
    if not instances:
        raise MeasurementError(f"{path}: {cell} holds no instances")
    return ports, instances


@dataclass(frozen=True)
class Rule:
    """Conditions on an instance that place it in a group.

    Every condition given must hold. Nets are glob patterns (xbias_*).
    device: the kind (mos, resistor, capacitor) or the model.
    gate: the gate net of a MOS.
    ends: the two nets of ends, in either order.
    touches: some net of the instance matches one of these.
    only: every net of the instance matches this.
    """
    group: str
    device: str = None
    gate: str = None
    ends: tuple = None
    touches: tuple = ()
    only: str = None

    def matches(self, instance):
        if self.device is not None and self.device not in (instance.kind, instance.model):
            return False
        if self.gate is not None and (instance.gate is None or not fnmatchcase(instance.gate, self.gate)):
            return False
        if self.ends is not None:
            first, second = instance.ends
            if not ((fnmatchcase(first, self.ends[0]) and fnmatchcase(second, self.ends[1]))
                    or (fnmatchcase(first, self.ends[1]) and fnmatchcase(second, self.ends[0]))):
                return False
        if self.touches and not any(fnmatchcase(net, pattern) for net in instance.nets for pattern in self.touches):
            return False
        if self.only is not None and not all(fnmatchcase(net, self.only) for net in instance.nets):
            return False
        return True


def assign_instances(instances, rules):
    """Group of each instance; every instance must match exactly one rule."""
    assignment = {}
    unmatched = []
    for instance in instances:
        if instance.kind == "subcircuit":
            raise MeasurementError(f"{instance.name} calls the subcircuit {instance.model}, "
                                   f"so its nets do not place its devices")
        matches = [rule for rule in rules if rule.matches(instance)]
        if not matches:
            unmatched.append(instance.name)
        elif len(matches) > 1:
            groups = ", ".join(rule.group for rule in matches)
            raise MeasurementError(f"{instance.name} ({' '.join(instance.nets)} {instance.model}) "
                                   f"matches more than one rule: {groups}")
        else:
            assignment[instance.name] = matches[0].group
    if unmatched:
        raise MeasurementError(f"instances that match no rule: {', '.join(sorted(unmatched))}")
    return assignment
