"""Worst-case picking over named figures."""

import math


def worst(figures, score=lambda value: value):
    """Name and value of the figure with the largest score."""
    if not figures:
        raise ValueError("no figures to pick from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"figure {name} is not a finite number: {value!r}")
    name = max(figures, key=lambda key: score(figures[key]))
    return name, figures[name]


def print_figures(figures, stream=None):
    """Print figures as 'name = value', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)
