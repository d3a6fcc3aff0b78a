"""The core_dfdi bench: df/dItail of the core on the spiral model's tank."""
import dataclasses
import math
import re
import sys
from pathlib import Path

from chitank.bench import BenchError, bank, corner_of_env, env
from chitank.bench.bank import ports_of, vdd_of_env
from chitank.inductor import ModelError, pi, writers
from chitank.vco_spiral import CROWDING, SPIRAL, model

USAGE = """\
    python3 -m chitank.bench.core_dfdi [PRIMITIVES_SPICE_DIR]
    python3 -m chitank.bench.core_dfdi --tank FILE
    python3 -m chitank.bench.core_dfdi --parse LOG"""

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "designs" / "vco" / "benches" / "core_dfdi.sp"
PRIMITIVES_DIR = Path("build") / "primitives" / "spice"
TAIL_CELL = "vco_tail"
PORTS = {
    TAIL_CELL: ["VDD", "IN", "TAIL"],
    "pair_nfet_lvt_w5_l0p15_nf32_d1_abba": ["OUTP", "OUTN", "S", "B"],
    "pair_pfet_lvt_w5_l0p35_nf40_d1_abba": ["OUTP", "OUTN", "S", "B"],
    "mim_bank_b3_w10p8_l10p8_sw5_nf20_rl6p8": ["P", "N", "VSS", "B0", "B1", "B2"],
    "varactor_w1_l0p18_nf290": ["P", "N", "VTUNE", "VSS"],
}
CELLS = tuple(PORTS)[1:]
TANK_FILE = "core_dfdi_tank.spice"

F_HZ = pi.F_DESIGN_HZ

STATE_LINE = "core_state"
STATES = {0: "steady", 1: "growing", -1: "dying", -2: "dead"}
FIGURES = ("f_lo_ghz", "f_hi_ghz", "itail_lo_ma", "itail_hi_ma", "vpp_lo_v", "vpp_hi_v", "dfdi_mhz_per_ma")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclasses.dataclass
class CrowdedModel(pi.PiModel):
    """The pi model with its series R raised by a fraction for current crowding."""
    crowding: float = 0.0

    def rs_ohm(self, f_hz):
        return super().rs_ohm(f_hz) * (1 + self.crowding)


def tank_model(res, cap, temp_c):
    m = model(res, cap, temp_c)
    fields = {f.name: getattr(m, f.name) for f in dataclasses.fields(m)}
    return CrowdedModel(**fields, crowding=CROWDING)


def tank_text(model):
    """The spiral's pi subckt, Rs at F_HZ with the crowding allowance in it."""
    return (f"* Rs below includes {model.crowding:.0%} for current crowding "
            f"({model.rs_ohm(F_HZ) / (1 + model.crowding):.6g} ohm before it)\n"
            + writers.subckt_pi(model, F_HZ))


def fill(deck_text, includes, params):
    """The deck with its .lib and .include lines replaced by includes (at the
    first one's place) and each named .param set; a parameter that the deck
    does not set exactly once is a BenchError."""
    out, placed, seen = [], False, dict.fromkeys(params, 0)
    for line in deck_text.splitlines():
        word = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if word in (".lib", ".include"):
            if not placed:
                out += [f".include {Path(p).resolve()}" for p in includes]
                placed = True
            continue
        if word == ".param":
            for name, value in params.items():
                line, n = re.subn(rf"(?<=\s){re.escape(name)}\s*=\s*\S+", f"{name}={value:.9g}", line)
                seen[name] += n
        out.append(line)
    if not placed:
        raise BenchError("the deck has no .lib or .include line to fill")
    wrong = [name for name, n in seen.items() if n != 1]
    if wrong:
        raise BenchError(f"the deck does not set {', '.join(wrong)} exactly once")
    return "\n".join(out) + "\n"


def run_ngspice(deck_path, log_path):
    """bank.run_ngspice, with this deck's own failures named: a measure past the run's
    end, a failed measure or an aborted run is a BenchError too."""
    try:
        text = bank.run_ngspice(deck_path, log_path)
    except BenchError:
        if re.search(r"^\s*Error: measure .* out of interval", Path(log_path).read_text(), re.M):
            raise BenchError(f"the last counted crossing lies past the run's end, so the oscillation is below "
                             f"the deck's f_guess; see {log_path}") from None
        raise
    if re.search(r"^\s*Fatal\b|failed!|aborted", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck_path}; see {log_path}")
    return text


def parse(text):
    """{'state_lo', 'state_hi', 'settle_lo', 'settle_hi', figures...} from
    ngspice's output; a line that does not parse, a value twice or a state
    missing is a BenchError. Figures are printed only when both runs are steady."""
    vals = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == STATE_LINE:
            if (len(words) != 4 or words[1] not in ("lo", "hi") or not all(re.fullmatch(_NUM, w) for w in words[2:])
                    or float(words[2]) not in STATES):
                raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
            pairs = ((f"state_{words[1]}", int(float(words[2]))), (f"settle_{words[1]}", float(words[3])))
        elif words and words[0] in FIGURES:
            if len(words) != 3 or words[1] != "=" or not re.fullmatch(_NUM, words[2]):
                raise BenchError(f"unparsed line from ngspice: {line.strip()!r}")
            pairs = ((words[0], float(words[2])),)
        else:
            continue
        for key, value in pairs:
            if key in vals:
                raise BenchError(f"{key} printed twice")
            vals[key] = value
    missing = [k for k in ("state_lo", "state_hi") if k not in vals]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in ngspice's output")
    return vals


def figures(vals):
    """[(name, value)]; a run that is not steady, or a figure missing or not finite, is a BenchError."""
    for side in ("lo", "hi"):
        state = vals[f"state_{side}"]
        if state != 0:
            raise BenchError(f"the {side} tail run is not steady: {STATES[state]} after "
                             f"{vals[f'settle_{side}']:g} cycles of settling")
    out = []
    for name in FIGURES:
        if name not in vals:
            raise BenchError(f"no {name} in ngspice's output")
        if not math.isfinite(vals[name]):
            raise BenchError(f"{name} = {vals[name]!r} is not finite")
        out.append((name, vals[name]))
    if not all(vals[n] > 0 for n in FIGURES[:-1]):
        raise BenchError("a frequency, tail current or swing is not positive")
    return out


def run(netlist_path, header_path, out_dir, vdd_v, corner, primitives_dir=PRIMITIVES_DIR, isink_a=None):
    """The tank written and the deck filled into out_dir and run; the figures.
    corner: (res, cap, temp_c); isink_a: (low, nominal) mirror input in A, else the deck's."""
    primitives = [Path(primitives_dir) / f"{cell}.spice" for cell in CELLS]
    for what, p in (("netlist", Path(netlist_path)), ("header", Path(header_path)), ("deck", DECK)):
        if not p.is_file():
            raise BenchError(f"the {what} {p} is missing")
    for p in primitives:
        if not p.is_file():
            raise BenchError(f"the library cell's netlist {p} is missing: run make primitives first")
    for cell, path in [(TAIL_CELL, Path(netlist_path)), *zip(CELLS, primitives)]:
        try:
            ports = ports_of(path.read_text(), cell)
        except BenchError as e:
            raise BenchError(f"{path}: {e}") from None
        if ports != PORTS[cell]:
            raise BenchError(f"{cell} in {path} has ports {' '.join(ports)}, not {' '.join(PORTS[cell])}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tank = out_dir / TANK_FILE
    tank.write_text(tank_text(tank_model(*corner)))
    params = {"vdd": vdd_v}
    if isink_a is not None:
        params.update(isink_lo=isink_a[0], isink_hi=isink_a[1])
    deck = out_dir / DECK.name
    deck.write_text(fill(DECK.read_text(), [header_path, netlist_path, *primitives, tank], params))
    return figures(parse(run_ngspice(deck, out_dir / "core_dfdi.log")))


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "--parse":
            figs = figures(parse(Path(argv[1]).read_text()))
        elif len(argv) == 2 and argv[0] == "--tank":
            Path(argv[1]).write_text(tank_text(tank_model("nom", "nom", 27.0)))
            return 0
        elif len(argv) <= 1 and not (argv and argv[0].startswith("-")):
            figs = run(env("SIGNOFF_NETLIST"), env("SIGNOFF_HEADER"), env("SIGNOFF_DIR"), vdd_of_env(),
                       corner_of_env(), *argv)
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (BenchError, ModelError, OSError) as e:
        print(f"core_dfdi bench: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
