"""res_xhigh_po's body temperature coefficients, read from the combined library."""
import re
from functools import lru_cache

from chitank import stack

SUBCKT = "sky130_fd_pr__res_xhigh_po"
RS_PARAM = "sw_sky130_fd_pr__res_xhigh_po_rs"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TcError(ValueError):
    """The library's coefficients cannot be read, or a garbled input."""


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise TcError(f"{path}: no such file") from None


@lru_cache(maxsize=None)
def sheet_rs(res_corner):
    """rs of the body (ohm/sq) at the resistor corner, corner_factor 1, no process spread."""
    if res_corner not in stack.RES_CORNERS:
        raise TcError(f"resistor corner {res_corner!r}: only {', '.join(stack.RES_CORNERS)}")
    try:
        path = stack._continuous_dir() / f"parameters_res_{res_corner}.spice"
    except stack.StackError as e:
        raise TcError(str(e)) from None
    try:
        return stack._param(_read(path), RS_PARAM)
    except stack.StackError as e:
        raise TcError(f"{path}: {e}") from None


@lru_cache(maxsize=None)
def body_model(path=None):
    """(tc1 = A + B rs, its A and B, tc2, tnom) of .model resbody inside the
    res_xhigh_po subckt: {"a", "b", "tc2", "tnom"}."""
    path = path or stack._continuous_dir() / "models_resistors.spice"
    text = _read(path)
    m = re.search(rf"^\.subckt\s+{SUBCKT}\s.*?^\.ends", text, re.M | re.S)
    if not m:
        raise TcError(f"{path}: no .subckt {SUBCKT}")
    line = re.search(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({_NUM})\s*([-+])\s*({_NUM})\s*\*\s*{RS_PARAM}\s*\}}"
                     rf"\s+tc2\s*=\s*({_NUM})\s+tnom\s*=\s*({_NUM})\s*$", m.group(0), re.M)
    if not line:
        raise TcError(f"{path}: .model resbody of {SUBCKT} is not 'tc1 = {{A + B * rs}} tc2 = C tnom = T'")
    b = float(line.group(3)) * (-1 if line.group(2) == "-" else 1)
    return {"a": float(line.group(1)), "b": b, "tc2": float(line.group(4)), "tnom": float(line.group(5))}


def tc(res_corner):
    """(tc1, tc2, tnom) of the body at the resistor corner."""
    m = body_model()
    return m["a"] + m["b"] * sheet_rs(res_corner), m["tc2"], m["tnom"]


def r_ratio(temp_c, res_corner):
    """R(T) / R(tnom) of the body: 1 + tc1 dT + tc2 dT^2."""
    try:
        t = float(temp_c)
    except (TypeError, ValueError):
        raise TcError(f"temperature {temp_c!r} is not a number") from None
    if t != t or abs(t) > 300:
        raise TcError(f"temperature {temp_c!r} C is outside -300 to 300")
    tc1, tc2, tnom = tc(res_corner)
    dt = t - tnom
    return 1 + tc1 * dt + tc2 * dt * dt


def corrected(current, temp_c, res_corner):
    """A current set by res_xhigh_po bodies as ngspice gives it (R flat at its
    tnom value) scaled by R(tnom) / R(T), as the coefficients would move it."""
    return current / r_ratio(temp_c, res_corner)
