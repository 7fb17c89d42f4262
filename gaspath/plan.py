"""Tone plan of the converter bench: the output tones of each class for the clocks and the input frequency."""

import math
from dataclasses import dataclass
from pathlib import Path

from gaspath.decks import DeckError, printed

# the file of f1, f2 and fin that benches/converter.sp writes beside its record
FILE = "converter_plan.txt"
NAMES = ("f1", "f2", "fin")

# a product (n, m) carries the input tone to |fin + n f1 - m f2|; the output commutator turns against the
# input, so the matched converter keeps only n + m a multiple of 4
WANTED = (-1, 1)
IMAGE = (-1, -1)
FAMILIES = {
    "spur": ((-1, 0), (-1, -1), (-1, 3), (-1, -4), (-1, 4), (-1, -5)),
    "even": ((-1, -2), (-1, 2)),
    "harmonic": ((-1, -3), (0, 0), (1, 3), (-1, 5)),
}

# pure clock products |n f1 - m f2|, which at 1.5 and 0.4 GHz are the multiples of 100 MHz up to 2 GHz
CLOCK_INPUT = range(0, 3)
CLOCK_OUTPUT = range(-8, 9)
HIGHEST = 2e9

# a tone lies on a bin within this fraction of a bin
SAME_BIN = 1e-6


class PlanError(ValueError):
    pass


def megahertz(frequency):
    return f"{frequency / 1e6:g}"


def label(frequency):
    """A tone's frequency in MHz as it stands in figure names, which signoff reads only without a dot
    (spur_350_dbc, spur_362p5_dbc)."""
    return megahertz(frequency).replace(".", "p")


@dataclass(frozen=True)
class TonePlan:
    f1: float
    f2: float
    fin: float

    def __post_init__(self):
        for name in NAMES:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise PlanError(f"{name} must be a positive frequency, not {value!r}")

    def product(self, n, m):
        return abs(self.fin + n * self.f1 - m * self.f2)

    @property
    def wanted(self):
        return self.product(*WANTED)

    @property
    def image(self):
        return self.product(*IMAGE)

    def family(self, name):
        """Frequencies of a family's tones: spur, even, harmonic or clock."""
        if name == "clock":
            products = {abs(n * self.f1 - m * self.f2) for n in CLOCK_INPUT for m in CLOCK_OUTPUT}
            return tuple(sorted(frequency for frequency in products if 0 < frequency <= HIGHEST))
        if name not in FAMILIES:
            raise PlanError(f"no tone family {name}")
        return tuple(self.product(n, m) for n, m in FAMILIES[name])

    def classes(self):
        """Every class's tones, the wanted tone first."""
        tones = {"wanted": (self.wanted,)}
        tones.update((name, self.family(name)) for name in (*FAMILIES, "clock"))
        return tones

    def check(self, resolution):
        """Every tone on a bin of a record of this resolution, none at DC, and no bin in two classes."""
        clocks = f"f1 {megahertz(self.f1)}, f2 {megahertz(self.f2)}, fin {megahertz(self.fin)} MHz"
        owners = {}
        for name, tones in self.classes().items():
            for frequency in tones:
                index = frequency / resolution
                if abs(index - round(index)) > SAME_BIN * max(1.0, index):
                    raise PlanError(f"the {name} tone at {megahertz(frequency)} MHz is off the record's "
                                    f"{megahertz(resolution)} MHz bins ({clocks})")
                if round(index) == 0:
                    raise PlanError(f"the {name} tone falls at DC ({clocks})")
                other = owners.setdefault(round(index), name)
                if other != name:
                    raise PlanError(f"the {name} and {other} tones share the bin at {megahertz(frequency)} MHz ({clocks})")


def read_plan(path):
    """The plan from the frequencies that the deck printed as 'f1 = 1.5e+09' and so on, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such file, so the tone plan is unknown")
    try:
        values = printed(path.read_text(), NAMES)
    except DeckError as error:
        raise PlanError(f"{path}: {error}") from None
    return TonePlan(*(values[name] for name in NAMES))
