# ======================================================================
#  bench.py  -  model bench: fit, then model against transistors
# ======================================================================

import os
import sys
from pathlib import Path

from measure.benches import Run
from measure.errors import MeasureError
from measure.figures import position_error
from measure.waves import read_waves

from .blocks import fit_blocks
from .decks import channel_deck
from .spice import SpiceError, environment, run

SWEEP_BENCH = "bench/position.sp"
SWEEP_PEAK = "100p"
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
    ("sense_cap", "sense_cap_ff", 1e15),
    ("ring_cap", "ring_cap_ff", 1e15),
)


def sweep(name, folder, deck):
    """Runs the position sweep deck and returns its measurement holds."""
    run(folder, name, deck)
    waves = read_waves(Path(folder) / "waves.txt")
    return Run(waves, SIGNALS).measurement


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


def main():
    try:
        header, netlist, folder = environment()
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

        fit = fit_blocks(header, netlist, folder / "fit", temp, vdd)
        values = {"ipeak": SWEEP_PEAK}
        transistor = sweep("transistors", folder / "transistors",
                           channel_deck(SWEEP_BENCH, header, netlist=netlist, values=values))
        model = sweep("model", folder / "model",
                      channel_deck(SWEEP_BENCH, header, card=fit.model_card(), values=values))
        worst, same, lines = compare(transistor, model)
    except (SpiceError, MeasureError) as error:
        print(f"model bench: FAIL: {error}", file=sys.stderr)
        return 1

    params = fit.params
    print(f"agreement_px = {worst:.6g}")
    print(f"same_winner_sets = {same}")
    print(f"positions = {len(lines)}")
    print(f"ring_replica_ratio = {params['ring_ispec'] / params['replica_ispec']:.6g}")
    for key, name, scale in PRINTED:
        print(f"{name} = {params[key] * scale:.6g}")
    for key, value in fit.checks.items():
        print(f"* fit {key} = {value:.4g}")
    for line in lines:
        print(f"* {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
