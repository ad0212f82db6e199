# ==============================================================================
# pa_post.py    Figures of the pa power sweep
# ==============================================================================
"""Print the pa bench's figures from its wrdata file.

    python3 -m henspan.pa_post DIR

The bench runs one transient in which the input amplitude is stepped in time,
and DIR (default $SIGNOFF_DIR) holds pa_steps.txt and pa_sweep.txt. The file
pa_steps.txt has one item a line, and # starts a comment:

    frequency  52e9          tone frequency (Hz)
    periods    8             whole periods in every step's measurement window
    source     100           resistance that the EMF drives through (ohm)
    load       50            resistance at RFOUT (ohm)
    step 1 -20 0.0894 5e-10  K, available input power (dBm), EMF amplitude (V),
                             end of the step's window (s)

Every key but step appears once, and step appears once for each step, two or
more, in time order. The window of a step is the given number of whole periods
that ends at the step's end time. Every window must lie inside the transient
written to pa_sweep.txt, and must not overlap the one before it by more than a
thousandth of a period. An end past the data by less than a thousandth of a
period is taken at the data's end. The power given must be the available power
of the EMF behind the source resistance, E^2/(8 R), within 0.05 dB. For a
differential drive E is the differential EMF and R the whole source resistance
between RFIN_P and RFIN_N. A deck can write the file with echo, for example
echo "step $&k $&pin $&emf $&tend" >> pa_steps.txt.

Note that echo prints six significant digits. Late in a long transient that
can move a window end by a large part of a period, so the end should be a time
that six digits hold, or lie some periods before the amplitude changes.

The drive must keep one phase through the sweep and change its amplitude only,
because the output phase of every window is read against the transient's time
origin. The sweep is written once by

    wrdata pa_sweep.txt v(rfout) v(vcc_pin) i(vvcc) v(vdd_pin) i(vvdd)

with no time step inside a window longer than a twentieth of a period. VVCC and
VVDD are placed with + towards the macro, so the current into each supply pin
is -i(vvcc) or -i(vvdd). Input power is the available power and PAE counts both
supplies. AM-PM is the output phase against the lowest step's, interpolated
at 1 dB compression between the same two steps, and in the same proportion,
as P1dB.

The figures are printed as "name = value" only once every one is computed. Any
fault in the input gives a message on stderr and a non-zero exit. A sweep that
never compresses by 1 dB prints no p1db_dbm and no ampm_deg and says so on
stderr.
"""

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from henspan import MeasurementError
from henspan.post import finite, run
from henspan.power import available_power, dbm, load_power, mean_power, sweep_summary, tone, watts
from henspan.settings import read_settings, whole_periods
from henspan.wrdata import read_wrdata

STEPS_FILE             = "pa_steps.txt"
SWEEP_FILE             = "pa_sweep.txt"
SETTINGS               = ("frequency", "periods", "source", "load")
VECTORS                = ("v(rfout)", "v(vcc_pin)", "i(vvcc)", "v(vdd_pin)", "i(vvdd)")
SUPPLY_CURRENT_SIGN    = -1       # current into the supply pin per unit of i(vvcc), i(vvdd)
POWER_TOLERANCE_DB     = 0.05     # given input power against E^2/(8 R)
WINDOW_TOLERANCE       = 1e-3     # periods, a window end past the data or into the last window
POINTS_PER_PERIOD      = 20       # least, inside every window
SUPPLY_POWER_FLOOR     = -1e-6    # W, below this a supply is taken as wrongly signed


# ------------------------------------------------------------------------------
# Steps file
# ------------------------------------------------------------------------------

class Step(NamedTuple):
    number:     int
    input_dbm:  float
    emf:        float               # V, amplitude
    end:        float               # s, end of the measurement window


def read_steps(directory):
    """Settings and steps, in file order."""
    path = Path(directory) / STEPS_FILE
    settings, rows = read_settings(path, SETTINGS, row_key="step", row_width=4)

    steps = []
    for line_number, (number, input_dbm, emf, end) in rows:
        if number != int(number) or number < 0 or int(number) in [step.number for step in steps]:
            raise MeasurementError(f"{path}:{line_number}: step number {number:g} "
                                   "is not a new whole number")
        steps.append(Step(int(number), input_dbm, emf, end))

    if len(steps) < 2:
        raise MeasurementError(f"{path}: {len(steps)} steps, a sweep needs two or more")
    settings["periods"] = whole_periods(path, settings)
    if min(settings["frequency"], settings["source"], settings["load"]) <= 0:
        raise MeasurementError(f"{path}: frequency, source and load must be positive")

    for step in steps:
        expected = dbm(available_power(step.emf, settings["source"]))
        if abs(step.input_dbm - expected) > POWER_TOLERANCE_DB:
            raise MeasurementError(f"{path}: step {step.number} gives {step.input_dbm:g} dBm, "
                                   f"but {step.emf:g} V behind {settings['source']:g} ohm "
                                   f"is {expected:.3f} dBm")

    length = settings["periods"] / settings["frequency"]
    tolerance = WINDOW_TOLERANCE / settings["frequency"]
    for before, step in zip(steps, steps[1:]):
        if step.end <= before.end:
            raise MeasurementError(f"{path}: step {step.number} ends before step {before.number}, "
                                   "steps must be listed in time order")
        if step.end - length < before.end - tolerance:
            raise MeasurementError(f"{path}: step {step.number} window starts at "
                                   f"{step.end - length:g} s, inside the window of step "
                                   f"{before.number}")
    return settings, steps


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def place_windows(path, time, settings, steps):
    """Window end of every step, checked against the data."""
    period = 1 / settings["frequency"]
    length = settings["periods"] * period
    tolerance = WINDOW_TOLERANCE * period

    ends = []
    for step in steps:
        name = f"{path}: step {step.number}:"
        if step.end > time[-1] + tolerance:
            raise MeasurementError(f"{name} window ends at {step.end:g} s, "
                                   f"after the data ends at {time[-1]:g} s")

        # echo rounds the last end, which is often the stop time itself
        end = min(step.end, time[-1])
        start = end - length
        if start < time[0]:
            raise MeasurementError(f"{name} window starts at {start:g} s, "
                                   f"before the data starts at {time[0]:g} s")

        first = max(np.searchsorted(time, start, side="right") - 1, 0)
        last = np.searchsorted(time, end, side="left")
        longest = np.diff(time[first:last + 1]).max()
        if longest > period / POINTS_PER_PERIOD:
            raise MeasurementError(f"{name} time step of {longest:g} s is longer than "
                                   f"1/{POINTS_PER_PERIOD} of a period")
        ends.append(end)
    return ends


def cut(time, vectors, end):
    """Samples up to end, with one placed at end."""
    last = np.searchsorted(time, end, side="left")
    return (np.append(time[:last], end),
            {name: np.append(vector[:last], np.interp(end, time, vector))
             for name, vector in vectors.items()})


# ------------------------------------------------------------------------------
# One step
# ------------------------------------------------------------------------------

class Result(NamedTuple):
    output_power:  float            # W, fundamental into the load
    output_phase:  float            # degrees
    dc_power:      float            # W, both supplies


def measure_step(name, time, vectors, settings):
    frequency, periods = settings["frequency"], settings["periods"]
    amplitude, phase = tone(time, vectors["v(rfout)"], frequency, periods)

    supplies = {}
    for supply in ("vcc", "vdd"):
        current = SUPPLY_CURRENT_SIGN * vectors[f"i(v{supply})"]
        supplies[supply] = mean_power(time, vectors[f"v({supply}_pin)"], current, frequency, periods)
        if supplies[supply] < SUPPLY_POWER_FLOOR:
            raise MeasurementError(f"{name} {supply} supplies {supplies[supply]:g} W, "
                                   f"check the sign of i(v{supply})")

    return Result(load_power(amplitude, settings["load"]), phase, supplies["vcc"] + supplies["vdd"])


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def read_sweep(directory):
    path = Path(directory) / SWEEP_FILE
    data = read_wrdata(path, VECTORS)
    if data.scale_name != "time":
        raise MeasurementError(f"{path}: scale is {data.scale_name!r}, not time")
    if any(np.iscomplexobj(vector) for vector in data.vectors.values()):
        raise MeasurementError(f"{path}: complex column in a transient (vector listed twice?)")
    if np.any(np.diff(data.scale) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return path, data.scale, data.vectors


def sweep(directory):
    """Every step of the sweep with its measured Result, in time order."""
    settings, steps = read_steps(directory)
    path, time, vectors = read_sweep(directory)
    ends = place_windows(path, time, settings, steps)

    results = []
    for step, end in zip(steps, ends):
        name = f"{path}: step {step.number}:"
        result = measure_step(name, *cut(time, vectors, end), settings)
        if result.output_power > result.dc_power + watts(step.input_dbm):
            raise MeasurementError(f"{name} output power {result.output_power:g} W exceeds DC "
                                   "plus input power, check the load, source and supply signs")
        results.append(result)
    return steps, results


def measure(directory):
    steps, results = sweep(directory)
    summary = sweep_summary([step.input_dbm for step in steps],
                            dbm([result.output_power for result in results]),
                            [result.dc_power for result in results],
                            [result.output_phase for result in results])
    figures = {
        "psat_dbm":      summary.psat_dbm,
        "pae_peak_pct":  summary.pae_peak_pct,
        "p1db_dbm":      summary.p1db_dbm,
        "gain_db_small": summary.gain_small_db,
        "ampm_deg":      summary.am_pm_p1db_deg,
    }
    return finite(figures)


NOT_COMPRESSED = "the gain never fell 1 dB below the lowest step's"


def main(argv=None):
    return run("pa_post", "Print the pa bench's figures.", f"{STEPS_FILE} and {SWEEP_FILE}", measure, argv,
               missing=NOT_COMPRESSED)


if __name__ == "__main__":
    sys.exit(main())
