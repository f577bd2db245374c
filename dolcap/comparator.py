import math

BOLTZMANN = 1.380649e-23

# the latch's offset at the chain's first pass, before the minimum sets its target
LATCH = {"offset_sigma_mv": 5.0}

# shares of each specification row that the comparator's chain may take
SHARES = {
    "offset": 0.8,               # the latch's 3.5 sigma and the AZ switches' charge over the chain, of 0.5 LSB
    "kickback_latch": 0.6,       # latch kick over the chain's gain, of the 0.25 LSB row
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
    """The chain's budgets at XC, each with the share of its row that sets it."""
    if not corners:
        raise BudgetError("no corners to set the budgets at")
    low = min(corner["vdd"] for corner in corners)
    small = lsb(low)

    # noise: quantisation, kT/C and the comparator within the ENOB target with margin
    enob = ENOB_MIN + ENOB_MARGIN
    amplitude = low / 2 * 10 ** (SAMPLE_DBFS / 20)
    total = amplitude / math.sqrt(2) / 10 ** ((6.02 * enob + 1.76) / 20)
    quantisation = small / math.sqrt(12)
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

    window = SHARES["decision"] * timing["bit_cycle_us"] * 1e-6
    return {
        "offset_max_lsb": SHARES["offset"] * OFFSET_LSB,
        "kick_max_lsb": SHARES["kickback_latch"] * KICKBACK_LSB,
        "noise_max_v": noise,
        "current_max_a": current,
        "settle_max_s": window,
        "duty": duty,
        "low_vdd": low,
        "why": {
            "offset_max_lsb": f"{SHARES['offset']} of the {OFFSET_LSB} LSB offset row, at {SIGMAS} sigma of the latch",
            "kick_max_lsb": f"{SHARES['kickback_latch']} of the {KICKBACK_LSB} LSB kickback_latch row",
            "noise_max_v": f"ENOB {enob} from noise alone",
            "current_max_a": f"{SHARES['power']} of the power after the DAC at duty {duty:.3f}",
            "settle_max_s": f"{SHARES['decision']} of a bit cycle, 0.5 LSB resolved from a {DECISION_SWING_V:g} V swing",
        },
        "shares": SHARES,
    }


def switch_charge(cox_f_um2, vdd, vcm):
    """Charge mismatch (C) of an AZ switch as it opens: its channel charge times the stated mismatch."""
    overdrive = max(vdd - vcm - 0.8, 0.1)
    return AZ_SWITCH["mismatch"] * cox_f_um2 * AZ_SWITCH["w"] * AZ_SWITCH["l"] * overdrive


def thermal(gm, temp_c):
    """Input-referred thermal noise density (V^2/Hz) of one device."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * THERMAL_GAMMA / gm
