"""Reads the instances of an xschem schematic (.sch) by name."""
import re
from dataclasses import dataclass
from pathlib import Path

# C {symbol} x y rot flip {attributes}, all on one line
_INSTANCE = re.compile(r"C \{([^{}\s]+)\} (-?[\d.]+) (-?[\d.]+) ([0-3]) ([01]) \{([^{}]*)\}")
_ATTRIBUTE = re.compile(r"([A-Za-z_]\w*)=(\S*)")
_NUMBER = re.compile(r"\d+(\.\d*)?|\.\d+")


class SchematicError(ValueError):
    """An xschem file that can't be read, or a device that isn't in it."""


@dataclass(frozen=True)
class Instance:
    symbol: str
    attributes: dict


def _attributes(text, where):
    attributes = {}
    for token in text.split():
        m = _ATTRIBUTE.fullmatch(token)
        if m is None or not m.group(2):
            raise SchematicError(f"{where}: attribute {token!r} is not key=value")
        key, value = m.groups()
        # xschem quotes a value holding spaces with braces or double quotes; none of ours does
        if any(c in value for c in '"{}\\'):
            raise SchematicError(f"{where}: quoted value {token!r} is not read")
        if key in attributes:
            raise SchematicError(f"{where}: attribute {key} given twice")
        attributes[key] = value
    return attributes


def read(path):
    """{instance name: Instance} of every C line of the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no such file") from None
    instances = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("C "):
            continue
        where = f"{path}:{number}"
        m = _INSTANCE.fullmatch(line.rstrip())
        if m is None:
            raise SchematicError(f"{where}: instance line not read: {line!r}")
        attributes = _attributes(m.group(6), where)
        name = attributes.get("name")
        if name is None:
            raise SchematicError(f"{where}: instance without a name")
        if name in instances:
            raise SchematicError(f"{where}: {name} is named twice")
        instances[name] = Instance(m.group(1), attributes)
    return instances


class Schematic:
    """The instances of one .sch file, looked up by name."""

    def __init__(self, path):
        self.path = Path(path)
        self.instances = read(self.path)

    def device(self, name):
        try:
            return self.instances[name]
        except KeyError:
            raise SchematicError(f"{self.path}: no device {name}") from None

    def value(self, name, key):
        """An attribute of a device, as written."""
        attributes = self.device(name).attributes
        if key not in attributes:
            raise SchematicError(f"{self.path}: {name} has no {key}")
        return attributes[key]

    def number(self, name, key):
        text = self.value(name, key)
        if not _NUMBER.fullmatch(text):
            raise SchematicError(f"{self.path}: {name} {key}={text} is not a number")
        return float(text)

    def count(self, name, key):
        text = self.value(name, key)
        if not text.isdigit():
            raise SchematicError(f"{self.path}: {name} {key}={text} is not a whole number")
        return int(text)
