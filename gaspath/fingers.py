"""Parallel transistor fingers of a Magic-extracted netlist, merged into one device each."""

import re
import sys
from pathlib import Path

# Magic writes a size of 1000 or more with a scale letter (as=1.31938k)
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SIZE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?", re.IGNORECASE)


class FingerError(Exception):
    pass


def size(text):
    match = SIZE.fullmatch(text)
    if not match:
        raise ValueError(text)
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise FingerError("a continuation line has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(words):
    """Nodes, model and sizes of an x line that calls a kit transistor, or None for any other line."""
    models = [word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word]
    if not words or not words[0].lower().startswith("x") or not models:
        return None
    model = models[0]
    nodes = words[1:words.index(model)]
    if len(nodes) != 4:
        raise FingerError(f"{words[0]}: {len(nodes)} nodes, where a transistor has 4")
    sizes = {}
    for word in words[words.index(model) + 1:]:
        key, equals, value = word.partition("=")
        try:
            sizes[key.lower()] = size(value)
        except ValueError:
            raise FingerError(f"{words[0]}: not a size: {word!r}") from None
        if not equals:
            raise FingerError(f"{words[0]}: not a size: {word!r}")
    for key in ("w", "l"):
        if key not in sizes:
            raise FingerError(f"{words[0]}: no {key}")
    return nodes, model, sizes


def merge(text):
    """The netlist with every group of fingers that share all four nets, model and length as one device."""
    groups = {}
    order = []
    for line in logical_lines(text):
        words = line.split()
        found = transistor(words)
        if found is None:
            order.append(line)
            continue
        (drain, gate, source, body), model, sizes = found
        # a finger's drain and source swap with every other finger, so the pair is sorted
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            sizes["ad"], sizes["as"] = sizes.get("as", 0.0), sizes.get("ad", 0.0)
            sizes["pd"], sizes["ps"] = sizes.get("ps", 0.0), sizes.get("pd", 0.0)
        key = (drain, gate, source, body, model, sizes["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "fingers": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["fingers"] += int(sizes.get("nf", 1))
        for size in ("w", "ad", "as", "pd", "ps"):
            group[size] += sizes.get(size, 0.0)

    lines = []
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        drain, gate, source, body, model, length = item
        group = groups[item]
        sizes = " ".join(f"{size}={group[size]:.6g}" for size in ("ad", "pd", "as", "ps"))
        lines.append(
            f"{group['name']} {drain} {gate} {source} {body} {model} {sizes} "
            f"w={group['w']:.6g} l={length:.6g} nf={group['fingers']}"
        )
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m gaspath.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        if not source.is_file():
            raise FingerError(f"{source}: no such netlist")
        text = merge(source.read_text())
    except FingerError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
