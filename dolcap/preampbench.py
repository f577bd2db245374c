import json
import math
import os
import pathlib
import re
import tomllib

SIZING = "designs/sar_core/sizing.json"
TOLERANCES = "signoff/tolerances.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# bench figure, the prediction it is held to, the scale from the prediction's unit, the tolerance's key
COMPARED = (
    ("gain", "gain", 1.0, "preamp_gain"),
    ("bandwidth_hz", "bandwidth_hz", 1.0, "preamp_bandwidth_hz"),
    ("noise_uv", "stage_noise_v", 1e6, "comparator_noise_uv"),
)
CURRENT_TOLERANCE = 0.05


class PostError(ValueError):
    pass


def printed(text, source):
    """Every 'name = number' the deck printed, with meas's 'name = number' lines as well."""
    values = {}
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "error:" in line.lower():
            raise PostError(f"{source}: ngspice: {line.strip()}")
        found = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\b", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def tolerances(path=TOLERANCES, compared=COMPARED):
    try:
        with open(path, "rb") as handle:
            section = tomllib.load(handle)["sar_core"]
        return {key: float(section[key]) for _, _, _, key in compared}
    except FileNotFoundError:
        raise PostError(f"{path}: file not found") from None
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise PostError(f"{path}: no readable [sar_core] tolerance ({error})") from None


def predicted(corner, path=SIZING):
    try:
        corners = json.loads(pathlib.Path(path).read_text())["preamp"]["predicted"]["corners"]
    except FileNotFoundError:
        raise PostError(f"{path}: file not found") from None
    except (KeyError, TypeError, json.JSONDecodeError):
        raise PostError(f"{path}: no preamp.predicted.corners") from None
    for entry in corners:
        if entry.get("corner") == corner:
            return entry
    raise PostError(f"{path}: no prediction at corner {corner}")


def ratios(values, prediction, allowed):
    """abs(predicted - simulated) / (tolerance * abs(simulated)) for each figure, and the current's error."""
    out = {}
    for name, key, scale, tolerance in COMPARED:
        if name not in values or not math.isfinite(values[name]) or values[name] == 0:
            raise PostError(f"the bench printed no usable {name}")
        expected = prediction[key] * scale
        out[f"{name}_ratio"] = abs(expected - values[name]) / (allowed[tolerance] * abs(values[name]))
    if "current_ua" not in values or not math.isfinite(values["current_ua"]) or values["current_ua"] == 0:
        raise PostError("the bench printed no usable current_ua")
    out["current_ratio"] = abs(prediction["current_a"] * 1e6 - values["current_ua"]) / (
        CURRENT_TOLERANCE * abs(values["current_ua"]))
    out["worst_ratio"] = max(out.values())
    return out


def run_log(environment, names=("SIGNOFF_DIR",)):
    """The deck's printed figures in the run folder that signoff names, and that folder."""
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise PostError(" and ".join(names) + " must be set")
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    log = folder / "run.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise PostError(f"{log}: file not found") from None
    return printed(text, log), folder


def lines(values):
    return "\n".join(f"{name} = {value:.6g}" for name, value in values.items())


def run_from_environment(environment=os.environ):
    values, _ = run_log(environment, ("SIGNOFF_DIR", "SIGNOFF_CORNER"))
    return lines(ratios(values, predicted(environment["SIGNOFF_CORNER"]), tolerances()))
