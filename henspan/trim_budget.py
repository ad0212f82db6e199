# ==============================================================================
# trim_budget.py    Trim error budget from block runs at one corner
# ==============================================================================
"""Predict the worst trimmed Iq error of twenty samples at one corner.

One ngspice run of benches/model_trim.sp, without mismatch, gives the DAC's
codes, the replica ratio, the comparator's trip and the output array's
incremental resistance. The random ratio error comes from the kit's HBT area
mismatch.

The search keeps the greatest code at which CMP stays low, that is at which
the replica carries no more than ITRIM, so in trim mode the output current
ends up to one step below its target. In mission mode pa_dac adds half an LSB
(XMSH, on while trim_on is low), so the fused code rounds to the nearest
code. What the deck measures between the two modes at one code is the offset
that the quantization bound uses.

Two effects that ngspice does not simulate are estimated and printed beside
the budget: the heat that the replica and the output units exchange, and the
random neutralization error that the dummies' own area draws leave.
"""

import math
from pathlib import Path

import numpy as np
from scipy import stats

from henspan import MeasurementError
from henspan.mission import PINS, deck_text, environment, run_deck, values
from henspan.trim import REPLICA_RATIO, operating_points_failed

IQ_TARGET       = 18e-3
ITRIM           = IQ_TARGET / REPLICA_RATIO
CODES           = 32
OUTPUT_DEVICES  = 42        # 21 pair cells
REPLICA_DEVICES = 14        # 7 pair cells
DUMMIES         = 21        # neutralizing dummies a side, one a pair cell
AREA_SIGMA      = 0.10      # qarea = agauss(1, 0.1, 1), sg13g2_hbt_mod_mismatch.lib
SAMPLES         = 20
CONFIDENCE      = 0.95
GAP_LIMIT_MV    = 0.1
ROW_LIMIT_PCT   = 6.0
SPREAD          = (0.85, 1.25)        # the untrimmed spread that the trim is budgeted for
SWEEP           = (0.5, 1.8, 0.002)   # untrimmed factors swept, first, last and step, past the DAC's reach

# heat exchanged between units, which ngspice leaves out
UNIT_RTH        = 11.35e3   # K/W, npn13G2 Nx = 1, 3260 (4/Nx)^0.9
HEAT_PCT_PER_K  = 2.5       # Iq a kelvin of replica-to-output difference, so 0.4 K fills 1%
SILICON_K       = 148.0     # W/(m K) at 300 K, falling as T^-1.3
COLUMNS         = 28        # one pair cell a column, as layout/pa_out.py draws the array
REPLICA_COLUMNS = (1, 5, 9, 13, 18, 22, 26)
COLUMN_PITCH    = 6.51e-6
PAIR_SPAN       = 12.06e-6  # xqp to xqn, across the centre line

DECKS    = ["benches/dc_host.sp", "benches/dc_macro.sp", "benches/model_trim.sp"]
LEVELS   = ("dac_points", "dac_low", "dac_high", "mission_trim_on", "trim_on_end0", "trim_on_end31",
            "nearest_code", "held_trim_on", "held_gap_mv", "cmp_start", "trip_crossings")
CURRENTS = ("held_iq", "held_ie_out", "held_ie_rep", "itrim_trip", "trip_ie_rep")


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------

def check_range(currents, target):
    """The search can only reach the target if some pair of codes straddles it."""
    if not min(currents) <= target <= max(currents):
        raise MeasurementError(f"{1e3 * target:g} mA lies outside the DAC's range, "
                               f"{1e3 * min(currents):.3f} to {1e3 * max(currents):.3f} mA")


def nearest_code(currents, target):
    return min(range(len(currents)), key=lambda code: abs(currents[code] - target))


def nearest_step(currents, target):
    """Index k of the step from code k to k + 1 whose midpoint lies nearest the target."""
    return min(range(len(currents) - 1),
               key=lambda code: abs(0.5 * (currents[code] + currents[code + 1]) - target))


def dnl_max(currents, mean_step=None):
    """Greatest |DNL| over the steps of consecutive codes, in LSB of the mean step (by default theirs)."""
    if mean_step is None:
        mean_step = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not mean_step > 0:
        raise MeasurementError("the DAC's current does not rise from the first code to the last")
    return max(abs((high - low) / mean_step - 1) for low, high in zip(currents, currents[1:]))


def quantization_pct(steps_pct, offset_pct):
    """Worst |error| of the fused code, from the steps it may fall between.

    In trim mode the search leaves Iq up to one step under its target, and
    mission mode lifts it by the offset, so the error lies between
    offset - step and offset.
    """
    if not steps_pct or min(steps_pct) <= 0:
        raise MeasurementError("a DAC step near the target is not positive, so the search is not monotonic there")
    return max(max(abs(offset_pct), abs(step - offset_pct)) for step in steps_pct)


# ------------------------------------------------------------------------------
# Replica mismatch
# ------------------------------------------------------------------------------

def area_sensitivity(current_low, current_high, base_low, base_high, ballast, current, units=OUTPUT_DEVICES):
    """d(ln I)/d(ln area) of one unit: 1 - RE/Rtot.

    The kit's area factor scales the whole device, its series resistances
    with its Is, so a unit of area A acts as A devices in parallel behind
    the unit's own ballast. Its current then moves by (Rtot - RE)/Rtot of an
    area change, Rtot = dVB/dI the unit's incremental resistance from VB_OUT
    and RE its ballast.
    """
    if not (current_low > 0 and current_high > current_low and current > 0):
        raise MeasurementError("the output current does not rise through the codes of the sensitivity")
    if not ballast > 0:
        raise MeasurementError("the ballast drop of the output cell is not positive")
    total = (base_high - base_low) / ((current_high - current_low) / units)
    emitter = ballast / (current / units)
    if not 0 < emitter < total:
        raise MeasurementError(f"the ballast's {emitter:.1f} ohm is not a part of the unit's "
                               f"{total:.1f} ohm, so the sensitivity has no meaning")
    return 1 - emitter / total


def ratio_sigma_pct(slope, area_sigma=AREA_SIGMA, output=OUTPUT_DEVICES, replica=REPLICA_DEVICES):
    """Standard deviation of the replica ratio, each device with its own area draw."""
    return 100 * slope * area_sigma * math.sqrt(1 / output + 1 / replica)


def coverage_factor(samples=SAMPLES, confidence=CONFIDENCE):
    """k with (2 Phi(k) - 1)^samples = confidence: the largest |N(0,1)| of the samples stays under k."""
    return stats.norm.ppf(0.5 * (1 + confidence ** (1 / samples)))


# ------------------------------------------------------------------------------
# Heating and neutralization, estimated
# ------------------------------------------------------------------------------

def silicon_conductivity(temp_c):
    return SILICON_K * (300.0 / (273.15 + temp_c)) ** 1.3


def mutual_heating_k(receivers, sources, power, conductivity):
    """Mean temperature rise of the receivers' active units from the sources' other units.

    Each unit dissipating power is a point source on a silicon half-space,
    P / (2 pi k r) at distance r, which holds for spacings well under the
    die's thickness. A unit's own rise is left out, since ngspice models it.
    """
    def units(columns):
        return [(COLUMN_PITCH * column, side * PAIR_SPAN / 2) for column in columns for side in (1, -1)]

    heated = units(receivers)
    rise = 0.0
    for x, y in heated:
        for xs, ys in units(sources):
            distance = math.hypot(x - xs, y - ys)
            if distance > 0:
                rise += power / (2 * math.pi * conductivity * distance)
    return rise / len(heated)


def heating_figures(vce, temp_c, rth=UNIT_RTH):
    """Replica-to-output temperature difference during a search, and the output's cooling at DONE.

    During a search the replica runs at the output's current density and
    collector voltage, so every unit dissipates alike and heats itself by
    rth times its power, which ngspice models. It leaves out the heat from
    the other units. With the replica cells interleaved, replica and output
    units see nearly the same neighbours, so their difference is a small
    part of the mutual heating. When the replica turns off at DONE the output
    units lose its share and run cooler in mission mode than in the search
    that set the code. A warmer replica trips the search early and a cooler
    output draws less, and both leave Iq low.
    """
    power = IQ_TARGET / OUTPUT_DEVICES * vce
    conductivity = silicon_conductivity(temp_c)
    output = [column for column in range(COLUMNS) if column not in REPLICA_COLUMNS]
    at_output = mutual_heating_k(output, range(COLUMNS), power, conductivity)
    difference = mutual_heating_k(REPLICA_COLUMNS, range(COLUMNS), power, conductivity) - at_output
    cooling = mutual_heating_k(output, REPLICA_COLUMNS, power, conductivity)
    return {
        "unit_power_mw":       1e3 * power,
        "unit_self_heating_k": rth * power,
        "mutual_heating_k":    at_output,
        "replica_heating_k":   difference,
        "replica_heating_pct": -HEAT_PCT_PER_K * difference,
        "done_cooling_k":      cooling,
        "done_cooling_pct":    -HEAT_PCT_PER_K * cooling,
    }


def neutralization_sigma_pct(dummies=DUMMIES, area_sigma=AREA_SIGMA):
    """Random error of one side's neutralizing Cbc, each dummy with its own area draw.

    The kit's area factor scales the dummy's Cbc with its Is. The active
    units of the side draw their own factors as well, which this figure
    leaves out.
    """
    return 100 * area_sigma / math.sqrt(dummies)


# ------------------------------------------------------------------------------
# Sum
# ------------------------------------------------------------------------------

def systematic_pct(ratio_sys_pct, cmp_offset_pct):
    """Trimmed Iq error from the ratio and the trip.

    A replica that carries more than a third of the output trips the search
    early and leaves Iq low, and a trip above ITRIM leaves it high.
    """
    return 100 * ((1 + cmp_offset_pct / 100) / (1 + ratio_sys_pct / 100) - 1)


def predicted_error_pct(systematic, quantization, sigma, coverage):
    return abs(systematic) + quantization + coverage * sigma


def share_outside_pct(systematic, offset, step, sigma, limit=ROW_LIMIT_PCT, points=2001):
    """Share of dies (%) whose trimmed error passes limit.

    The fused code leaves the error anywhere from offset - step to offset
    (all in % of 18 mA) with equal likelihood, and the random ratio error is
    normal with standard deviation sigma, both about the systematic error.
    """
    if not (step > 0 and sigma > 0):
        raise MeasurementError("the step and the random error must both be positive")
    centre = systematic + np.linspace(offset - step, offset, points)
    return 100 * float(np.mean(stats.norm.sf((limit - centre) / sigma) + stats.norm.cdf((-limit - centre) / sigma)))


def searched_code(trim_currents, target):
    """The code the search keeps: the greatest whose trim-mode current stays at or under target."""
    below = [code for code, current in enumerate(trim_currents) if current <= target]
    return max(below) if below else 0


def untrimmed_sweep(iq, offset, systematic, factors):
    """Trimmed Iq error (%) of a die whose currents are factor times these, for each factor."""
    target = IQ_TARGET * (1 + systematic / 100)
    errors = []
    for factor in factors:
        code = searched_code([factor * (current - offset) for current in iq], target)
        errors.append(100 * (factor * iq[code] / IQ_TARGET - 1))
    return errors


def trim_range(factors, errors, limit):
    """Least and greatest untrimmed factor of the unbroken run around 1 whose |error| stays within limit."""
    inside = [abs(error) <= limit for error in errors]
    centre = min(range(len(factors)), key=lambda k: abs(factors[k] - 1))
    if not inside[centre]:
        raise MeasurementError(f"a die with no untrimmed error trims to {errors[centre]:.2f}%, "
                               f"outside {limit:.2f}%")
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(factors) - 1 and inside[high + 1]:
        high += 1
    return factors[low], factors[high]


def dac_curve(measured):
    """Iq at all 32 codes from the codes measured, straight between them.

    The DAC's INL is under 0.1 LSB at every corner (benches/design/dac_codes.sp),
    so codes away from the search's are interpolated to that accuracy.
    """
    codes = sorted(measured)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasurementError("the DAC's end codes 0 and 31 were not both measured")
    return list(np.interp(range(CODES), codes, [measured[code] for code in codes]))


def budget(raw, measured, base, ballast):
    """Figures from the deck's values.

    measured holds Iq at codes 0 and 31 and at the swept codes around the
    search's, and base and ballast hold VB_OUT and xu00's ballast drop at the
    swept codes.
    """
    swept = sorted(base)
    local = {code: measured[code] for code in swept}
    iq = dac_curve(measured)
    check_range(iq, IQ_TARGET)
    code = nearest_code(iq, IQ_TARGET)
    if code not in swept[1:-1] and not (code in swept and code in (0, CODES - 1)):
        raise MeasurementError(f"code {code} is nearest {1e3 * IQ_TARGET:g} mA, outside the codes swept "
                               f"around the search's ({swept[0]} to {swept[-1]})")
    if code != raw["nearest_code"]:
        raise MeasurementError(f"the deck held code {raw['nearest_code']:g} in trim mode, "
                               f"but code {code} is nearest {1e3 * IQ_TARGET:g} mA")
    if not (raw["held_ie_out"] > 0 and raw["held_ie_rep"] > 0 and raw["held_iq"] > 0):
        raise MeasurementError("a current of the trim-mode run is not positive")

    step = nearest_step(iq, IQ_TARGET)
    steps = [local[k + 1] - local[k] for k in (code - 1, code) if k in local and k + 1 in local]
    offset = local[code] - raw["held_iq"]
    mean_step = (iq[-1] - iq[0]) / (CODES - 1)

    # the trip error against the replica at the output's collector voltage,
    # which is where the ratio is taken
    alpha = raw["held_iq"] / raw["held_ie_out"]
    ratio_sys = 100 * (REPLICA_RATIO * raw["held_ie_rep"] / raw["held_ie_out"] - 1)
    cmp_offset = 100 * (alpha * raw["held_ie_rep"] - raw["itrim_trip"]) / ITRIM
    cmp_at_rep = 100 * (alpha * raw["trip_ie_rep"] - raw["itrim_trip"]) / ITRIM

    low, high = max(code - 1, swept[0]), min(code + 1, swept[-1])
    slope = area_sensitivity(local[low], local[high], base[low], base[high], ballast[code], local[code])
    sigma = ratio_sigma_pct(slope)
    coverage = coverage_factor()
    systematic = systematic_pct(ratio_sys, cmp_offset)
    quantization = quantization_pct([100 * s / IQ_TARGET for s in steps], 100 * offset / IQ_TARGET)

    # a die whose whole DAC curve is scaled, without random error: the factors
    # that still trim within the row's limit, and the worst error over the
    # spread that the trim is budgeted for
    factors = [SWEEP[0] + k * SWEEP[2] for k in range(int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1)]
    errors = untrimmed_sweep(iq, offset, systematic, factors)
    spread = [error for factor, error in zip(factors, errors) if SPREAD[0] <= factor <= SPREAD[1]]
    low, high = trim_range(factors, errors, ROW_LIMIT_PCT)

    return {
        "dac_lsb_pct":         100 * (iq[step + 1] - iq[step]) / IQ_TARGET,
        "dac_dnl_lsb":         dnl_max([local[k] for k in swept], mean_step),
        "ratio_sys_pct":       ratio_sys,
        "cmp_offset_pct":      cmp_offset,
        "ratio_sigma_pct":     sigma,
        "iq_err_pred_pct":     predicted_error_pct(systematic, quantization, sigma, coverage),
        "nearest_code":        float(code),
        "iq_nearest_ma":       1e3 * iq[code],
        "search_offset_lsb":   offset / mean_step,
        "quantization_pct":    quantization,
        "systematic_pct":      systematic,
        "cmp_trip_at_rep_pct": cmp_at_rep,
        "area_sensitivity":    slope,
        "coverage_k":          coverage,
        "spread_err_max_pct":  max(abs(error) for error in spread),
        "share_outside_pct":   share_outside_pct(systematic, 100 * offset / IQ_TARGET,
                                                 100 * float(np.mean(steps)) / IQ_TARGET, sigma),
        "trim_range_low":      low,
        "trim_range_high":     high,
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def check_levels(raw, vdd):
    low, high = raw["dac_low"], raw["dac_high"]
    if not (low == int(low) and high == int(high) and 0 <= low < high <= CODES - 1
            and raw["dac_points"] == high - low + 1):
        raise MeasurementError(f"the code runs gave {raw['dac_points']:g} points for codes {low:g} to {high:g}")
    if not max(raw["mission_trim_on"], raw["trim_on_end0"], raw["trim_on_end31"]) < 0.1 * vdd:
        raise MeasurementError("trim_on was not low at every mission-mode code")
    if not raw["held_trim_on"] > 0.9 * vdd:
        raise MeasurementError("trim_on did not follow TSTART in the trim-mode run")
    if not abs(raw["held_gap_mv"]) <= GAP_LIMIT_MV:
        raise MeasurementError(f"ITRIM sat {raw['held_gap_mv']:.3f} mV from the output collectors while held")
    if not raw["cmp_start"] < 0.5 * vdd:
        raise MeasurementError("CMP was already high with ITRIM at the hold, so the sweep missed the trip")
    if raw["trip_crossings"] != 1:
        raise MeasurementError(f"CMP crossed VDD/2 {raw['trip_crossings']:g} times in the sweep of ITRIM, not once")


def trim_budget(root, folder, code):
    """The budget at the corner, around the code that the search found."""
    root, folder = Path(root), Path(folder)
    text = run_deck(folder, "model_trim", deck_text("trim error budget", root, root / PINS, DECKS, [("code", code)]))
    log = folder / "model_trim.log"
    if operating_points_failed(text):
        raise MeasurementError(f"an operating point of the budget run failed; see {log}")

    vdd = float(environment("SIGNOFF_VDD"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    levels = values(text, LEVELS, log.name)
    check_levels(levels, vdd)
    raw = levels | values(text, CURRENTS, log.name)
    swept = range(int(raw["dac_low"]), int(raw["dac_high"]) + 1)
    found = values(text, [f"{name}_code{k}" for name in ("iq", "vb", "ve") for k in swept]
                   + ["iq_end0", "iq_end31"], log.name)
    measured = {k: found[f"iq_code{k}"] for k in swept} | {0: found["iq_end0"], CODES - 1: found["iq_end31"]}
    base = {k: found[f"vb_code{k}"] for k in swept}
    ballast = {k: found[f"ve_code{k}"] for k in swept}
    figures = budget(raw, measured, base, ballast)
    vce = vdd - ballast[int(figures["nearest_code"])]
    return figures | heating_figures(vce, temp_c) | {"neutralization_sigma_pct": neutralization_sigma_pct()}
