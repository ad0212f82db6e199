#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet curves from a signoff run
# ==============================================================================
"""Draw the datasheet's curves from the run folders of `signoff run`.

    python3 doc/plots.py [RUN]

RUN is the output folder of the run (default build/signoff/henspan), holding
spec/sp and spec/pa. The PNG files are written to doc/ and are committed with
this script; the titles say extracted core, as the benches simulate pa_out,
pa_bias and pa_dac extracted. Needs matplotlib, which the tests do not.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from henspan.pa_post import sweep                                                      # noqa: E402
from henspan.power import dbm, pae_percent, watts                                      # noqa: E402
from henspan.sp_post import read_ports                                                 # noqa: E402
from henspan.sparam import db, mixed_mode, s_matrix                                    # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def s21_curves(run, output):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        folder = run / "spec" / "sp" / corner
        frequency, voltage, current = read_ports(folder)
        differential, _ = mixed_mode(frequency, s_matrix(voltage, current))
        axis.plot(frequency / 1e9, db(np.abs(differential[:, 1, 0])), label=corner)
    axis.axvspan(42, 62, color="0.9")
    axis.axhline(10, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlim(1, 110)
    axis.set_ylim(-20, 25)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21, differential in (dB)")
    axis.set_title("Small-signal gain, extracted core, five corners")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output)


def power_curves(run, output):
    figure, (power_axis, pae_axis) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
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
    figure.suptitle("52 GHz power sweep, extracted core, five corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/henspan")
    here = Path(__file__).resolve().parent
    s21_curves(run, here / "s21.png")
    power_curves(run, here / "power.png")


if __name__ == "__main__":
    main()
