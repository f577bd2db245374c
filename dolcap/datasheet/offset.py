import math
import pathlib
import statistics

from dolcap import switchtables
from dolcap.datasheet.common import (DatasheetError, entries, named_signoff, named_sizing, numbers, paragraph,
                                     read_limits, read_log, read_report, read_sizing, report_figure, spec_bound,
                                     spec_items, table, value)

SAMPLES = 50
FIGURE = "doc/figures/offset.png"
# what each run of the two benches prints, measured or flagged
MEASURED = ("offset_lsb", "signed_lsb", "low_lsb", "high_lsb", "interval_lsb", "beyond_span")
DECISIONS = ("found_lsb", "first_lsb", "twelfth_lsb", "history_lsb", "power_nw", "power_ratio")
BIN_LSB = 0.025


def read_sample(path):
    """One run of the offset bench: its signed offset and the search's last interval, or a flagged bound."""
    flagged = read_log(path, ("beyond_span", "offset_lsb"))
    if value(flagged, "beyond_span") not in (0.0, 1.0):
        raise DatasheetError(f"{path}: beyond_span is {flagged['beyond_span'][-1]}, not 0 or 1")
    if value(flagged, "beyond_span") == 1.0:
        return {"beyond": True, "offset_lsb": value(flagged, "offset_lsb")}
    printed = read_log(path, MEASURED)
    sample = {name: value(printed, name) for name in MEASURED}
    if not sample["low_lsb"] <= sample["signed_lsb"] <= sample["high_lsb"]:
        raise DatasheetError(f"{path}: signed_lsb {sample['signed_lsb']} lies outside its interval")
    if not math.isclose(sample["offset_lsb"], abs(sample["signed_lsb"]), rel_tol=1e-5, abs_tol=1e-9):
        raise DatasheetError(f"{path}: offset_lsb {sample['offset_lsb']} is not abs(signed_lsb)")
    return {"beyond": False, **sample}


def read_samples(folder, count=SAMPLES, corner="tt"):
    """Every sample of the offset row, numbered as signoff numbers their run folders."""
    folder = pathlib.Path(folder)
    return {number: read_sample(folder / f"{corner}_sample_{number}" / "run.log") for number in range(1, count + 1)}


def worst_sample(samples):
    """The sample with the largest offset; a bound beyond the span counts as its bound."""
    if not samples:
        raise DatasheetError("no offset samples")
    number = max(samples, key=lambda key: samples[key]["offset_lsb"])
    return number, samples[number]["offset_lsb"]


def histogram(values, width=BIN_LSB):
    """Counts in bins of width, each bin named by its lower edge, from the lowest value's bin to the highest's."""
    if not values:
        raise DatasheetError("no values to bin")
    low, high = math.floor(min(values) / width), math.floor(max(values) / width)
    counts = {index: 0 for index in range(low, high + 1)}
    for entry in values:
        counts[math.floor(entry / width)] += 1
    return [(index * width, count) for index, count in counts.items()]


def plot(signed, path=FIGURE, width=BIN_LSB, caption=""):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    bins = histogram(signed, width)
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.bar([edge + width / 2 for edge, _ in bins], [count for _, count in bins], width=width * 0.9,
             color="tab:blue")
    axes.set_xlabel("residual offset at XC (LSB at 3.3 V)")
    axes.set_ylabel("samples")
    axes.set_title(caption, fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return path


def offset_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", config="signoff/sar_core.toml",
                   figure=FIGURE):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    limits = read_limits(config)
    corners = [corner["name"] for corner in switchtables.corners(switchtables.LIMITS)]
    where = f"{sizing_path}: comparator"
    predicted, power = entries(sizing.get("comparator"), ("offset_sigma_tt", "power_tt"), where)
    numbers(predicted, ("latch_lsb", "switches_lsb", "sigma_lsb", "switch_pair_mv", "stage_gain"),
            f"{where}.offset_sigma_tt")
    numbers(power, ("preamplifiers_nw", "reference_nw", "latch_nw", "total_nw", "limit_nw"), f"{where}.power_tt")
    dac_nw = sizing["predicted"]["dac_power_nw"]
    items = spec_items(report)
    for row in ("offset", "offset_sigma", "decisions", "comparator_power"):
        if row not in items:
            raise DatasheetError(f"{report_path}: no spec row {row}")

    # the offset row's samples
    samples = read_samples(pathlib.Path(runs) / "comparator")
    number, worst = worst_sample(samples)
    reported = report_figure(report, report_path, "spec.offset")
    if not math.isclose(reported, worst, rel_tol=1e-5):
        raise DatasheetError(f"{report_path}: figure spec.offset is {reported}, the samples' worst {worst}")
    beyond = [key for key, sample in samples.items() if sample["beyond"]]
    if beyond:
        raise DatasheetError(f"{runs}/comparator: samples {beyond} lie beyond the span; no sigma to state")
    signed = [samples[key]["signed_lsb"] for key in sorted(samples)]
    sigma = statistics.stdev(signed)
    reported_sigma = report_figure(report, report_path, "spec.offset_sigma")
    if not math.isclose(reported_sigma, sigma, rel_tol=1e-4):
        raise DatasheetError(f"{report_path}: figure spec.offset_sigma is {reported_sigma}, the samples give {sigma}")
    widest = max(samples[key]["interval_lsb"] for key in samples)
    mean = statistics.fmean(signed)
    row_max = spec_bound(limits, config, "offset", "max")
    plot(signed, figure, caption=f"{len(signed)} mismatch samples at tt, bins of {BIN_LSB:g} LSB")

    # the decisions bench at every corner
    decided = {}
    for name in corners:
        printed = read_log(pathlib.Path(runs) / "decisions" / name / "run.log", DECISIONS)
        decided[name] = {key: value(printed, key) for key in DECISIONS}
    worst_corner = max(decided, key=lambda name: decided[name]["history_lsb"])
    reported_history = report_figure(report, report_path, "spec.decisions")
    if not math.isclose(reported_history, decided[worst_corner]["history_lsb"], rel_tol=1e-5):
        raise DatasheetError(f"{report_path}: figure spec.decisions is {reported_history}, the logs' worst "
                             f"{decided[worst_corner]['history_lsb']}")
    reported_power = report_figure(report, report_path, "spec.comparator_power")
    if not math.isclose(reported_power, decided["tt"]["power_ratio"], rel_tol=1e-5):
        raise DatasheetError(f"{report_path}: figure spec.comparator_power is {reported_power}, the tt log "
                             f"{decided['tt']['power_ratio']}")
    history_max = spec_bound(limits, config, "decisions", "max")
    simulated_nw = decided["tt"]["power_nw"]
    run = named_signoff(report, "the drawn sar_comparator and sar_switches")
    sizing_run = named_sizing(sizing_path)

    return [
        "Offset after auto-zero",
        "~~~~~~~~~~~~~~~~~~~~~~",
        "",
        paragraph("The offset bench (benches/sar_core/offset.sp) runs one conversion of the extracted "
                  "sar_comparator behind the extracted sar_switches, at the phases of sizing.json from az1 on. X "
                  "carries 2.52 pF of kit MIM in place of the DAC, whose bottom plate the bench drives. VIN sits at "
                  "0.1 VDD, so that X is held far from VCM through az1 and az2 while the comparator's own gate holds "
                  "XC at VCM, and the isolation gate joins X to XC at CONV as in a conversion. The twelve decisions "
                  "are a successive approximation on the comparator's own decisions over 32 LSB either side of VCM: "
                  "each trial is set on X at the start of its bit cycle, X is read 20 ns before LATCH fires, and the "
                  "threshold is the midpoint of the last X decided high and the last decided low, an interval of "
                  "64 / 2^12 = 0.016 LSB. An interval wider than 0.02 LSB voids the run. A comparator that decides "
                  "one way over the whole span prints the span, 32 LSB, as a bound of its offset, with "
                  "beyond_span = 1, which fails the row. The decks step at 10 ns at most: in ``signoff sim`` runs "
                  "of the offset bench at tt on 2026-12-25, 5 ns steps agreed with 10 ns to 0.001 LSB, while 20 ns "
                  "steps, on an earlier search of 17 decisions over 1024 LSB, moved the threshold by 0.7 LSB."),
        table(["figure", "predicted", "simulated", "limit", "unit"], [
            ["worst of the 50 samples (sample " + str(number) + ")", "", f"{worst:.3f}", f"at most {row_max:g}",
             "LSB"],
            ["mean of the signed offsets", "", f"{mean:+.3f}", "", "LSB"],
            ["sigma of the signed offsets", f"{predicted['sigma_lsb']:.4f}", f"{sigma:.4f}",
             f"{spec_bound(limits, config, 'offset_sigma', 'min'):g} to "
             f"{spec_bound(limits, config, 'offset_sigma', 'max'):g}", "LSB"],
            ["widest interval of a search", "", f"{widest:.4f}", "at most 0.02", "LSB"],
        ]),
        paragraph(f"The predicted sigma is the latch's {predicted['latch_lsb']:.4f} LSB, its offset over the chain's "
                  f"gain at tt, and {predicted['switches_lsb']:.4f} LSB of the AZ switches, half the channel charge "
                  f"of each 0.42 by 0.5 um switch moving with a pair's threshold mismatch of "
                  f"{predicted['switch_pair_mv']:.1f} mV (tables/mismatch.json) over C_AZ and the stage gain of "
                  f"{predicted['stage_gain']:.2f}, from {sizing_run}. The offset_sigma row holds the simulated sigma "
                  "to the prediction within the locked 40 % of offset_sigma_lsb. Run: "
                  f"{run}."),
        f".. figure:: {pathlib.Path(figure).relative_to('doc')}",
        "",
        paragraph(f"Signed residual offset of the {len(signed)} samples of the offset row, written by "
                  f"``dolcap datasheet sar`` from the run above.", "   "),
        "Decisions in a row",
        "~~~~~~~~~~~~~~~~~~",
        "",
        paragraph("A charge that the latch leaves on a floating AZ node would move the threshold within a "
                  "conversion. benches/sar_core/decisions.sp runs seven conversions in a row at each corner, "
                  "without mismatch. The first finds the threshold as the offset bench does. The next six halve two "
                  "intervals of 0.25 LSB either side of it at once, one at the first decision and one at the "
                  "twelfth, while decisions 2 to 11 alternate as the code 1010... does, from 683 LSB down to "
                  "1.3 LSB either side of the threshold. The row decisions holds the difference of the two "
                  f"thresholds to {history_max:g} LSB, what the offset budget leaves of the offset row's 0.5 LSB."),
        table(["corner", "threshold searched (LSB)", "first decision (LSB)", "twelfth decision (LSB)",
               "difference (LSB)"],
              [[name, f"{decided[name]['found_lsb']:+.4f}", f"{decided[name]['first_lsb']:+.4f}",
                f"{decided[name]['twelfth_lsb']:+.4f}", f"{decided[name]['history_lsb']:.4f}"] for name in corners]),
        paragraph(f"The largest difference is {decided[worst_corner]['history_lsb']:.4f} LSB at {worst_corner}. "
                  f"Run: {run}."),
        "Power",
        "~~~~~",
        "",
        paragraph("The decisions bench also reads the comparator's supply current, with IBIAS drawn from the same "
                  "supply, over the first conversion's az1, az2 and bit cycles, and its current with the tails off "
                  "before the next az1; the power over a 500 us period takes the first for 130.1 us and the "
                  "second for the rest. The row comparator_power holds it to the sizing's prediction within the "
                  "locked 20 % of power_uw, at tt."),
        table(["part", "predicted (nW)", "simulated (nW)"], [
            ["preamplifiers while their tails are on", f"{power['preamplifiers_nw']:.0f}", ""],
            ["IBIAS, all the time", f"{power['reference_nw']:.0f}", ""],
            ["latch, twelve decisions", f"{power['latch_nw']:.0f}", ""],
            ["sar_comparator", f"{power['total_nw']:.0f}", f"{simulated_nw:.0f}"],
            ["sar_dac, from the sizing", f"{dac_nw:.1f}", ""],
            ["sar_comparator and sar_dac", f"{power['total_nw'] + dac_nw:.0f}", f"{simulated_nw + dac_nw:.0f}"],
        ]),
        paragraph(f"With the DAC's predicted power the two come to {simulated_nw + dac_nw:.0f} nW against the "
                  f"power row's {power['limit_nw']:.0f} nW; the power bench of the assembled core is not built yet. "
                  f"Predicted from {sizing_run}; simulated in {run}."),
    ]
