"""Completion of the project's ngspice decks for a corner, and batch runs of them."""

import math
import re
import subprocess
from pathlib import Path

# a deck includes the project's schematics by these lines, which the corner's cells replace
INCLUDE = re.compile(r"\.include\s+\.\./spice/(\w+)\.spice", re.IGNORECASE)
TOP = "gaspath"

# lines of ngspice's output that void a run although it exits with 0
FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class DeckError(Exception):
    pass


def complete(deck, header, netlist, top=None):
    """The deck with its includes of spice/ replaced by the corner's models and cells.

    A deck that includes the top also gets the top's own body, without its includes, because the
    blocks come from the netlist.
    """
    lines = deck.splitlines()
    includes = {}
    for index, line in enumerate(lines[1:], start=1):
        match = INCLUDE.fullmatch(line.strip())
        if not match:
            continue
        name = match.group(1).lower()
        if name in includes.values():
            raise DeckError(f"the deck includes ../spice/{name}.spice twice")
        includes[index] = name
    if not includes:
        raise DeckError("the deck includes nothing from ../spice")

    replacement = [f".include {header}", f".include {netlist}"]
    if TOP in includes.values():
        if top is None:
            raise DeckError(f"the deck includes ../spice/{TOP}.spice, but no top was given")
        replacement += ["", *(line for line in top.splitlines() if not line.lower().startswith(".include"))]

    first = min(includes)
    completed = []
    for index, line in enumerate(lines):
        if index == first:
            completed.extend(replacement)
        elif index not in includes:
            completed.append(line)
    return "\n".join(completed) + "\n"


def run(directory, name, completed):
    """Run the completed deck as NAME.sp in directory and return ngspice's output, also kept in NAME.log."""
    directory = Path(directory)
    log = directory / f"{name}.log"
    (directory / f"{name}.sp").write_text(completed)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise DeckError(f"{name}: ngspice: {failures[0]}; see {log}")
    return text


def printed(text, names):
    """Values that ngspice's print wrote as 'name = value', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise DeckError(f"ngspice does not print {name}")
        if len(found) > 1:
            raise DeckError(f"{name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise DeckError(f"{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} is not a finite number: {value!r}")
        values[name] = value
    return values
