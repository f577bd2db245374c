import json
import math
import os
import pathlib
import resource
import subprocess
import time

import numpy as np

from dolcap import chainsizing, flicker, gmid, optimise, switchtables
from dolcap.switchtables import TableError

OUT = "designs/sar_core/preamp_benchmark.json"
COMMAND = "dolcap benchmark preamp"


class NgspiceModel:
    """Device figures from an ngspice sweep of the very device at every call, for the benchmark."""

    def __init__(self, corners, folder="build/benchmark", pdk_root=None, pdk=None):
        self.library = gmid.library(pdk_root, pdk)
        self.corners = corners
        self.folder = pathlib.Path(folder)
        self.runs = 0
        self.cache = {}

    def deck(self, corner, requests):
        return gmid.sweep_deck(corner, self.library, requests, f"benchmark sweep at {corner['name']}")

    def sweep(self, corner, requests):
        """DC sweeps of every requested device at VDS = VDD/2; a miss runs every corner at once, one
        ngspice a corner in its own folder, because the search asks for the same devices at each."""
        requests = tuple((kind, round(w, 9), l, *[round(vsb, 3) for vsb in rest]) for kind, w, l, *rest in requests)
        if (corner["name"], requests) in self.cache:
            return self.cache[(corner["name"], requests)]
        jobs = []
        for each in self.corners:
            run = self.folder / each["name"]
            run.mkdir(parents=True, exist_ok=True)
            text, names = self.deck(each, requests)
            (run / "sweep.sp").write_text(text)
            (run / "sweep.txt").unlink(missing_ok=True)
            jobs.append((each, run, names, subprocess.Popen(["ngspice", "-b", "sweep.sp"], cwd=run, text=True,
                                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)))
        for each, run, names, process in jobs:
            output, _ = process.communicate(timeout=600)
            self.runs += 1
            if process.returncode or not (run / "sweep.txt").exists():
                raise TableError(f"{run / 'sweep.sp'}: ngspice exit {process.returncode}")
            columns = gmid.parse(output, (run / "sweep.txt").read_text(), names, each, run / "sweep.sp")
            self.cache[(each["name"], requests)] = self.curves(each, requests, columns)
        return self.cache[(corner["name"], requests)]

    def curves(self, corner, requests, columns):
        count = gmid.steps(corner)
        curves = []
        for index, (kind, w, l, *_) in enumerate(requests, start=1):
            series = {quantity: np.abs(np.array(columns[gmid.vector(kind, index, quantity).lower()]))
                      for quantity in gmid.QUANTITIES}
            gate = series["cgg"] + series["cgso"] + series["cgdo"] + series["cgbo"]
            current = series["id"]
            start = int(np.argmax(current > current.max() * 1e-9))
            curves.append({"log_id": np.log(current[start:]), "gm": series["gm"][start:], "gds": series["gds"][start:],
                           "cgg": gate[start:], "cgd": series["cgdo"][start:] + series["cgd"][start:],
                           "vgs": np.linspace(0, corner["vdd"], count + 1)[start:]})
        return curves

    def devices(self, corner, requests):
        curves = self.sweep(corner, [(kind, w, l, *rest) for kind, w, l, _, *rest in requests])
        out = []
        for (kind, w, l, current, *_), curve in zip(requests, curves):
            level = math.log(current)
            if not curve["log_id"][0] <= level <= curve["log_id"][-1]:
                raise optimise.OptimiseError(f"{kind} W = {w:.3g} L = {l:g} at {corner['name']}: {current:.3g} A "
                                             "is outside the sweep")
            out.append({name: float(np.interp(level, curve["log_id"], curve[name]))
                        for name in ("gm", "gds", "cgg", "cgd", "vgs")})
        return out

    def flicker(self, corner, kind, w, l, current):
        """The 1/f law from the flicker table, as the tables' search reads it: .noise is not run in the loop."""
        if not hasattr(self, "flicker_table"):
            self.flicker_table = flicker.read()
        try:
            return flicker.coefficient(self.flicker_table, {each: gmid.bins(each) for each in gmid.KINDS}, corner,
                                       kind, w, l, current)
        except TableError as error:
            raise optimise.OptimiseError(str(error)) from None

    def cox(self, corner):
        curve = self.sweep(corner, [("nfet", 1.0, 8.0)])[0]
        return float(curve["cgg"][-1] / 8.0)

    def width_at(self, corner, kind, l, gm_id, current):
        """Narrowest finger on the grid whose gm/ID, swept at its own width, reaches gm_id. Every width asked
        for is rounded up to the grid, so that the sweeps are reused."""
        def on_grid(w):
            return math.ceil(round(w / gmid.GRID, 6)) * gmid.GRID

        def reaches(w):
            try:
                return self.devices(corner, [(kind, on_grid(w), l, current)])[0]["gm"] / current >= gm_id
            except optimise.OptimiseError:
                # a current past the strong end of the sweep is far below any gm/ID target
                if math.log(current) > self.sweep(corner, [(kind, on_grid(w), l)])[0]["log_id"][-1]:
                    return False
                raise

        found = optimise.narrowest(gmid.bins(kind, self.library), reaches, gmid.GRID)
        if found is None:
            raise optimise.OptimiseError(f"{kind} L = {l:g} um at {corner['name']}: gm/ID stays under {gm_id:g} /V "
                                         f"at {current:.3g} A up to W = {gmid.SEARCHED[1]:g} um")
        return on_grid(found)


def run(sizing_path="designs/sar_core/sizing.json", out=OUT, folder="build/benchmark"):
    """The chain's search at its chosen lengths and laws, once on the tables and once on ngspice."""
    sizing = json.loads(pathlib.Path(sizing_path).read_text())
    chosen = sizing["comparator"]["minimum"]
    lengths, law = chosen["lengths"], chosen["law"]
    corners = switchtables.corners()
    budgets = sizing["comparator"]["budgets"]
    network = sizing["preamp"]["network"]["design"]
    mim = sizing["kit"]["mim_ca"]["value"]
    tables = optimise.TableModel(gmid.read_all(), flicker_table=flicker.read())

    began = time.perf_counter()
    fast = chainsizing.search(tables, corners, budgets, lengths, mim, law, network=network, step=optimise.NGSPICE_STEP)
    table_seconds = time.perf_counter() - began

    model = NgspiceModel(corners, folder)
    began = time.perf_counter()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    slow = chainsizing.search(model, corners, budgets, lengths, mim, law, network=network, step=optimise.NGSPICE_STEP)
    ngspice_seconds = time.perf_counter() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (after.ru_utime - children.ru_utime) + (after.ru_stime - children.ru_stime)

    result = {
        "generator": COMMAND,
        "lengths_um": lengths,
        "network": network,
        "step_log10": optimise.NGSPICE_STEP,
        "tables": {"seconds": table_seconds, "evaluations": fast["evaluations"], "area_um2": fast["area_um2"],
                   "feasible": fast["feasible"], "values": fast["values"]},
        "ngspice": {"seconds": ngspice_seconds, "evaluations": slow["evaluations"], "ngspice_runs": model.runs,
                    "ngspice_cpu_seconds": cpu_seconds,
                    "area_um2": slow["area_um2"], "feasible": slow["feasible"], "values": slow["values"]},
        "speedup": ngspice_seconds / table_seconds,
        "area_difference_pct": (fast["area_um2"] / slow["area_um2"] - 1) * 100,
        "machine_cores": os.cpu_count(),
    }
    pathlib.Path(out).write_text(json.dumps(result, indent=2) + "\n")
    return result
