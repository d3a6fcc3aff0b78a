"""chitank.primitives.mos: the kit's devices and bins, refusals, the drawn
fingers, strap, dummies and ring, and what Magic extracts from the built cell."""
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from chitank import tech
from chitank.build import build_cell, run_magic
from chitank.cells import load
from chitank.primitives import ParameterError
from chitank.primitives.mos import TYPES, Mos, model_bins, model_name, models_fet_path, mos_rules
from spicerun import run_ngspice

GRID_NM = 5
STEP_UM = 0.005
CONFIGS = [("nfet", 5, 0.15, 4, 1, 1), ("pfet", 5, 0.15, 4, 1, 1), ("nfet_lvt", 1, 0.15, 3, 2, 2),
           ("pfet_lvt", 0.42, 0.35, 1, 1, 0), ("nfet", 2, 0.5, 3, 1, 2), ("pfet", 10, 1, 2, 3, 0),
           ("nfet", 0.42, 0.15, 1, 1, 3)]


def nm(x_um):
    return round(x_um * 1000)


def shapes(mos, layer=None, role=None):
    """Drawn boxes (nm) of a layer and/or whose role contains role."""
    return [b for lay, b, rl in mos.shapes_nm()
            if (layer is None or lay == layer) and (role is None or role in rl)]


def region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*b))
    return r.merged()


def hole_counts(reg):
    return [p.holes() for p in reg.each()]


@pytest.fixture(scope="module")
def tech_text():
    return tech.magic_tech_path().read_text(errors="replace")


# ---------------------------------------------------------------- the kit's devices

EXPECTED_MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
                   "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_model_names_from_kit(tech_text, kind):
    channel = TYPES[kind][0]
    ext = re.search(r"^extract\s*$(.*?)^end\b", tech_text, re.M | re.S).group(1)
    first = next(m.group(1) for m in re.finditer(r"^\s*device\s+\w+\s+(\S+)\s+(\S+)", ext, re.M)
                 if channel in m.group(2).split(","))
    assert model_name(channel) == first == EXPECTED_MODELS[kind]
    assert Mos(kind, 1, None).model == EXPECTED_MODELS[kind]


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_bins_from_kit(kind):
    model = EXPECTED_MODELS[kind]
    text = models_fet_path().read_text()
    start = re.search(r"^\.subckt\s+" + re.escape(model) + r"\s", text, re.M).start()
    block = text[start:text.index(".ends", start)]
    cards = re.findall(r"^\.model\s+\S+\s+[np]mos\s*\n\+\s*level\s*=\s*\S+\s+lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)"
                       r"\s+wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)", block, re.M)
    assert cards and len(cards) == block.count(".model ")
    expect = sorted(tuple(round(float(v) * 1e6, 6) for v in card) for card in cards)
    assert sorted(model_bins(model)) == expect


def _bins(kind):
    return model_bins(EXPECTED_MODELS[kind])


# ---------------------------------------------------------------- refusals

def _l_min(kind):
    r = mos_rules()
    return r["pfetlvt_length_um"] if kind == "pfet_lvt" else r["poly_width_um"]


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_length_limit(kind):
    l_min = _l_min(kind)
    assert Mos(kind, 1, l_min).l_um == l_min
    assert Mos(kind, 1).l_um == l_min  # the default
    rule = r"poly\.1b" if kind == "pfet_lvt" else r"poly\.1a"
    with pytest.raises(ParameterError, match=rule):
        Mos(kind, 1, round(l_min - STEP_UM, 3))


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_width_limit(kind):
    w_min = mos_rules()["fet_width_um"]
    Mos(kind, w_min)
    with pytest.raises(ParameterError, match=r"diff/tap\.2"):
        Mos(kind, round(w_min - STEP_UM, 3))


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_size_in_no_bin(kind):
    bins = _bins(kind)
    l_max, w_max = max(b[1] for b in bins), max(b[3] for b in bins)
    Mos(kind, 1, l_max)
    Mos(kind, w_max)
    with pytest.raises(ParameterError, match="no bin"):
        Mos(kind, 1, round(l_max + STEP_UM, 3))
    with pytest.raises(ParameterError, match="no bin"):
        Mos(kind, round(w_max + STEP_UM, 3))


def test_bin_edges_are_in():
    # every bin's corners are sizes that a bin holds (ngspice takes both ends)
    for kind in TYPES:
        for l0, l1, w0, w1 in _bins(kind):
            for w, l_ in ((w0, l0), (w1, l1)):
                if w >= mos_rules()["fet_width_um"] and l_ >= _l_min(kind):
                    Mos(kind, w, l_)


@pytest.mark.parametrize("field, bad", [
    ("w", "5"), ("w", True), ("w", float("nan")), ("l", "0.15"), ("l", float("inf")),
    ("nf", 1.5), ("nf", "4"), ("nf", True), ("m", 2.0), ("dummies", None)])
def test_garbled_parameter(field, bad):
    params = {"type": "nfet", "w": 5, "l": 0.15, "nf": 4, "m": 1, "dummies": 1}
    params[field] = bad
    with pytest.raises(ParameterError):
        Mos(**params)


@pytest.mark.parametrize("field, value", [("nf", 0), ("m", 0), ("dummies", -1)])
def test_counts_below_least(field, value):
    params = {"type": "nfet", "w": 5, "l": 0.15, "nf": 4, "m": 1, "dummies": 1}
    params[field] = value
    with pytest.raises(ParameterError, match=f"{field} = {value} is below"):
        Mos(**params)


@pytest.mark.parametrize("kind", ["nokit", "nmos", "nfet_hvt", None, 1])
def test_unknown_type(kind):
    with pytest.raises(ParameterError, match="type"):
        Mos(kind, 5, 0.15)


def test_off_grid():
    with pytest.raises(ParameterError, match="grid"):
        Mos("nfet", 5.0025, 0.15)
    with pytest.raises(ParameterError, match="grid"):
        Mos("nfet", 5, 0.1525)


# ---------------------------------------------------------------- geometry

@pytest.mark.parametrize("cfg", CONFIGS)
def test_on_grid(cfg):
    mos = Mos(*cfg)
    for _layer, b, _role in mos.shapes_nm():
        assert all(v % GRID_NM == 0 for v in b) and b[2] > b[0] and b[3] > b[1]
    for _layer, *b in mos.ring().boxes():
        assert all(nm(v) % GRID_NM == 0 for v in b)


def _gates(mos):
    """(x0, x1, dummy) of every gate, left to right."""
    out = [(b[0], b[2], False) for b in shapes(mos, mos.channel, "gate") if b not in shapes(mos, role="dummy")]
    out += [(b[0], b[2], True) for b in shapes(mos, mos.channel, "dummy gate")]
    return sorted(out)


@pytest.mark.parametrize("cfg", CONFIGS)
def test_contacts_on_every_finger(cfg):
    mos = Mos(*cfg)
    r = mos_rules()
    gates = _gates(mos)
    assert len(gates) == mos.nf * mos.m + 2 * mos.dummies
    cols = sorted(shapes(mos, mos.contact))
    assert len(cols) == len(gates) + 1
    diff = region(shapes(mos, mos.diffusion))
    li, mcon, m1 = (region(shapes(mos, layer)) for layer in ("locali", "viali", "metal1"))
    g2c = nm(r["licon_gate_um"])
    for i, (x0, x1, _d) in enumerate(gates):
        assert cols[i][2] <= x0 - g2c and cols[i + 1][0] >= x1 + g2c   # licon.11 either side
        assert cols[i + 1][0] < (gates[i + 1][0] if i + 1 < len(gates) else 10 ** 9)
    e5a, e5c = nm(r["diff_licon_enc_um"]), nm(r["diff_licon_enc_dir_um"])
    for c in cols:
        box = db.Region(db.Box(*c))
        assert (box.sized(e5a) - diff).is_empty()                       # licon.5a
        assert c[1] >= e5c and c[3] <= nm(mos.w_um) - e5c               # licon.5c along the finger
        assert (box.sized(0, nm(r["li_licon_enc_um"])) - li).is_empty()  # li.5 along the finger
        assert (box - mcon).is_empty()                                    # an mcon row on it
        assert (box.sized(nm(r["met1_mcon_enc_um"]), nm(r["met1_mcon_enc_dir_um"])) - m1).is_empty()


@pytest.mark.parametrize("cfg", CONFIGS)
def test_columns_alternate_s_and_d(cfg):
    mos = Mos(*cfg)
    nets = [net for net, _b in mos.columns_nm()]
    d, n = mos.dummies, mos.nf * mos.m
    assert nets[:d + 1] == ["S"] * (d + 1)
    assert nets[d:d + n + 1] == ["S" if k % 2 == 0 else "D" for k in range(n + 1)]
    assert nets[d + n + 1:] == ["S"] * d


@pytest.mark.parametrize("cfg", CONFIGS)
def test_gate_strap(cfg):
    mos = Mos(*cfg)
    r = mos_rules()
    gates = _gates(mos)
    poly = region(shapes(mos, "poly") + shapes(mos, mos.channel))
    (strap,) = shapes(mos, "poly", "gate strap")
    strap_poly = [p for p in poly.each() if p.bbox().contains(db.Point(strap[0], strap[1]))]
    assert len(strap_poly) == 1
    sp = db.Region(strap_poly[0])
    for x0, x1, dummy in gates:
        on_strap = not (sp & db.Region(db.Box(x0, 0, x1, nm(mos.w_um)))).is_empty()
        assert on_strap != dummy
    (pc,) = shapes(mos, "polycont", "gate contact")
    assert (db.Region(db.Box(*pc)).sized(nm(r["poly_licon_enc_um"])) - db.Region(db.Box(*strap))).is_empty()
    assert pc[0] - strap[0] >= nm(r["poly_licon_enc_dir_um"]) and strap[2] - pc[2] >= nm(r["poly_licon_enc_dir_um"])
    (gli,) = shapes(mos, "locali", "gate li")
    assert gli[0] <= pc[0] and gli[2] >= pc[2] and gli[1] <= pc[1] and gli[3] >= pc[3]
    (gm,) = shapes(mos, "viali", "gate mcon")
    (pad,) = shapes(mos, "metal1", "G pad")
    assert (db.Region(db.Box(*gm)) - db.Region(db.Box(*gli))).is_empty()
    assert (db.Region(db.Box(*gm)).sized(nm(r["met1_mcon_enc_dir_um"])) - db.Region(db.Box(*pad))).is_empty()
    assert db.Box(*pad).area() >= r["met1_area_um2"] * 1e6
    pc_space = r["pc_pdiff_space_um"] if mos.diffusion == "pdiff" else r["pc_diff_space_um"]
    pcs = region(shapes(mos, "polycont"))
    assert pcs.separation_check(region(shapes(mos, mos.diffusion)), nm(pc_space)).is_empty()


@pytest.mark.parametrize("cfg", CONFIGS)
def test_dummies_at_both_ends(cfg):
    mos = Mos(*cfg)
    d = mos.dummies
    gates = _gates(mos)
    flags = [dummy for _x0, _x1, dummy in gates]
    assert flags == [True] * d + [False] * (mos.nf * mos.m) + [True] * d
    assert len(shapes(mos, "poly", "dummy strap")) == (2 if d else 0)
    poly = region(shapes(mos, "poly") + shapes(mos, mos.channel))
    (sbus,) = shapes(mos, "metal1", "S bus")
    for b in shapes(mos, "polycont", "dummy contact"):
        # each dummy strap's contact holds the dummies of its end together and sits under the S bus
        owner = [p for p in poly.each() if not (db.Region(p) & db.Region(db.Box(*b))).is_empty()]
        assert len(owner) == 1
        held = [g for g in gates if not (db.Region(owner[0]) & db.Region(db.Box(g[0], 0, g[1], 1))).is_empty()]
        assert len(held) == d and all(g[2] for g in held)
        assert not (region(shapes(mos, "viali", "dummy mcon")) & db.Region(db.Box(*b))).is_empty()
        assert db.Box(*sbus).contains(db.Point(b[0], b[1])) and db.Box(*sbus).contains(db.Point(b[2], b[3]))


@pytest.mark.parametrize("cfg", CONFIGS)
def test_metal_nets_and_spacings(cfg):
    mos = Mos(*cfg)
    r = mos_rules()
    m1 = region(shapes(mos, "metal1"))
    assert m1.count() == 3  # S, D and G, apart
    ports = mos.port_boxes_nm()
    for port, (_layer, box) in ports.items():
        piece = [p for p in m1.each() if p.bbox().contains(db.Point(box[0], box[1]))]
        assert len(piece) == 1
        strips = shapes(mos, "metal1", f"{port} strip")
        for s in strips:
            assert not (db.Region(piece[0]) & db.Region(db.Box(*s))).is_empty()
    assert m1.space_check(nm(r["met1_space_um"])).is_empty()
    assert m1.width_check(nm(r["met1_width_um"])).is_empty()
    li = region(shapes(mos, "locali"))
    assert li.space_check(nm(r["li_space_um"])).is_empty()
    poly = region(shapes(mos, "poly") + shapes(mos, mos.channel))
    assert poly.space_check(nm(r["poly_space_um"])).is_empty()
    assert poly.width_check(nm(r["poly_width_um"])).is_empty()
    # the gates' end caps past the diffusion (poly.8)
    for x0, x1, _dummy in _gates(mos):
        col = poly & db.Region(db.Box(x0, -nm(r["poly_endcap_um"]), x1, nm(mos.w_um) + nm(r["poly_endcap_um"])))
        assert col.area() == (x1 - x0) * (nm(mos.w_um) + 2 * nm(r["poly_endcap_um"]))


@pytest.mark.parametrize("cfg", CONFIGS)
def test_ring_round_it(cfg):
    mos = Mos(*cfg)
    r = mos_rules()
    ring = mos.ring()
    assert ring.kind == ("p" if mos.type.startswith("nfet") else "n")
    assert ring.ports == ["B"] and not ring.gap
    tap = region([tuple(nm(v) for v in b[1:]) for b in ring.boxes() if b[0] == ring.diffusion])
    assert hole_counts(tap) == [1]  # closed
    inner = db.Box(*(nm(v) for v in ring.inner_box_um()))
    cl = nm(r["diff_space_um"])
    everything = region([b for _l, b, _r in mos.shapes_nm()])
    assert (everything.sized(cl) - db.Region(inner)).is_empty()
    assert not (everything.sized(cl + GRID_NM) - db.Region(inner)).is_empty()
    if ring.kind == "n":
        nwell = region([tuple(nm(v) for v in b[1:]) for b in ring.boxes() if b[0] == "nwell"])
        pdiff = region(shapes(mos, "pdiff") + shapes(mos, mos.channel))
        assert (pdiff.sized(nm(r["nwell_pdiff_enc_um"])) - nwell).is_empty()


# ---------------------------------------------------------------- outputs

def test_schematic_even():
    mos = Mos("nfet", 5, 0.15, 4, 1, 1)
    text = mos.schematic()
    assert f".subckt {mos.name} D G S B\n" in text
    assert "XM1 D G S B sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 m=4\n" in text
    assert "XMD S S S B sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 m=2\n" in text
    assert text.rstrip().endswith(".ends")


def test_schematic_odd_and_no_dummies():
    text = Mos("pfet_lvt", 1, 0.35, 3, 1, 2).schematic()
    assert "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 m=3\n" in text
    assert "XMD1 D S S B sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 m=1\n" in text
    assert "XMD S S S B sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 m=3\n" in text
    assert "XMD" not in Mos("nfet", 1, 0.15, 2, 1, 0).schematic()


def test_tcl_ports():
    lines = Mos("pfet", 5, 0.15, 4, 1, 1).draw().text().splitlines()
    for k, port in enumerate("DGSB", 1):
        assert f"label {port} FreeSans 1 0 0 0 c metal1" in lines
        assert lines.count(f"port make {k}") == 1
    for layer in ("pfet", "pdiff", "pdiffc", "poly", "polycont", "locali", "viali", "metal1",
                  "nsubdiff", "nsubdiffcont", "nwell"):
        assert f"paint {layer}" in lines


def test_test_cells_in_cells_toml():
    """The library holds no Mos cell of its own since the MOS test cells were
    merged into the banks (their switches, units of Mos in a p+ ring); its
    rows of Mos are the banks' switches, the pairs' and the mirror's: both
    ring kinds (p+ round n-channel, n+ round p-channel), and the pairs' and
    the mirror's rows with dummies at both ends."""
    from pathlib import Path

    from chitank.primitives.mim_bank import MimBank
    from chitank.primitives.mirror import Mirror
    from chitank.primitives.pair import Pair
    cells = load(Path(__file__).resolve().parent.parent / "designs" / "primitives" / "cells.toml")
    assert not [c for c in cells if isinstance(c, Mos)]
    switches = [c.switch for c in cells if isinstance(c, MimBank)]
    rows = [c.row for c in cells if isinstance(c, (Pair, Mirror))]
    assert switches and rows
    assert {r.ring_kind for r in switches + rows} == {"p", "n"}
    assert all(r.dummies >= 1 and r.nf >= 2 for r in rows)


# ---------------------------------------------------------------- built and extracted by Magic

def _extract(cell, out_dir):
    """Build the cell, extract it with Magic, and return its devices as
    (model, sorted (drain, source), gate, body, w, l)."""
    build_cell(cell, out_dir)
    mag = out_dir / "mag"
    tcl = out_dir / f"{cell.name}_extract.tcl"
    tcl.write_text(f"load {cell.name}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n")
    run_magic(tcl.resolve(), mag)
    text = (mag / f"{cell.name}.spice").read_text()
    assert f".subckt {cell.name} D G S B" in text
    devices = []
    for line in text.splitlines():
        if line.startswith("X"):
            tok = line.split()
            params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            devices.append((tok[5], tuple(sorted((tok[1], tok[3]))), tok[2], tok[4],
                            float(params["w"]), float(params["l"])))
    return devices


@pytest.mark.parametrize("cfg", [("nfet", 5, 0.15, 4, 1, 1), ("pfet", 5, 0.15, 4, 1, 1),
                                 ("nfet_lvt", 1, 0.15, 3, 1, 1), ("pfet_lvt", 0.42, 0.35, 2, 2, 0)])
def test_magic_extracts_fingers_and_dummies(tmp_path, cfg):
    mos = Mos(*cfg)
    devices = _extract(mos, tmp_path)
    model = EXPECTED_MODELS[mos.type]
    assert {d[0] for d in devices} == {model}
    assert all(d[4] == mos.w_um and d[5] == mos.l_um and d[3] == "B" for d in devices)
    fingers = [d for d in devices if d[2] == "G"]
    assert len(fingers) == mos.nf * mos.m and all(d[1] == ("D", "S") for d in fingers)
    dummies = [d for d in devices if d[2] == "S"]
    assert len(dummies) == 2 * mos.dummies
    odd = (mos.nf * mos.m) % 2 == 1 and mos.dummies > 0
    assert sum(d[1] == ("D", "S") for d in dummies) == (1 if odd else 0)
    assert all(d[1] in (("S", "S"), ("D", "S")) for d in dummies)


# ---------------------------------------------------------------- ngspice's bin choice

def _showmod_bins(out, inst):
    """(lmin, lmax, wmin, wmax) in um that ngspice's showmod printed for an instance."""
    m = re.search(r"model\s+" + re.escape(inst) + r":\S+\s*\n(.*?)(?=^\s*model\s|\Z)", out, re.M | re.S)
    assert m, out
    vals = dict(line.split() for line in m.group(1).splitlines() if len(line.split()) == 2)
    return tuple(round(float(vals[k]) * 1e6, 6) for k in ("lmin", "lmax", "wmin", "wmax"))


def _deck(tmp_path, name, body):
    deck = tmp_path / name
    lib = tech.pdk_root() / tech.PDK_VARIANT / "libs.tech" / "combined" / "sky130.lib.spice"
    deck.write_text(f"* {name}\n.lib {lib} tt\nvd d 0 1.8\nvg g 0 1.8\n{body}.end\n")
    return deck


def test_ngspice_bins(tmp_path):
    """ngspice on the kit's models: a size on a bin edge finds a model, and the
    bin follows the instance's W, not W / nf."""
    n, p = EXPECTED_MODELS["nfet"], EXPECTED_MODELS["pfet_lvt"]
    body = (f"X1 d g 0 0 {n} W=5 L=0.15 nf=1\n"
            f"X2 d g 0 0 {n} W=7 L=0.18 nf=1\n"
            f"X3 d g 0 0 {n} W=20 L=0.15 nf=4\n"
            f"X4 d 0 d d {p} W=0.42 L=0.35 nf=1\n"
            ".control\nop\n"
            + "".join(f"showmod m.{k}.m{n} : lmin lmax wmin wmax\n" for k in ("x1", "x2", "x3")) +
            f"showmod m.x4.m{p} : lmin lmax wmin wmax\n"
            ".endc\n")
    out = run_ngspice(_deck(tmp_path, "bins.sp", body))
    nbins = set(model_bins(n))
    assert any(b[3] == 5 for b in nbins) and any(b[3] == 7 and b[1] == 0.18 for b in nbins)  # edges
    got = {k: _showmod_bins(out, k) for k in ("x1", "x2", "x3")}
    assert all(b in nbins for b in got.values())
    for k, (w, l_) in {"x1": (5, 0.15), "x2": (7, 0.18)}.items():
        l0, l1, w0, w1 = got[k]
        assert l0 <= l_ <= l1 and w0 <= w <= w1
    l0, l1, w0, w1 = got["x3"]
    assert w0 <= 20 <= w1 and not (w0 <= 5 <= w1)  # binned on W = 20, not on the finger's 5
    assert _showmod_bins(out, "x4") in set(model_bins(p))


def test_ngspice_finds_no_model_past_the_bins(tmp_path):
    n = EXPECTED_MODELS["nfet"]
    l_max = max(b[1] for b in model_bins(n))
    deck = _deck(tmp_path, "nobin.sp", f"X1 d g 0 0 {n} W=1 L={l_max + STEP_UM:g} nf=1\n.control\nop\n.endc\n")
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the check cannot run"
    run = subprocess.run([exe, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "could not find a valid modelname" in run.stdout + run.stderr
    with pytest.raises(ParameterError, match="no bin"):
        Mos("nfet", 1, round(l_max + STEP_UM, 3))
