import json
import math
import pathlib

from dolcap import preamp, switches

VERSION = 3
PARASITICS_VERSION = 1


class SizingError(Exception):
    pass


def rounded(value, digits=6):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float):
        return float(f"{value:.{digits}g}") if math.isfinite(value) else value
    return value


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def read_parasitics(path):
    figures = read_json(path)
    if not isinstance(figures, dict) or figures.get("version") != PARASITICS_VERSION:
        raise SizingError(f"{path}: not a parasitics file of version {PARASITICS_VERSION}")
    for key in ("drawn", "bits", "c_xy_ff", "cp_x_ff", "cp_y_ff", "sub_sum_ff"):
        if key not in figures:
            raise SizingError(f"{path}: no '{key}'")
    return figures


def read_sizing(path):
    sizing = read_json(path)
    if not isinstance(sizing, dict) or sizing.get("version") != VERSION:
        raise SizingError(f"{path}: version {sizing.get('version') if isinstance(sizing, dict) else None}, "
                          f"this tool reads version {VERSION}")
    for key in ("unit", "bridge", "layout", "array", "switches", "preamp", "latch"):
        if not isinstance(sizing.get(key), dict):
            raise SizingError(f"{path}: no '{key}' section")
    for key, name in (("unit", "w_um"), ("bridge", "w_um"), ("bridge", "l_um")):
        size = sizing[key].get(name)
        if not isinstance(size, (int, float)) or not size > 0:
            raise SizingError(f"{path}: {key}.{name} {size!r} is not a size")
    try:
        switches.devices(sizing["switches"].get("sizes") or {})
        preamp.devices(sizing["preamp"].get("sizes") or {})
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from None
    return sizing


def write_sizing(sizing, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(sizing, indent=2) + "\n")
    temporary.replace(path)
