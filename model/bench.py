# ======================================================================
#  bench.py  -  model bench: fit, then model against transistors
# ======================================================================

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from measure.benches import Run
from measure.errors import MeasureError
from measure.figures import position_error
from measure.waves import read_waves

from .blocks import fit_blocks
from .decks import channel_deck
from .spice import SpiceError, environment, run

SWEEP_BENCH = "bench/position.sp"
PEAKS = ("10p", "30p", "100p", "300p", "1n")
VIEWS = ("transistors", "model")
WORKERS = 5
SIGNALS = ("v(spot)", "v(ipk)")

# printed figures: parameter, figure name, scale to the printed unit
PRINTED = (
    ("cas_i0", "cas_i0_na", 1e9),
    ("cas_m", "cas_m", 1),
    ("dark_ratio", "dark_ratio", 1),
    ("dark_sum_ratio", "dark_sum_ratio", 1),
    ("mirror_gain", "mirror_gain", 1),
    ("sense_i0", "sense_i0_fa", 1e15),
    ("sense_n", "sense_n", 1),
    ("sense_k", "sense_k_per_v", 1),
    ("sense_dibl", "sense_dibl", 1),
    ("level_count", "level_count", 1),
    ("follower_offset", "follower_offset_mv", 1e3),
    ("follower_level", "follower_level", 1),
    ("follower_odd", "follower_odd_mv", 1e3),
    ("flow_i0", "flow_i0_pa", 1e12),
    ("flow_n", "flow_n", 1),
    ("flow_m", "flow_m", 1),
    ("sink_i", "sink_i_na", 1e9),
    ("sink_g", "sink_g_ns", 1e9),
    ("ring_ispec", "ring_ispec_na", 1e9),
    ("ring_vt0", "ring_vt0_v", 1),
    ("ring_n", "ring_n", 1),
    ("ring_m", "ring_m", 1),
    ("replica_ispec", "replica_ispec_na", 1e9),
    ("dac_unit", "dac_unit_na", 1e9),
    ("comp_ith", "comp_ith_na", 1e9),
    ("comp_hyst", "comp_hyst_na", 1e9),
    ("sum_offset", "sum_offset_fa", 1e15),
    ("sense_cap", "sense_cap_ff", 1e15),
    ("ring_cap", "ring_cap_ff", 1e15),
)


# ----------------------------------------------------------------------
#  Position sweeps
# ----------------------------------------------------------------------

def sweep(name, folder, deck):
    """Runs one position deck in its own folder. Returns the measurement
    holds and the run's wall time in seconds."""
    start = time.monotonic()
    run(folder, name, deck)
    seconds = time.monotonic() - start
    waves = read_waves(Path(folder) / "waves.txt")
    return Run(waves, SIGNALS).measurement, seconds


def sweeps(decks, folder, workers=WORKERS):
    """Runs DECKS ({(view, peak): text}) through a pool of WORKERS, each
    deck in FOLDER/<view>_<peak>. Returns {key: (holds, seconds)} and
    {key: error} for the runs that failed."""
    results, failures = {}, {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(sweep, key[0], folder / f"{key[0]}_{key[1]}", deck)
                   for key, deck in decks.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (SpiceError, MeasureError) as error:
                failures[key] = error
    return results, failures


# ----------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------

def compare(transistor_holds, model_holds):
    """Pairs the holds by spot position. Returns the largest difference of
    the signed errors, the count of equal winner sets and one line a spot."""
    if len(transistor_holds) != len(model_holds):
        raise MeasureError(f"{len(transistor_holds)} transistor holds against"
                           f" {len(model_holds)} model holds")
    worst, same, lines = 0.0, 0, []
    for transistor, model in zip(transistor_holds, model_holds):
        if abs(transistor.spot - model.spot) > 1e-6:
            raise MeasureError(f"holds out of step: spot {transistor.spot} against {model.spot}")
        errors = []
        for hold in (transistor, model):
            position = position_error(hold.vector, hold.spot)
            if position.signed is None:
                raise MeasureError(f"no winner at spot {hold.spot:.2f}, signed error undefined")
            errors.append(position.signed)
        difference = abs(errors[1] - errors[0])
        worst = max(worst, difference)
        equal = transistor.bits == model.bits
        same += int(equal)
        lines.append(
            f"spot={transistor.spot:.2f} transistors={transistor.bits} ({errors[0]:+.3f})"
            f" model={model.bits} ({errors[1]:+.3f})"
            f" {'same' if equal else 'differ'} difference={difference:.3f}"
        )
    return worst, same, lines


def compare_peaks(holds, peaks=PEAKS):
    """Compares the two views at every peak of PEAKS. HOLDS maps (view,
    peak) to that run's holds. Returns {peak: (worst, same, lines)}; a
    missing run fails the comparison."""
    missing = [f"{view} at {peak}" for peak in peaks for view in VIEWS
               if (view, peak) not in holds]
    if missing:
        raise MeasureError(f"no holds for {', '.join(missing)}")
    return {peak: compare(holds[("transistors", peak)], holds[("model", peak)])
            for peak in peaks}


def agreement_lines(compared):
    """Figures and comment lines of the comparison at every peak."""
    if not compared:
        raise MeasureError("no intensity compared")
    worst = max(result[0] for result in compared.values())
    same = sum(result[1] for result in compared.values())
    positions = sum(len(result[2]) for result in compared.values())
    figures = [("agreement_px", worst), ("same_winner_sets", same), ("positions", positions)]
    for peak, (peak_worst, _, _) in compared.items():
        figures.append((f"agreement_{peak}_px", peak_worst))
    for peak, (_, peak_same, _) in compared.items():
        figures.append((f"same_winner_sets_{peak}", peak_same))
    comments = [f"ipeak={peak} {line}" for peak, (_, _, lines) in compared.items()
                for line in lines]
    return figures, comments


# ----------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------

def main():
    started = time.monotonic()
    try:
        header, netlist, folder = environment()
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

        fit = fit_blocks(header, folder / "fit", temp, vdd)
        card = fit.model_card()

        # transistor runs first, the longest (lowest light) at the head
        views = {"transistors": {"netlist": netlist}, "model": {"card": card}}
        decks = {(view, peak): channel_deck(SWEEP_BENCH, header, values={"ipeak": peak},
                                            **source)
                 for view, source in views.items() for peak in PEAKS}
        results, failures = sweeps(decks, folder)
        for (view, peak), error in failures.items():
            print(f"model bench: {view} at {peak}: {error}", file=sys.stderr)
        if failures:
            for (view, peak), (_, seconds) in results.items():
                print(f"model bench: {view} at {peak} ran in {seconds:.1f} s", file=sys.stderr)
            raise SpiceError(f"{len(failures)} of {len(decks)} position runs failed")
        holds = {key: result[0] for key, result in results.items()}
        figures, comments = agreement_lines(compare_peaks(holds))
    except (SpiceError, MeasureError) as error:
        print(f"model bench: FAIL: {error}", file=sys.stderr)
        return 1

    params = fit.params
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"ring_replica_ratio = {params['ring_ispec'] / params['replica_ispec']:.6g}")
    for key, name, scale in PRINTED:
        print(f"{name} = {params[key] * scale:.6g}")
    for key, value in fit.checks.items():
        print(f"* fit {key} = {value:.4g}")
    for comment in comments:
        print(f"* {comment}")
    for (view, peak), (_, seconds) in sorted(results.items(), key=lambda item: -item[1][1]):
        print(f"* run {view} ipeak={peak} {seconds:.1f} s")
    print(f"* wall {time.monotonic() - started:.1f} s with {WORKERS} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
