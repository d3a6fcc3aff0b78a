"""A signoff configuration read with the files it includes, their tables added up."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    with Path(path).open("rb") as f:
        return tomllib.load(f)


def whole(path):
    """The configuration at path with every file it includes (paths from the project's
    root), each [[table]] list joined in include order; a key given twice is refused."""
    config = load(path)
    include = config.pop("include", [])
    merged = {}
    for part in [whole(ROOT / p) for p in ([include] if isinstance(include, str) else include)] + [config]:
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key, []), list):
                merged[key] = merged.get(key, []) + value
            elif key in merged:
                raise ValueError(f"{path}: {key} given twice")
            else:
                merged[key] = value
    return merged
