import json
import math
import os
import pathlib

from dolcap import preampbench
from dolcap.preampbench import SIZING, TOLERANCES, PostError, lines, run_log

# bench figure, the prediction it is held to, the scale from the prediction's unit, the tolerance's key
COMPARED = (
    ("gain", "gain", 1.0, "preamp_gain"),
    ("noise_uv", "noise_uv", 1.0, "comparator_noise_uv"),
)
CURRENT_TOLERANCE = 0.05
# the AZ nodes must sit this close to VCM for the gain and noise to be those of the conversion state
HOLD_MV = 20.0


def tolerances(path=TOLERANCES):
    return preampbench.tolerances(path, COMPARED)


def predicted(corner, path=SIZING):
    try:
        corners = json.loads(pathlib.Path(path).read_text())["comparator"]["predicted"]["corners"]
    except FileNotFoundError:
        raise PostError(f"{path}: file not found") from None
    except (KeyError, TypeError, json.JSONDecodeError):
        raise PostError(f"{path}: no comparator.predicted.corners") from None
    if corner not in corners:
        raise PostError(f"{path}: no comparator prediction at corner {corner}")
    return corners[corner]


def usable(values, name):
    figure = values.get(name)
    if figure is None or not math.isfinite(figure) or figure == 0:
        raise PostError(f"the bench printed no usable {name}")
    return figure


def ratios(values, prediction, allowed):
    """abs(predicted - simulated) / (tolerance * abs(simulated)) of the gain, the noise and the supply current."""
    hold = values.get("hold_mv")
    if hold is None or not math.isfinite(hold):
        raise PostError("the bench printed no usable hold_mv")
    if abs(hold) > HOLD_MV:
        raise PostError(f"the latch input sits {hold:.3g} mV from VCM, beyond {HOLD_MV:g} mV")
    out = {}
    for name, key, scale, tolerance in COMPARED:
        figure = usable(values, name)
        out[f"{name}_ratio"] = abs(prediction[key] * scale - figure) / (allowed[tolerance] * abs(figure))
    current = usable(values, "current_ua")
    out["current_ratio"] = abs(prediction["supply_a"] * 1e6 - current) / (CURRENT_TOLERANCE * abs(current))
    return out


def run_from_environment(environment=os.environ):
    values, _ = run_log(environment, ("SIGNOFF_DIR", "SIGNOFF_CORNER"))
    return lines(ratios(values, predicted(environment["SIGNOFF_CORNER"]), tolerances()))
