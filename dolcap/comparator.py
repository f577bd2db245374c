import math

BOLTZMANN = 1.380649e-23

# figures that sar_latch must meet when it is sized; the preamplifiers' gain is set against them
LATCH = {
    "offset_sigma_mv": 5.0,      # input-referred offset of the latch, one sigma
    "kick_mv": 10.0,             # peak differential kick at the latch input while it regenerates
}

# shares of each specification row that the preamplifiers may take
SHARES = {
    "offset_latch": 0.5,         # latch offset over both gains, of the 0.5 LSB offset row
    "offset_switches": 0.3,      # AZ switch charge over the AZ capacitor and the first gain
    "kickback_latch": 0.6,       # latch kick over both gains, of the 0.25 LSB row
    "power": 0.6,                # of the power left after the DAC, for both preamplifiers
    "decision": 0.5,             # of a bit cycle, for the chain to resolve 0.5 LSB
    "latch": 0.1,                # of a bit cycle, for the latch to resolve its smallest input
}

OFFSET_LSB = 0.5
KICKBACK_LSB = 0.25
POWER_UW = 1.5
ENOB_MIN = 9.5
ENOB_MARGIN = 1.5                # noise alone must leave this much above ENOB_MIN
SIGMAS = 3.5                     # every one of 50 samples: 0.9995 each, 0.98 for all
SAMPLE_DBFS = -0.5
AZ_SWITCH = {"w": 0.42, "l": 0.5, "mismatch": 0.1}
THERMAL_GAMMA = 1.0              # thermal noise factor of a channel, above both the weak and strong limits
DECISION_SWING_V = 1.0           # largest differential output a stage recovers from


class BudgetError(ValueError):
    pass


def lsb(vdd):
    return vdd / 4096


def budgets(corners, timing, dac_power_nw, ktc_uv):
    """Each preamplifier budget, at the corner where it is tightest, with the share that sets it."""
    if not corners:
        raise BudgetError("no corners to set the budgets at")
    low = min(corner["vdd"] for corner in corners)
    small = lsb(low) * 1e3

    # gain: the latch's offset and kick divided by both preamplifiers
    offset_share = SHARES["offset_latch"] * OFFSET_LSB * small
    kick_share = SHARES["kickback_latch"] * KICKBACK_LSB * small
    chain = max(SIGMAS * LATCH["offset_sigma_mv"] / offset_share, LATCH["kick_mv"] / kick_share)
    gain = math.sqrt(chain)

    # bandwidth: a stage leaving its largest swing must reach half of 0.5 LSB times its gain in the time share
    window = SHARES["decision"] * timing["bit_cycle_us"] * 1e-6
    signal = gain * 0.5 * small * 1e-3
    constants = math.log(2 * DECISION_SWING_V / signal)
    bandwidth = constants / (2 * math.pi * window)

    # noise: quantisation, kT/C and the comparator within the ENOB target with margin
    enob = ENOB_MIN + ENOB_MARGIN
    amplitude = low / 2 * 10 ** (SAMPLE_DBFS / 20)
    total = amplitude / math.sqrt(2) / 10 ** ((6.02 * enob + 1.76) / 20)
    quantisation = small * 1e-3 / math.sqrt(12)
    left = total ** 2 - quantisation ** 2 - (ktc_uv * 1e-6) ** 2
    if left <= 0:
        raise BudgetError(f"noise: quantisation and kT/C alone miss ENOB {enob}")
    noise = math.sqrt(left)

    # current: the power left after the DAC, the preamplifiers on during AZ and conversion only
    phases = timing["phases_us"]
    on = (phases["az2"][1] - phases["az1"][0]) + (phases["conversion"][1] - phases["conversion"][0])
    duty = on / timing["period_us"]
    typical = [corner["vdd"] for corner in corners if corner["name"] == "tt"]
    if not typical:
        raise BudgetError("no tt corner for the power budget")
    power = (POWER_UW - dac_power_nw * 1e-3) * SHARES["power"]
    current = power * 1e-6 / (2 * typical[0] * duty)

    # AZ capacitor: the switch charge mismatch over the first gain within its offset share
    switch_share = SHARES["offset_switches"] * OFFSET_LSB * small * 1e-3
    return {
        "gain_min": gain,
        "bandwidth_min_hz": bandwidth,
        "noise_max_v": noise,
        "current_max_a": current,
        "switch_offset_max_v": switch_share,
        "duty": duty,
        "low_vdd": low,
        "why": {
            "gain_min": ("offset" if SIGMAS * LATCH["offset_sigma_mv"] / offset_share
                         >= LATCH["kick_mv"] / kick_share else "kickback"),
            "bandwidth_min_hz": f"{constants:.2f} time constants in {window * 1e6:g} us",
            "noise_max_v": f"ENOB {enob} from noise alone",
            "current_max_a": f"{SHARES['power']} of the power after the DAC at duty {duty:.3f}",
        },
        "latch": LATCH,
        "shares": SHARES,
    }


def switch_charge(cox_f_um2, vdd, vcm):
    """Charge mismatch (C) of an AZ switch as it opens: its channel charge times the stated mismatch."""
    overdrive = max(vdd - vcm - 0.8, 0.1)
    return AZ_SWITCH["mismatch"] * cox_f_um2 * AZ_SWITCH["w"] * AZ_SWITCH["l"] * overdrive


def thermal(gm, temp_c):
    """Input-referred thermal noise density (V^2/Hz) of one device."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * THERMAL_GAMMA / gm
