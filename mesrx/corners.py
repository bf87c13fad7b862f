import math


def worst(values, sense):
    """(corner, value) of the worst figure: the smallest for sense "min", the largest for "max".

    Equal worst values go to the first corner by name, whatever the order given.
    """
    if sense not in ("min", "max"):
        raise ValueError(f'sense must be "min" or "max", not {sense!r}')
    if not values:
        raise ValueError("no corners to choose from")
    figures = {corner: float(value) for corner, value in values.items()}
    for corner, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite figure ({value})")
    pick = min if sense == "min" else max
    value = pick(figures.values())
    corner = min(corner for corner, figure in figures.items() if figure == value)
    return corner, value
