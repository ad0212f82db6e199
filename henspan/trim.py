# ==============================================================================
# trim.py    Trim bench: search over mismatch, then the replica ratio
# ==============================================================================
"""Trim bench: the search over a mismatch sample, then the replica ratio.

The second run, benches/trim_ratio.sp, is two operating points of the same
netlist and seed, so Iq at mid code must equal the first run's; a difference
shows that the two runs did not draw the same sample.
"""

import os
import resource
from pathlib import Path

from henspan import MeasurementError
from henspan.mission import HELD, PINS, cosim_logic, deck_text, environment, run_deck, values
from henspan.post import command

REPLICA_RATIO   = 3          # 42 output units against 14 replica units
SAME_SAMPLE_PCT = 0.1
SEARCH_DECKS    = ["benches/harness.sp", "benches/trim.sp"]
RATIO_DECKS     = HELD + ["benches/dc_macro.sp", "benches/trim_ratio.sp"]
FIRST_RUN = ("iq_mid", "code", "iq_trimmed_ma", "iq_err_pct", "iq_untrimmed_ma",
             "untrimmed_factor", "pq_mw", "iq_step_pct")
SECOND_RUN = ("iq_mid_op", "trim_off_level", "ie_out", "ie_rep", "itrim_pin_ma",
              "trim_on_level", "vce_gap_mv")


def ratio_figures(first, second, vdd):
    """Replica ratio error and same-sample difference, from the two runs' values."""
    if not second["trim_on_level"] > 0.9 * vdd or not second["trim_off_level"] < 0.1 * vdd:
        raise MeasurementError("trim_on did not follow TSTART in the ratio run")
    if not (first["iq_mid"] > 0 and second["ie_out"] > 0 and second["ie_rep"] > 0):
        raise MeasurementError("a current of the ratio is not positive")
    return {
        "rep_ratio_err_pct": 100 * (REPLICA_RATIO * second["ie_rep"] / second["ie_out"] - 1),
        "iq_mid_diff_pct": 100 * (second["iq_mid_op"] / first["iq_mid"] - 1),
        "itrim_held_ma": second["itrim_pin_ma"],
        "rep_vce_gap_mv": second["vce_gap_mv"],
    }


def child_seconds():
    """CPU seconds of the ngspice runs so far, for the run-time budget."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def operating_points_failed(text):
    """ngspice turns a failed operating point into a transient one, which leaves no DC state."""
    return "Transient op" in text or "aborted" in text


def main():
    root = Path.cwd()
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    # a host reference set by the run overrides the benches' own .param i_ref
    overrides = []
    if "SIGNOFF_I_REF" in os.environ:
        overrides.append(f".param i_ref = {environment('SIGNOFF_I_REF')}")

    text = run_deck(folder, "trim", deck_text("trim search", root, cosim_logic(root, folder),
                                              SEARCH_DECKS, last=overrides))
    first = values(text, FIRST_RUN, "trim.log")
    search_seconds = child_seconds()

    text = run_deck(folder, "ratio", deck_text("replica ratio", root, root / PINS, RATIO_DECKS, last=overrides))
    (folder / "cpu_seconds.txt").write_text(f"search {search_seconds:.2f}\n"
                                            f"ratio {child_seconds() - search_seconds:.2f}\n")
    if operating_points_failed(text):
        raise MeasurementError("an operating point of the ratio run failed; see ratio.log")
    figures = ratio_figures(first, values(text, SECOND_RUN, "ratio.log"), vdd)

    for name in FIRST_RUN[1:]:
        print(f"{name} = {first[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    same_sample(figures)


def same_sample(figures):
    """Raise unless both runs agree on Iq at mid code within SAME_SAMPLE_PCT."""
    if not abs(figures["iq_mid_diff_pct"]) <= SAME_SAMPLE_PCT:
        raise MeasurementError(f"Iq at mid code differs by {figures['iq_mid_diff_pct']:.3f}% between the "
                               f"two runs, more than {SAME_SAMPLE_PCT}%, so they are not the same sample")


if __name__ == "__main__":
    command("trim", main)
