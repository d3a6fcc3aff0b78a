"""chitank's signoff benches: command benches that signoff runs once for each
corner (signoff help spec, 'Scripts'). Each reads what signoff gives it in its
environment (SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_TEMP,
SIGNOFF_RES, SIGNOFF_CAP), prints figures as 'name = number' and exits non-zero
when anything it needs can't be read or a simulation fails."""
import os


class BenchError(RuntimeError):
    """A bench that can't run: a missing input, an unread file, a failed run."""


_RES = {"high": "high", "low": "low", "nom": "nom", "typ": "nom", "": "nom"}


def env(name, required=True):
    v = os.environ.get(name)
    if v is None and required:
        raise BenchError(f"{name} is not set: this bench runs under signoff")
    return v


def corner_of_env():
    """(res_corner, cap_corner, temp_c) of the run; an unknown value is an error."""
    res = os.environ.get("SIGNOFF_RES", "")
    cap = os.environ.get("SIGNOFF_CAP", "")
    if res not in _RES or cap not in _RES:
        raise BenchError(f"SIGNOFF_RES = {res!r}, SIGNOFF_CAP = {cap!r}: not a corner this bench knows")
    temp = env("SIGNOFF_TEMP")
    try:
        temp_c = float(temp)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {temp!r} is not a number") from None
    return _RES[res], _RES[cap], temp_c
