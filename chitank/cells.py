"""The primitive test cells of designs/primitives/cells.toml.

Each [[cell]] names its primitive and gives that primitive's parameters; the
cell's name is made from them, so that a name says its size. A missing or
unknown key, a garbled number or another kit is refused.
"""
import tomllib
from pathlib import Path

from chitank import tech
from chitank.primitives import ParameterError
from chitank.primitives.bias_devices import BiasDevices
from chitank.primitives.mim import MimCap
from chitank.primitives.mim_bank import MimBank
from chitank.primitives.mirror import Mirror
from chitank.primitives.mos import Mos
from chitank.primitives.pair import Pair
from chitank.primitives.pnp import Pnp, PnpGroup
from chitank.primitives.res_xhigh_po import ResXhighPo
from chitank.primitives.spiral import OctagonSpiral, SquareSpiral
from chitank.primitives.tile import Tile
from chitank.primitives.varactor import VaractorPair
from chitank.primitives.vco_bias import VcoBias, VcoTail

PRIMITIVES = {cls.primitive: cls for cls in (SquareSpiral, OctagonSpiral, MimCap, ResXhighPo, Mos, MimBank)}
PRIMITIVES[Pair.primitive] = Pair
PRIMITIVES[Mirror.primitive] = Mirror
PRIMITIVES[VaractorPair.primitive] = VaractorPair
PRIMITIVES[PnpGroup.primitive] = PnpGroup
PRIMITIVES[Pnp.primitive] = Pnp
PRIMITIVES[Tile.primitive] = Tile
PRIMITIVES[BiasDevices.primitive] = BiasDevices
PRIMITIVES[VcoBias.primitive] = VcoBias
PRIMITIVES[VcoTail.primitive] = VcoTail
TOP_KEYS = {"kit", "cell"}


class CellsError(ValueError):
    """A cells file that can't be read as chitank's test cells."""


def load(path):
    """The test cells of a cells.toml, as primitive objects, in file order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellsError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise CellsError(f"{path}: not TOML: {e}") from None
    unknown = set(data) - TOP_KEYS
    if unknown:
        raise CellsError(f"{path}: unknown key(s) {sorted(unknown)}")
    if "kit" not in data:
        raise CellsError(f"{path}: no kit named")
    try:
        tech.check_kit(data["kit"])
    except tech.KitError as e:
        raise CellsError(f"{path}: {e}") from None
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise CellsError(f"{path}: no [[cell]] entries")
    cells, names = [], set()
    for i, entry in enumerate(entries, 1):
        where = f"{path}: cell {i}"
        if not isinstance(entry, dict) or "primitive" not in entry:
            raise CellsError(f"{where}: no primitive named")
        cls = PRIMITIVES.get(entry["primitive"]) if isinstance(entry["primitive"], str) else None
        if cls is None:
            raise CellsError(f"{where}: unknown primitive {entry['primitive']!r} "
                             f"(known: {sorted(PRIMITIVES)})")
        params = {k: v for k, v in entry.items() if k != "primitive"}
        unknown = set(params) - set(cls.keys)
        if unknown:
            raise CellsError(f"{where}: unknown key(s) {sorted(unknown)} for {cls.primitive}")
        missing = [k for k in cls.keys if k not in params and k not in cls.defaults]
        if missing:
            raise CellsError(f"{where}: missing key(s) {missing} for {cls.primitive}")
        try:
            cell = cls(**params)
        except ParameterError as e:
            raise CellsError(f"{where}: {e}") from None
        if cell.name in names:
            raise CellsError(f"{where}: {cell.name} is listed twice")
        names.add(cell.name)
        cells.append(cell)
    return cells
