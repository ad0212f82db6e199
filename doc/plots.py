#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet curves from a signoff run
# ==============================================================================
"""Draw the datasheet's curves from the run folders of `signoff run`.

    python3 doc/plots.py [RUN] [--sp RUN] [--pa RUN] [--model RUN] [--trim RUN]

RUN is the output folder of the run (default build/signoff/henspan), holding
spec/sp, spec/pa, spec/model and spec/trim. A bench's own option points at
another run that holds that bench, such as one from `signoff sim`. The PNG
files are written to doc/ and are committed with this script. The benches
simulate pa_out, pa_bias and pa_dac extracted, so the titles say extracted
core, or model for the curves of the model bench. Needs matplotlib, which the
tests do not.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from henspan import MeasurementError                                                   # noqa: E402
from henspan import model                                                              # noqa: E402
from henspan.mission import values                                                     # noqa: E402
from henspan.pa_post import sweep                                                      # noqa: E402
from henspan.post import command                                                       # noqa: E402
from henspan.power import dbm, pae_percent, sweep_summary, watts                       # noqa: E402
from henspan.sp_post import read_ports                                                 # noqa: E402
from henspan.sparam import db, mixed_mode, s_matrix                                    # noqa: E402
from henspan.trim_budget import IQ_TARGET                                              # noqa: E402

CORNERS        = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
AMAM_CORNERS   = ["tt", "slow_hot"]          # typical and the lowest-gain corner
MODEL_DBM      = (-20, 4, 0.25)              # first, last and step; the fits reach +4 dBm
CONFIG         = ROOT / "signoff" / "henspan.toml"
TRIM_FIGURES   = ("iq_trimmed_ma", "iq_untrimmed_ma")
TRIM_ROWS      = ("trim.iq_err_pct", "trim.iq_untrimmed_ma")
PLOTS          = ("s21", "power", "amam_ampm", "group_delay", "trim_histogram")


# ------------------------------------------------------------------------------
# Small signal and power sweep
# ------------------------------------------------------------------------------

def s21_curves(run, corners, output):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in corners:
        folder = run / "spec" / "sp" / corner
        frequency, voltage, current = read_ports(folder)
        differential, _ = mixed_mode(frequency, s_matrix(voltage, current))
        axis.plot(frequency / 1e9, db(np.abs(differential[:, 1, 0])), label=corner)
    axis.axvspan(42, 62, color="0.9")
    axis.axhline(10, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlim(1, 110)
    axis.set_ylim(-20, 30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21, differential in (dB)")
    axis.set_title(f"Small-signal gain, extracted core, {count_words(corners)}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, output)


def power_curves(run, corners, output):
    figure, (power_axis, pae_axis) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for corner in corners:
        steps, results = sweep(run / "spec" / "pa" / corner)
        inputs = [step.input_dbm for step in steps]
        outputs = [dbm(result.output_power) for result in results]
        efficiency = [pae_percent(result.output_power, watts(step.input_dbm), result.dc_power)
                      for step, result in zip(steps, results)]
        power_axis.plot(inputs, outputs, marker="o", markersize=3, label=corner)
        pae_axis.plot(inputs, efficiency, marker="o", markersize=3, label=corner)
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("output power (dBm)")
    pae_axis.set_xlabel("available input power (dBm)")
    pae_axis.set_ylabel("PAE (%)")
    for axis in (power_axis, pae_axis):
        axis.grid(True, linewidth=0.3)
    pae_axis.legend(fontsize=7)
    figure.suptitle(f"52 GHz power sweep, extracted core, {count_words(corners)}", fontsize=10)
    save(figure, output)


# ------------------------------------------------------------------------------
# AM-AM and AM-PM, model against transistors
# ------------------------------------------------------------------------------

def model_record(run, corner):
    return model.read_record(run / "spec" / "model" / corner / model.RECORD)


def model_sweep(cascade, levels_dbm):
    """Gain (dB) and AM-PM (degrees, from the lowest level) at 52 GHz."""
    voltage = model.output_voltage(cascade, model.point(cascade.frequency, model.F_RF), model.emf_of(levels_dbm))
    phase = np.degrees(np.unwrap(np.angle(voltage)))
    return model.output_dbm(voltage) - levels_dbm, phase - phase[0]


def transistor_sweep(folder):
    """Input power, gain and AM-PM of the pa bench's steps, in rising input power."""
    steps, results = sweep(folder)
    inputs = np.array([step.input_dbm for step in steps])
    outputs = dbm(np.array([result.output_power for result in results]))
    summary = sweep_summary(inputs, outputs, [result.dc_power for result in results],
                            [result.output_phase for result in results])
    order = np.argsort(inputs)
    return inputs[order], outputs[order] - inputs[order], summary.am_pm_deg


def amam_ampm_curves(pa_run, model_run, corners, output):
    first, last, step = MODEL_DBM
    levels = np.arange(first, last + step / 2, step)
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(6.4, 3.5), dpi=100)
    for colour, corner in zip(plt.rcParams["axes.prop_cycle"].by_key()["color"], corners):
        gain, ampm = model_sweep(model_record(model_run, corner), levels)
        gain_axis.plot(levels, gain, color=colour, linewidth=1.2, label=f"{corner}, model")
        phase_axis.plot(levels, ampm, color=colour, linewidth=1.2, label=f"{corner}, model")

        inputs, gain, ampm = transistor_sweep(pa_run / "spec" / "pa" / corner)
        gain_axis.plot(inputs, gain, color=colour, linestyle="none", marker="o", markersize=4,
                       label=f"{corner}, extracted core")
        phase_axis.plot(inputs, ampm, color=colour, linestyle="none", marker="o", markersize=4,
                        label=f"{corner}, extracted core")
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("output phase from the lowest step (deg)")
    for axis in (gain_axis, phase_axis):
        axis.set_xlabel("available input power (dBm)")
        axis.grid(True, linewidth=0.3)
    gain_axis.legend(fontsize=6)
    figure.suptitle("AM-AM and AM-PM at 52 GHz, model (lines) and extracted core (points)", fontsize=10)
    save(figure, output)


# ------------------------------------------------------------------------------
# Group delay of the model
# ------------------------------------------------------------------------------

def group_delay_curves(model_run, corners, output):
    low, high = model.GROUP_DELAY_BAND
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in corners:
        cascade = model_record(model_run, corner)
        points = model.chirp_points(cascade.frequency)
        emf = model.emf_of(model.DRIVER_STEPS_DBM[0])
        voltage = np.array([model.output_voltage(cascade, index, emf) for index in points])
        phase = np.angle(voltage)
        centre, delay = model.group_delay(cascade.frequency[points], phase)
        spread = model.delay_spread(cascade.frequency[points], phase)
        axis.plot(centre / 1e9, 1e12 * delay, label=f"{corner}, {1e12 * spread:.1f} ps in band")
    axis.axvspan(low / 1e9, high / 1e9, color="0.9")
    axis.set_xlim(42, 62)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("group delay (ps)")
    axis.set_title(f"Group delay, model, small signal, {count_words(corners)}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, output)


# ------------------------------------------------------------------------------
# Iq over mismatch
# ------------------------------------------------------------------------------

def configured_samples(config):
    """Mismatch samples of the trim rows, followed through the configuration's includes."""
    rows, pending = [], [config]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        include = table.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        rows += [row for row in table.get("spec", []) if row.get("figure") in TRIM_ROWS]

    counts = {row.get("samples") for row in rows}
    if len(rows) != len(TRIM_ROWS) or len(counts) != 1 or None in counts:
        raise MeasurementError(f"{config}: the rows of {', '.join(TRIM_ROWS)} do not give one sample count")
    return counts.pop()


def trim_samples(run, corners, count):
    """Iq after and before trim (mA) of every sample, from each sample's command.log."""
    folder = run / "spec" / "trim"
    expected = [f"{corner}_sample_{number}" for corner in corners for number in range(1, count + 1)]
    present = {path.name for path in folder.glob("*_sample_*")}
    missing = [name for name in expected if name not in present]
    if missing:
        raise MeasurementError(f"{folder}: no run of {', '.join(missing)}")
    extra = {name for name in present - set(expected) if name.split("_sample_")[0] in corners}
    if extra:
        raise MeasurementError(f"{folder}: {len(extra)} more samples than the {count} expected a corner")

    figures = {name: [] for name in TRIM_FIGURES}
    for name in expected:
        log = folder / name / "command.log"
        read = values(log.read_text(), TRIM_FIGURES, log)
        for figure in TRIM_FIGURES:
            if not math.isfinite(read[figure]) or read[figure] <= 0:
                raise MeasurementError(f"{log}: {figure} = {read[figure]:g} is not a positive current")
            figures[figure].append(read[figure])
    return {name: np.array(column) for name, column in figures.items()}


def trim_histogram(run, corners, count, output):
    currents = trim_samples(run, corners, count)
    untrimmed, trimmed = currents["iq_untrimmed_ma"], currents["iq_trimmed_ma"]
    edges = np.arange(np.floor(min(trimmed.min(), untrimmed.min()) * 4) / 4,
                      np.ceil(max(trimmed.max(), untrimmed.max()) * 4) / 4 + 0.125, 0.125)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.hist(untrimmed, bins=edges, color="0.65", label="before trim, mid code")
    axis.hist(trimmed, bins=edges, color="tab:blue", alpha=0.8, label="after trim")
    axis.axvline(1e3 * IQ_TARGET, color="0.2", linestyle="--", linewidth=0.8, label="target")
    axis.set_xlabel("output-stage quiescent current (mA)")
    axis.set_ylabel("samples")
    axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axis.set_title(f"Iq over mismatch, extracted core, {trimmed.size} samples at {count_words(corners)}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, output)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def count_words(corners):
    return "five corners" if len(corners) == 5 else ", ".join(corners)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a signoff run.")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "henspan")
    for bench in ("sp", "pa", "model", "trim"):
        parser.add_argument(f"--{bench}", type=Path, help=f"run holding spec/{bench} (default RUN)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, default all five")
    parser.add_argument("--samples", type=int, help="trim samples a corner (default the configuration's)")
    parser.add_argument("--only", default=",".join(PLOTS), help="comma-separated plots to draw")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)

    options.corners = options.corners.split(",")
    options.only = options.only.split(",")
    unknown = [name for name in options.corners if name not in CORNERS] + \
              [name for name in options.only if name not in PLOTS]
    if unknown:
        parser.error(f"unknown corner or plot: {', '.join(unknown)}")
    for bench in ("sp", "pa", "model", "trim"):
        if getattr(options, bench) is None:
            setattr(options, bench, options.run)
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    corners, out = options.corners, options.out
    amam_corners = [corner for corner in AMAM_CORNERS if corner in corners]
    if "amam_ampm" in options.only and not amam_corners:
        raise MeasurementError(f"AM-AM is drawn at {' and '.join(AMAM_CORNERS)}, and --corners holds neither")

    if "s21" in options.only:
        s21_curves(options.sp, corners, out / "s21.png")
    if "power" in options.only:
        power_curves(options.pa, corners, out / "power.png")
    if "amam_ampm" in options.only:
        amam_ampm_curves(options.pa, options.model, amam_corners, out / "amam_ampm.png")
    if "group_delay" in options.only:
        group_delay_curves(options.model, corners, out / "group_delay.png")
    if "trim_histogram" in options.only:
        count = options.samples if options.samples is not None else configured_samples(CONFIG)
        trim_histogram(options.trim, corners, count, out / "trim_histogram.png")


if __name__ == "__main__":
    command("plots", main)
