"""Largest voltage between any two terminals of each 1.8 V MOSFET of a run.

Reads ngspice's expanded netlist (the output of `listing e`) and the binary raw
file of a transient run that saved every node. A kit MOSFET is a subcircuit
whose inner device is named after it, so a 1.8 V device is an expanded m line
whose name holds "_01v8".
"""

import re
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

LOW_VOLTAGE = re.compile(r"_01v8", re.I)
ANY_DEVICE = re.compile(r"^\s*\d+\s*:\s*m", re.I)
DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")
TERMINALS = ("d", "g", "s", "b")
PAIRS = list(combinations(range(4), 2))


class InputError(RuntimeError):
    pass


def devices(listing_text):
    """Each 1.8 V MOSFET of an expanded listing, with its drain, gate, source and body nodes."""
    found = {}
    for line in listing_text.splitlines():
        match = DEVICE.match(line)
        if ANY_DEVICE.match(line) and not match:
            raise InputError(f"listing: a MOSFET line without four nodes: {line[:120]}")
        if match and LOW_VOLTAGE.search(match[1]):
            found[match[1].lower()] = tuple(node.lower() for node in match.group(2, 3, 4, 5))
    if not found:
        raise InputError("the listing holds no 1.8 V MOSFET")
    return found


def header_value(header, key):
    match = re.search(rf"^{key}:\s*(.+)$", header, re.M)
    if not match:
        raise InputError(f"raw file: no '{key}' line")
    return match[1].strip()


def read_raw(path):
    """Time and a table of every saved vector from an ngspice binary raw file of one real plot."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise InputError(f"{path}: not a binary raw file")
    header = data[:at].decode("latin-1")
    if "complex" in header_value(header, "Flags"):
        raise InputError(f"{path}: complex data, not a transient run")
    count = int(header_value(header, "No. Variables"))
    points = int(header_value(header, "No. Points"))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[1], re.M)
    if len(names) != count or not names or names[0].lower() != "time":
        raise InputError(f"{path}: {len(names)} variable names for {count} variables")
    body = len(data) - at - len(marker)
    if body != 8 * count * points:
        raise InputError(f"{path}: {body} bytes of data where {count} x {points} doubles were announced")
    values = np.frombuffer(data, dtype="<f8", offset=at + len(marker))
    table = values.reshape(points, count)
    columns = {}
    for index, name in enumerate(names):
        inner = re.fullmatch(r"v\((.+)\)", name, re.I)
        columns[(inner[1] if inner else name).lower()] = index
    return table[:, 0], table, columns


def node_voltage(node, table, columns):
    if node in ("0", "gnd"):
        return np.zeros(table.shape[0])
    if node not in columns:
        raise InputError(f"node {node} was not saved in the raw file")
    return table[:, columns[node]]


def stress(found, time, table, columns):
    """(voltage, device, pair of terminals, time) for every device, largest first."""
    rows = []
    for name, nodes in found.items():
        volts = np.column_stack([node_voltage(node, table, columns) for node in nodes])
        spans = np.abs(np.column_stack([volts[:, a] - volts[:, b] for a, b in PAIRS]))
        point, pair = np.unravel_index(np.argmax(spans), spans.shape)
        first, second = PAIRS[pair]
        rows.append((float(spans[point, pair]), name, TERMINALS[first] + TERMINALS[second], float(time[point])))
    rows.sort(key=lambda row: row[0], reverse=True)
    return rows


def report(listing_path, raw_path, shown=20):
    found = devices(Path(listing_path).read_text(errors="replace"))
    time, table, columns = read_raw(raw_path)
    rows = stress(found, time, table, columns)
    for volts, name, pair, when in rows[:shown]:
        print(f"{volts:.4f} V {pair} at {1e9 * when:.3f} ns: {name}")
    worst = rows[0]
    print(f"devices_checked = {len(rows)}")
    print(f"devices_over_1v8 = {sum(1 for row in rows if row[0] > 1.8)}")
    print(f"max_device_v = {worst[0]:.6g}")
    print(f"max_device_time_ns = {1e9 * worst[3]:.6g}")
    print(f"worst device: {worst[1]} ({worst[2]})")
    return rows


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: device_voltage.py LISTING RAW")
    try:
        report(sys.argv[1], sys.argv[2])
    except (InputError, OSError, ValueError) as error:
        sys.exit(f"device voltage check failed: {error}")
