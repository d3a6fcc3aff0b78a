"""chitank's layout primitives: each takes parameters in um, refuses illegal
ones with the rule they break, and writes Magic Tcl for one cell."""


class ParameterError(ValueError):
    """A primitive's parameter that is missing, garbled or breaks a rule."""


def number(name, value):
    """A parameter as a float; refuses booleans, strings and non-finite values."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} = {value!r} is not a number")
    v = float(value)
    if v != v or v in (float("inf"), float("-inf")):
        raise ParameterError(f"{name} = {value!r} is not finite")
    return v


def name_part(x):
    """A number as a cell-name token: 2.5 -> 2p5, 10 -> 10."""
    s = f"{x:.3f}".rstrip("0").rstrip(".")
    return s.replace(".", "p").replace("-", "m")
