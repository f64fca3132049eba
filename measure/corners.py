import math


def worst(values, bound):
    """Corner name and value of the worst figure.

    bound is "min" for a lower limit (the least value is worst) or "max" for an
    upper limit. On a tie the corner given first is returned.
    """
    if bound not in ("min", "max"):
        raise ValueError(f"bound must be 'min' or 'max', not {bound!r}")
    items = list(values.items()) if hasattr(values, "items") else list(values)
    if not items:
        raise ValueError("no corners to pick from")

    chosen = None
    seen = set()
    for name, value in items:
        if name in seen:
            raise ValueError(f"corner {name} appears twice")
        seen.add(name)
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"corner {name}: value {value} is not finite")
        if chosen is None:
            chosen = (name, value)
        elif (value < chosen[1]) if bound == "min" else (value > chosen[1]):
            chosen = (name, value)
    return chosen
