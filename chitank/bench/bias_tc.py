"""The bias bench's currents corrected for res_xhigh_po's temperature coefficients."""
import sys
from pathlib import Path

from chitank import budget
from chitank.bench import BenchError, corner_of_env, env, op_bounds, restc

FIGURES = ("itail_ma", "ivdd_ma")


def corrected_figures(log, temp_c, res_corner):
    """{name_corr: value} of the bias bench's currents in log, corrected in closed form."""
    try:
        figs = budget.figures(log)
        k = 1 / restc.r_ratio(temp_c, res_corner)
    except (budget.BudgetError, restc.TcError) as e:
        raise BenchError(str(e)) from None
    out = {}
    for name in FIGURES:
        value = figs.get(name)
        if value is None or not value > 0:
            raise BenchError(f"{log}: {name} missing or not positive")
        out[name.replace("_ma", "_corr_ma")] = value * k
    out["tc_factor"] = k
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        checked = op_bounds.check_points(argv)
        res, _cap, temp_c = corner_of_env()
        out = corrected_figures(Path(env("SIGNOFF_DIR")) / "run.log", temp_c, res)
    except BenchError as e:
        print(f"chitank.bench.bias_tc: {e}", file=sys.stderr)
        return 1
    for line in checked:
        print(line, file=sys.stderr)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
