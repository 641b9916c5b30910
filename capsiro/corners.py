import math

CORNERS = ("tt_027C_1v80", "ss_m20C_1v70", "ss_085C_1v70", "ff_m20C_1v90")


class CornerError(ValueError):
    pass


def worst_corner(figures, sense, corners=None):
    """Corner and value furthest toward the limit: the least under a min limit, the most under a max."""
    if sense not in ("min", "max"):
        raise CornerError(f"sense must be 'min' or 'max', not {sense!r}")
    if corners is None:
        corners = list(figures)
    if not corners:
        raise CornerError("no corner to pick from")

    # check every figure first
    values = {}
    for corner in corners:
        if corner not in figures:
            raise CornerError(f"corner {corner} has no figure")
        value = figures[corner]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise CornerError(f"corner {corner} has figure {value!r}, not a number") from None
        if not math.isfinite(value):
            raise CornerError(f"corner {corner} has figure {value}")
        values[corner] = float(value)

    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]
