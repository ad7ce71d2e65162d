import math

from measure import MeasureError


def pick_worst(candidates, sense):
    """Return (value, label) of the worst candidate.

    candidates is a mapping of label to value or an iterable of (label, value)
    pairs. sense is "min" when the lowest value is worst and "max" when the
    highest is. Equal values are settled by the lowest label, so the answer
    never depends on the order the candidates arrive in.
    """
    if sense not in ("min", "max"):
        raise MeasureError(f"unknown sense {sense!r}, expected 'min' or 'max'")

    pairs = list(candidates.items()) if hasattr(candidates, "items") else list(candidates)
    if not pairs:
        raise MeasureError("no candidates to pick a worst from")

    best = None
    for label, value in pairs:
        value = float(value)
        if math.isnan(value):
            raise MeasureError(f"candidate {label!r} is NaN")
        key = -value if sense == "max" else value
        if best is None or (key, str(label)) < (best[0], str(best[2])):
            best = (key, value, label)

    return best[1], best[2]
