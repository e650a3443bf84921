"""Netlist assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"error|failed|singular|timestep too small|aborted", re.I)
# ngspice goes on after these, so a run that printed one is void
FATAL = re.compile(r"unable to open|mismatched xspice/co-simulator|error on line|timestep too small", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class MissingFigure(SimulationError):
    """ngspice finished, but a figure that the caller expects was not printed."""


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, known=frozenset(), seen=None):
    """The deck at path with every project .include read in.

    A definition of a subcircuit in known (the cells that the sign-off netlist
    supplies, schematic or extracted) is left out, while the rest of its file
    and the files it includes are kept: an extracted cell is flat, so the
    subcircuits that its schematic includes are still needed elsewhere.
    """
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines, skipping = [], False
    for line in text.splitlines():
        include = re.match(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""", line)
        if include:
            target = (path.parent / include[1]).resolve()
            if not target.exists():
                raise SimulationError(f"{path}: included file {include[1]} not found")
            lines.append(flatten(target, known, seen))
            continue
        definition = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if definition and definition[1].lower() in known:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and re.match(r"(?i)^\s*\.ends\b", line):
            skipping = False
    return "\n".join(lines)


def figures(output):
    """Every 'name = number' line of an ngspice run, as floats."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def run(deck_text, folder, name, expected):
    """Run one deck in folder and return its figures; raise if it failed or a figure is missing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}")
    fatal = FATAL.search(output)
    if fatal:
        line = output[output.rfind("\n", 0, fatal.start()) + 1:].split("\n", 1)[0]
        raise SimulationError(f"{deck}: {line.strip()}")
    bad = [line for line in output.splitlines() if FAILURE.search(line) and "measure" in line.lower()]
    values = figures(output)
    missing = [key for key in expected if key not in values]
    if missing:
        raise MissingFigure(f"{deck}: no figure for {', '.join(missing)}" + (f" ({bad[0].strip()})" if bad else ""))
    return values


def signoff_deck(body_path, parameters, extra=()):
    """A deck for the corner that signoff set: its header and cells, the extra files, then the bench body."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    known = subcircuits(Path(netlist).read_text())
    settings = "\n".join(f".param {key} = {value}" for key, value in parameters.items())
    added = "".join(flatten(path, known) + "\n" for path in extra)
    body = flatten(body_path, known).split("\n", 1)[1]
    body = re.sub(r"(?im)^\s*\.end\s*$", "", body)
    # the settings come last, so they override a default that the body gives
    return f"* {Path(body_path).name}\n.include {header}\n.include {netlist}\n{added}{body}\n{settings}\n.end\n"
