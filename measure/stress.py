"""Gate-source stress of the HV and LV devices."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import waves
from .waves import MeasureError

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUNDS = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    """One MOS instance with its flat node names."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Stress:
    """Largest gate-to-channel voltage of one device over the run."""

    volts: float
    device: Device
    time: float
    source: str
    side: str = "source"


def _logical_lines(path):
    """Return the lines of one file with continuations joined and comments removed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the netlist ({error.strerror})") from None
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _read_statements(path, statements, seen):
    """Collect the statements of a netlist and of the files it includes, in order."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    in_control = False
    for line in _logical_lines(path):
        keyword = line.split()[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control or keyword in (".lib", ".end"):
            continue
        elif keyword in (".include", ".inc"):
            words = line.split(maxsplit=1)
            if len(words) < 2:
                raise MeasureError(f"{path}: .include without a file")
            target = (path.parent / words[1].strip().strip("'\"")).resolve()
            if not target.is_file():
                raise MeasureError(f"{path}: included file {target} does not exist")
            _read_statements(target, statements, seen)
        else:
            statements.append((path, line))


def _split_instance(line):
    """Split an X line into its name, nodes and subcircuit, parameters left out."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise MeasureError(f"instance without a subcircuit: {line}")
    return plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower()


def read_netlist(path):
    """Read the subcircuits, the top-level instances and the global nodes of a deck."""
    statements = []
    _read_statements(path, statements, set())
    subcircuits, top, globals_ = {}, [], set(GROUNDS)
    current = None
    for source, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{source}: .subckt {current[0]} has no .ends before the next .subckt")
            if len(words) < 2:
                raise MeasureError(f"{source}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{source}: .ends without a .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif keyword.startswith("x"):
            instance = _split_instance(line)
            (top if current is None else current[2]).append(instance)
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits, top, globals_


def devices(path, models=HV_MODELS):
    """Every MOS instance of the given models in a deck, with hierarchical names as ngspice gives them."""
    subcircuits, top, globals_ = read_netlist(path)
    found = []

    def expand(instances, prefix, mapping, stack):
        for name, nodes, cell in instances:
            flat = [mapping.get(node, node if node in globals_ else prefix + node) for node in nodes]
            if cell in models:
                if len(flat) != 4:
                    raise MeasureError(f"{prefix}{name}: {cell} needs 4 nodes, has {len(flat)}")
                found.append(Device(prefix + name, cell, *flat))
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(flat):
                    raise MeasureError(f"{prefix}{name}: {cell} has {len(ports)} ports, the instance gives {len(flat)}")
                if cell in stack:
                    raise MeasureError(f"{prefix}{name}: {cell} instantiates itself")
                expand(body, f"{prefix}{name}.", dict(zip(ports, flat)), stack | {cell})

    expand(top, "", {}, frozenset())
    if not found:
        raise MeasureError(f"{path}: no {' or '.join(models)} instance under the top level")
    return found


def needed_nodes(found):
    """Nodes whose voltages the measurement reads, ground left out."""
    return sorted({node for device in found for node in device.nodes if node not in GROUNDS})


def _voltage(table, node, length):
    if node in GROUNDS:
        return np.zeros(length)
    for name in (f"v({node})", node):
        if name in table:
            return np.real(table[name])
    raise KeyError(node)


def gate_stress(found, table, physical=False):
    """Largest |V(gate) - V(source)| of each device over the run, worst first.

    The source is whichever channel terminal gives the larger magnitude, because a switch's source and drain swap.
    With physical set, the source is the lower channel terminal of an NMOS and the higher of a PMOS at each instant."""
    if "time" not in table:
        raise MeasureError("the table has no time column")
    time = np.asarray(table["time"], float)
    missing = [node for node in needed_nodes(found) if f"v({node})" not in table and node not in table]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise MeasureError(f"the table lacks {len(missing)} node(s) that the devices use: {shown}")
    results = []
    for device in found:
        gate = _voltage(table, device.gate, len(time))
        drain, source = (_voltage(table, node, len(time)) for node in (device.drain, device.source))
        if not all(np.all(np.isfinite(value)) for value in (gate, drain, source)):
            raise MeasureError(f"{device.name}: non-finite voltage on one of {device.gate}, {device.drain}, {device.source}")
        if physical:
            lower = device.model.endswith("nmos")
            chosen = np.minimum(drain, source) if lower else np.maximum(drain, source)
            across = np.abs(gate - chosen)
            index = int(np.argmax(across))
            node = device.drain if chosen[index] == drain[index] else device.source
            results.append(Stress(float(across[index]), device, float(time[index]), node))
            continue
        worst = None
        for node, near, far in ((device.drain, drain, source), (device.source, source, drain)):
            across = np.abs(gate - near)
            index = int(np.argmax(across))
            if worst is None or across[index] > worst.volts:
                worst = Stress(float(across[index]), device, float(time[index]), node, _side(device, near[index], far[index]))
        results.append(worst)
    return sorted(results, key=lambda stress: stress.volts, reverse=True)


def _side(device, chosen, other):
    """Whether the chosen terminal is the physical source (lower for NMOS, higher for PMOS) or the drain."""
    is_source = chosen <= other if device.model.endswith("nmos") else chosen >= other
    return "source" if is_source else "drain"


def describe(stress):
    """One line naming the device, its nodes and when it was worst."""
    device = stress.device
    return (f"{device.name} ({device.model}) holds {stress.volts:.4f} V at {1e6 * stress.time:.3f} us, "
            f"gate {device.gate}, {stress.source} on its {stress.side} side")


def figures(folder, table_name="stress.data", limit=3.3, lv_limit=1.5):
    """max_vgs_v, max_vgs_source_v and max_vgs_lv_v of a signoff run folder, with the worst devices and every
    device over its limit on stderr.

    max_vgs_v takes either channel terminal of an HV device as the source, max_vgs_source_v the physical source,
    and max_vgs_lv_v takes either channel terminal of an LV device."""
    folder = Path(folder)
    found = devices(folder / "run.sp")
    low_voltage = devices(folder / "run.sp", LV_MODELS)
    table = waves.read_table(folder / table_name)
    results = gate_stress(found, table)
    physical = gate_stress(found, table, physical=True)
    thin = gate_stress(low_voltage, table)
    print(f"gate stress worst device: {describe(results[0])}", file=sys.stderr)
    print(f"gate stress worst to the physical source: {describe(physical[0])}", file=sys.stderr)
    print(f"gate stress worst LV device: {describe(thin[0])}", file=sys.stderr)
    for group, bound in ((results, limit), (thin, lv_limit)):
        for stress in group[1:]:
            if stress.volts <= bound:
                break
            print(f"gate stress also over {bound:g} V: {describe(stress)}", file=sys.stderr)
    return [("max_vgs_v", results[0].volts), ("max_vgs_source_v", physical[0].volts), ("max_vgs_lv_v", thin[0].volts)]


SAVE_MARKS = ("* Gate stress nodes, written by python3 -m measure.stress", "* End of gate stress nodes")
WRITE_MARKS = ("* Gate stress table, written by python3 -m measure.stress", "* End of gate stress table")


def deck_lines(deck, table_name="stress.data", per_line=6):
    """The .save and wrdata lines that a bench needs for the stress measurement."""
    names = [f"v({node})" for node in needed_nodes(devices(deck, HV_MODELS + LV_MODELS))]
    rows = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
    save = [".save " + rows[0]] + ["+ " + row for row in rows[1:]]
    write = [f"wrdata {table_name} " + rows[0]] + ["+ " + row for row in rows[1:]]
    return save, write


def _replace_block(lines, marks, block, deck):
    try:
        start, stop = lines.index(marks[0]), lines.index(marks[1])
    except ValueError:
        raise MeasureError(f"{deck}: no block between '{marks[0]}' and '{marks[1]}'") from None
    if stop < start:
        raise MeasureError(f"{deck}: '{marks[1]}' comes before '{marks[0]}'")
    return lines[:start + 1] + block + lines[stop:]


def update_deck(deck):
    """Rewrite a bench's stress blocks from its netlists; True when they changed."""
    deck = Path(deck)
    save, write = deck_lines(deck)
    lines = deck.read_text().splitlines()
    updated = _replace_block(_replace_block(lines, SAVE_MARKS, save, deck), WRITE_MARKS, write, deck)
    if updated == lines:
        return False
    deck.write_text("\n".join(updated) + "\n")
    return True


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m measure.stress DECK...", file=sys.stderr)
        return 2
    for deck in argv:
        try:
            changed = update_deck(deck)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        nodes = len(needed_nodes(devices(deck, HV_MODELS + LV_MODELS)))
        print(f"{deck}: {nodes} nodes, {'rewritten' if changed else 'already current'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
