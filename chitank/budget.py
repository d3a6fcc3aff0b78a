"""The VCO's current budget: loop gain, swing and supply current at one corner."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from chitank.bench import restc

F_HZ = 2.44e9
LOOP_GAIN_MIN = 2.0
ICORE_MAX_MA = 3.0
_FIG = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class BudgetError(ValueError):
    """A missing, garbled or out-of-range input."""


def figures(path):
    """{name: value} of the "name = number" lines of a bench log; a name printed twice is refused."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    out = {}
    for name, value in _FIG.findall(path.read_text()):
        if name in out:
            raise BudgetError(f"{path}: {name} printed twice")
        out[name] = float(value)
    return out


def need(figs, name, where):
    if name not in figs:
        raise BudgetError(f"{where}: no figure {name}")
    return figs[name]


def gmid_table(path):
    """[(id_w_ua_um, gm/Id per V)] of a gm/Id bench table, Id/W rising."""
    rows = []
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        try:
            _vgs, _id, idw, _gm, gmid = (float(p) for p in parts)
        except ValueError:
            raise BudgetError(f"{path}: unparsed line {line!r}") from None
        rows.append((idw, gmid))
    if len(rows) < 2:
        raise BudgetError(f"{path}: fewer than two rows")
    return rows


def gmid_at(table, id_w_ua_um):
    """gm/Id at Id/W, linear in log Id/W between the two rows round it."""
    pts = [(idw, g) for idw, g in table if idw > 0]
    for (x0, g0), (x1, g1) in zip(pts, pts[1:]):
        if x1 <= x0:
            raise BudgetError("the table's Id/W does not rise")
        if x0 <= id_w_ua_um <= x1:
            a = (math.log(id_w_ua_um) - math.log(x0)) / (math.log(x1) - math.log(x0))
            return g0 + a * (g1 - g0)
    raise BudgetError(f"Id/W {id_w_ua_um:g} uA/um is outside the table")


def r_of_q(q, c_ff, f_hz=F_HZ):
    """Parallel loss resistance of a capacitance of quality factor q."""
    if q <= 0 or c_ff <= 0:
        raise BudgetError(f"Q {q} and C {c_ff} fF must be positive")
    return q / (2 * math.pi * f_hz * c_ff * 1e-15)


@dataclass
class Corner:
    name: str
    temp_c: float
    res: str                 # the kit's resistor corner: nom, high, low
    gmid_n: list             # gm/Id tables
    gmid_p: list
    w_n_um: float            # one side's total width
    w_p_um: float
    gds_n_ms_per_ma: float   # gds over Id, from the pair benches
    gds_p_ms_per_ma: float
    r_spiral_ohm: float      # differential parallel R, crowding allowance included
    r_bank_ohm: float
    r_var_ohm: float

    def gm_ms(self, itail_ma):
        half = itail_ma / 2
        gn = gmid_at(self.gmid_n, half * 1e3 / self.w_n_um) * half
        gp = gmid_at(self.gmid_p, half * 1e3 / self.w_p_um) * half
        return gn, gp

    def rp_ohm(self, itail_ma):
        half = itail_ma / 2
        g_ds = (self.gds_n_ms_per_ma + self.gds_p_ms_per_ma) * half / 2 * 1e-3
        return 1 / (1 / self.r_spiral_ohm + 1 / self.r_bank_ohm + 1 / self.r_var_ohm + g_ds)

    def loop_gain(self, itail_ma):
        gn, gp = self.gm_ms(itail_ma)
        return (gn + gp) / 2 * 1e-3 * self.rp_ohm(itail_ma)

    def swing_vpp(self, itail_ma):
        """Current-limited differential swing, (8 / pi) I Rp."""
        return 8 / math.pi * itail_ma * 1e-3 * self.rp_ohm(itail_ma)

    def correction(self):
        """The tail as ngspice gives it (res_xhigh_po flat) times this is the tail the tc would give."""
        return 1 / restc.r_ratio(self.temp_c, self.res)

    def table_tail_ma(self):
        """The largest tail that both gm/Id tables cover."""
        return 0.999 * 2e-3 * min(self.gmid_n[-1][0] * self.w_n_um, self.gmid_p[-1][0] * self.w_p_um)

    def least_tail_ma(self, gain=LOOP_GAIN_MIN, lo_ma=0.2, step_ma=0.05):
        """The least tail at which the loop gain reaches gain: a scan in steps,
        then bisection in the step that crosses it."""
        top = self.table_tail_ma()
        hi_ma = lo_ma
        while self.loop_gain(hi_ma) < gain:
            lo_ma, hi_ma = hi_ma, hi_ma + step_ma
            if hi_ma > top:
                raise BudgetError(f"{self.name}: no tail up to {top:.3g} mA reaches loop gain {gain}")
        for _ in range(60):
            mid = (lo_ma + hi_ma) / 2
            if self.loop_gain(mid) >= gain:
                hi_ma = mid
            else:
                lo_ma = mid
        return hi_ma


def total_ma(itail_ma, ratio, sigma_over_mean=0.0, k=1.0):
    """Current from VDD: the tail and the mirror's diode, scaled by k, with 3 sigma."""
    if ratio <= 0:
        raise BudgetError(f"mirror ratio {ratio} must be positive")
    return itail_ma * (1 + 1 / ratio) * k * (1 + 3 * sigma_over_mean)


def worst(values):
    """(key, value) of the least value of a {key: value}."""
    if not values:
        raise BudgetError("nothing to compare")
    key = min(values, key=lambda k: values[k])
    return key, values[key]
