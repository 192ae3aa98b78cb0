# ==============================================================================
# supply.py  Largest thin-oxide voltage from the supply bench
# ==============================================================================

import argparse
import itertools
import os
import re
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
THIN_OXIDE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
KIT_FET = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
KIT_DEVICE = "sky130_fd_pr__"
QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")
TERMINALS = ("d", "g", "s", "b")
STATES = ("both", "vdd", "vddio")
LABELS = {"both": "both supplies", "vdd": "VDD alone", "vddio": "VDDIO alone"}
FAMILY = "ashmap_"
RANGES = (0, 1)


class SupplyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SupplyError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", QUOTED.sub("0", line)).lower() for line in lines]


def parse(text):
    """Subcircuits as {name: (ports, instance lines)} and the top's instance lines."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SupplyError(f"nested subcircuit in {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise SupplyError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            (subckts[current][1] if current else top).append(words)
    if current is not None:
        raise SupplyError(f"subcircuit {current} has no .ends")
    return subckts, top


def instance(words):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise SupplyError(f"instance {words[0]} has no nodes")
    return words[0], positional[:-1], positional[-1]


def flatten(subckts, top, family=""):
    """Every kit transistor as (path, model, {terminal: node}) with ngspice's node names.

    Only top-level instances of subcircuits whose names start with family are
    walked, which leaves out the bench's own loads.
    """
    devices = []

    def walk(lines, prefix, nodes):
        for words in lines:
            name, pins, model = instance(words)
            if not prefix and not model.startswith(family):
                continue
            path = prefix + name
            mapped = [nodes.get(pin, pin if not prefix else prefix + pin) if pin != "0" else "0" for pin in pins]
            if model.startswith(KIT_DEVICE):
                if KIT_FET.match(model):
                    if len(mapped) != 4:
                        raise SupplyError(f"{path} has {len(mapped)} terminals")
                    devices.append((path, model, dict(zip(TERMINALS, mapped))))
                continue
            if model not in subckts:
                raise SupplyError(f"{path} instantiates unknown subcircuit {model}")
            ports, body = subckts[model]
            if len(ports) != len(mapped):
                raise SupplyError(f"{path} has {len(mapped)} nodes for {len(ports)} ports of {model}")
            walk(body, path + ".", dict(zip(ports, mapped)))

    walk(top, "", {})
    return devices


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def last_voltages(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SupplyError(f"{path} is not an ASCII raw file") from error
    if points < 1:
        raise SupplyError(f"{path} holds no points")

    names = []
    for line in lines[names_at:names_at + count]:
        fields = line.split()
        if len(fields) < 3:
            raise SupplyError(f"{path} has a broken variable line")
        names.append((fields[1], fields[2]))

    values = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2:
            values = [fields[1]]
        else:
            values.append(fields[0])
    if len(values) != count:
        raise SupplyError(f"{path} ends inside a point")

    voltages = {"0": 0.0}
    for (name, kind), value in zip(names, values):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1]] = float(value)
        elif kind == "voltage":
            voltages[name] = float(value)
    return voltages


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------
def worst(devices, voltages):
    """Largest voltage between any two terminals of a thin-oxide device."""
    best = (-1.0, None, None)
    thin = [device for device in devices if THIN_OXIDE.match(device[1])]
    if not thin:
        raise SupplyError("no thin-oxide device in the netlist")
    for path, _, terminals in thin:
        level = {}
        for terminal, node in terminals.items():
            if node not in voltages:
                raise SupplyError(f"no voltage for node {node} of {path}")
            level[terminal] = voltages[node]
        for first, second in itertools.combinations(TERMINALS, 2):
            difference = abs(level[first] - level[second])
            if difference > best[0]:
                best = (difference, path, first + second)
    return best


def figures(folder):
    folder = Path(folder)
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    for needed in (deck, cells):
        if not needed.is_file():
            raise SupplyError(f"missing {needed}")
    text = cells.read_text() + "\n" + deck.read_text()
    devices = flatten(*parse(text), family=FAMILY)

    result = {}
    where = {}
    for state in STATES:
        peak = (-1.0, None, None)
        for selected in RANGES:
            record = folder / f"supply_{state}_r{selected}.raw"
            if not record.is_file():
                raise SupplyError(f"missing {record}")
            found = worst(devices, last_voltages(record))
            if found[0] > peak[0]:
                peak = found + (selected,)
        result[f"vmax_{state}_v"] = peak[0]
        where[state] = peak
    result["vmax_thin_v"] = max(result[f"vmax_{state}_v"] for state in STATES)
    result["thin_devices"] = sum(1 for device in devices if THIN_OXIDE.match(device[1]))
    return result, where


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="thin-oxide stress of the supply bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        result, where = figures(arguments.folder)
    except (SupplyError, OSError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for state in STATES:
        value, path, pair, selected = where[state]
        print(f"worst with {LABELS[state]}: {path}, {pair}, {value:.4f} V in range {selected}")
    # Figures are given to the millivolt, the solver's own tolerance at reltol
    # 1e-3, because a device across the full rail reads a few tens of
    # microvolts beyond it from leakage and solver error.
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if name.endswith("_v") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
