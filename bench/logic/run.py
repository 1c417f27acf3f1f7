# ======================================================================
#  run.py  -  self-checking bench of the calibration logic
# ======================================================================

import math
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from measure.figures import range_margin
from model.decks import channel_deck
from model.spice import ROOT, SpiceError, environment, read_table, run

from .search import (
    CODE_BITS,
    CODES,
    PIXELS,
    SearchError,
    bits,
    crossings,
    expected_search,
    held,
    rising_edges,
    sample,
    search_path,
    winner_table,
    window,
)

SEARCH_DECK = "bench/logic/logic.sp"
TABLE_DECK  = "bench/logic/table.sp"
HARNESS     = ROOT / "bench" / "harness.spice"
RTL         = ROOT / "rtl" / "wta_cal.sv"
RESET_BENCH = ROOT / "bench" / "logic" / "reset_tb.sv"

# ----------------------------------------------------------------------
#  Clock and search schedule
# ----------------------------------------------------------------------
# The clock of bench/logic.spice starts at 250 us. The logic decides a
# trial five edges after its code steps, on the winners that entered the
# synchroniser at the third.

CLOCK_START    = 250e-6
CLOCK_PERIOD   = 100e-6
EDGE_OFFSET    = 50e-9
RELEASE        = 0.5e-3
SYNC_CYCLES    = 2
SETTLE_CYCLES  = 10
TRIAL_CYCLES   = 5
SAMPLE_CYCLES  = 3
DONE_LIMIT     = 40
HOLD_CYCLES    = 10
PULL_CYCLE     = 20
PULL_CYCLES    = 3
STEP_TIME      = 100e-9
READ_AHEAD     = 1e-6
RELEASE_SLACK  = 10e-6


def edge_time(index):
    return CLOCK_START + index * CLOCK_PERIOD + EDGE_OFFSET


@dataclass
class Schedule:
    release: float
    pull: tuple
    first_trial: int
    clock_pulses: int
    stop: float

    def trial_edge(self, index):
        return self.first_trial + index * TRIAL_CYCLES


def schedule(reset):
    """Release that the checks start from, and the clock edges after it."""
    first = math.ceil((RELEASE - CLOCK_START) / CLOCK_PERIOD)
    release, pull = RELEASE, None
    if reset:
        start = edge_time(first + PULL_CYCLE - 1) - 0.5 * CLOCK_PERIOD
        release = start + PULL_CYCLES * CLOCK_PERIOD
        pull = (start, release)
        first = math.ceil((release - CLOCK_START) / CLOCK_PERIOD)
    pulses = first + DONE_LIMIT + HOLD_CYCLES + 2
    return Schedule(
        release=release,
        pull=pull,
        first_trial=first + SYNC_CYCLES + SETTLE_CYCLES - 1,
        clock_pulses=pulses,
        stop=edge_time(pulses - 1) + 0.6 * CLOCK_PERIOD,
    )


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------

@dataclass
class Case:
    name: str
    spot: float = 8.0
    ipeak: float = 1000.0
    ring_scale: float = 1.0
    window: int = None
    reset: bool = False


CASES = [
    Case("reference"),
    Case("spot_3p0",     spot=3.0),
    Case("spot_12p0",    spot=12.0),
    Case("spot_7p25",    spot=7.25),
    Case("peak_0p3n",    ipeak=300.0),
    Case("peak_3n",      ipeak=3000.0),
    Case("ring_0p5",     ring_scale=0.5),
    Case("ring_0p7",     ring_scale=0.7),
    Case("ring_1p4",     ring_scale=1.4),
    Case("ring_2p0",     ring_scale=2.0),
    Case("window_two",   spot=7.4, window=2),
    Case("window_none",  spot=7.5, window=0),
    Case("spot_7p75",    spot=7.75),
    Case("edge_7p25",    spot=7.25, ring_scale=2.5),
    Case("edge_7p75",    spot=7.75, ring_scale=4.0),
    Case("reset_midway", reset=True),
]


# ----------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------

def continued(head, items, width=8):
    rows = [" ".join(items[start:start + width]) for start in range(0, len(items), width)]
    return head + " " + "\n+ ".join(rows)


def winner_sum(prefix):
    terms = [f"(v({prefix}win{pixel}) gt 0.5*v(vdd))" for pixel in range(PIXELS)]
    return " +\n+ ".join(" + ".join(terms[start:start + 4]) for start in range(0, PIXELS, 4))


def model_card(case):
    return f".model speckcentroid_model speckcentroid ring_scale={case.ring_scale:g}\n"


def beam(case):
    return {"spot": f"{case.spot:g}", "ipeak": f"{case.ipeak:g}"}


LOGIC_VECTORS = (["v(vdd)", "v(clk)", "v(rst_n)", "v(done)"]
                 + [f"v(code{bit})" for bit in range(CODE_BITS)])


def search_deck(case, header, plan):
    values = {"treset": f"{RELEASE:.9g}", "clock_pulses": plan.clock_pulses, **beam(case)}
    if plan.pull:
        values.update(tpull=f"{plan.pull[0]:.9g}", tpull_end=f"{plan.pull[1]:.9g}")
    wins = [f"v(win{pixel})" for pixel in range(PIXELS)]
    control = [
        ".control",
        "set num_threads=1",
        continued("save", LOGIC_VECTORS + wins),
        f"tran 10u {plan.stop:.9g} 0 20u",
        "let winners = " + winner_sum(""),
        "set wr_singlescale",
        "set wr_vecnames",
        continued("wrdata waves.txt", LOGIC_VECTORS + ["winners"]),
        ".endc",
        ".end",
    ]
    deck = channel_deck(SEARCH_DECK, header, card=model_card(case), values=values)
    return deck + "\n".join(control) + "\n"


def table_channel():
    """The harness as one subcircuit, without comments. The deck around it
    holds the one supply."""
    lines = HARNESS.read_text().splitlines()
    if any(line.split()[:1] == ["vsup"] for line in lines):
        raise SearchError(f"{HARNESS}: a supply inside the harness would be copied 16 times")
    body = [line for line in lines if line.strip() and not line.startswith("*")]
    return ("\n.subckt table_channel spot ipk code0 code1 code2 code3 vdd\n"
            + "\n".join(body) + "\n.ends table_channel\n")


def code_points(history, code, plan):
    """PWL points of each bit: the logic's own code up to the release, then
    the search path to CODE."""
    points = []
    for bit in range(CODE_BITS):
        start, steps = history[bit]
        points.append([(0.0, start)] + [(time + offset, level) for time, before, after in steps
                                        for offset, level in ((-STEP_TIME / 2, before),
                                                              (STEP_TIME / 2, after))])
    previous = 0
    for index, trial in enumerate(search_path(code) if code else []):
        edge = edge_time(plan.trial_edge(index))
        for bit in range(CODE_BITS):
            points[bit] += [(edge, previous >> bit & 1), (edge + STEP_TIME, trial >> bit & 1)]
        previous = trial

    for bit, bit_points in enumerate(points):
        times = [time for time, _ in bit_points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise SearchError(f"table channel {code}: code{bit} steps overlap")
    return points


def pwl(points):
    return [f"{time:.9g} {'{vdd}' if level else '0'}" for time, level in points]


def table_deck(case, header, plan, history, stop):
    lines = [table_channel()]
    for code in range(CODES):
        nodes = []
        for bit, points in enumerate(code_points(history, code, plan)):
            lines.append(continued(f"vcode{code}_{bit}  tcode{code}_{bit}  0  pwl(", pwl(points), 4) + ")")
            nodes.append(f"tcode{code}_{bit}")
        lines.append(f"xtable{code}  spot ipk {' '.join(nodes)} vdd table_channel\n")

    tables = [f"table{code}" for code in range(CODES)]
    wins = [f"v(xtable{code}.win{pixel})" for code in range(CODES) for pixel in range(PIXELS)]
    lines += [".control", "set num_threads=1", continued("save", ["v(vdd)"] + wins),
              f"tran 10u {stop:.9g} 0 20u"]
    lines += [f"let table{code} = " + winner_sum(f"xtable{code}.") for code in range(CODES)]
    lines += ["set wr_singlescale", "set wr_vecnames",
              continued("wrdata table.txt", tables), ".endc", ".end"]
    deck = channel_deck(TABLE_DECK, header, card=model_card(case), values=beam(case))
    return deck + "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
#  Search run
# ----------------------------------------------------------------------

@dataclass
class Search:
    release: float
    codes: np.ndarray
    done: np.ndarray
    winners: np.ndarray
    history: list


def read_search(path, plan):
    waves = read_table(path, ["time"] + LOGIC_VECTORS + ["winners"])
    time = waves["time"]
    supply = float(np.median(waves["v(vdd)"]))

    releases = rising_edges(time, waves["v(rst_n)"], supply)
    wanted = 2 if plan.pull else 1
    if len(releases) != wanted or abs(releases[-1] - plan.release) > RELEASE_SLACK:
        raise SearchError(f"{path}: reset released {len(releases)} times, {wanted} expected")
    release = float(releases[-1])

    # code and done in the middle of every cycle after the release
    edges = rising_edges(time, waves["v(clk)"], supply)
    middle = edges[edges > release] + 0.5 * CLOCK_PERIOD
    middle = middle[middle < time[-1]]
    if len(middle) < DONE_LIMIT + HOLD_CYCLES:
        raise SearchError(f"{path}: {len(middle)} clock cycles after the release")
    done = bits(sample(time, waves["v(done)"], middle), supply, "done")
    winners = held(time, waves["winners"], middle).astype(int)
    codes = np.zeros(len(middle), dtype=int)
    history = []
    for bit in range(CODE_BITS):
        name = f"v(code{bit})"
        codes += bits(sample(time, waves[name], middle), supply, name) << bit

        # the logic's own steps before the release, for the table channels
        start = int(bits(waves[name][:1], supply, name)[0])
        times, levels = crossings(time, waves[name], supply)
        keep = times < release
        steps = [(float(t), 1 - level, int(level)) for t, level in zip(times[keep], levels[keep])]
        history.append((start, steps))

    # The table is read at the bench's own schedule, which must be the logic's.
    trials = np.flatnonzero(codes)
    if not trials.size or trials[0] != SYNC_CYCLES + SETTLE_CYCLES - 1:
        raise SearchError(f"{path}: first trial not in cycle {SYNC_CYCLES + SETTLE_CYCLES},"
                          " so the table instants do not match the logic")
    return Search(release, codes, done, winners, history)


# ----------------------------------------------------------------------
#  Table run
# ----------------------------------------------------------------------

# An operating point per code can land on a state that the search never
# reaches (16 winners at code 8 with ring_scale 2, where the search sees
# one), and the ring keeps some hysteresis at the window's edges. Each code
# is therefore read on its own table channel after the search path that
# leads to it, at the instant the logic latches it.

def read_instants(plan):
    """For each code, the instant at which the logic latches its winners."""
    instants = [edge_time(plan.trial_edge(0)) - READ_AHEAD]
    for code in range(1, CODES):
        last = plan.trial_edge(len(search_path(code)) - 1)
        instants.append(edge_time(last + SAMPLE_CYCLES) - READ_AHEAD)
    return instants


def read_counts(path, instants):
    columns = [f"table{code}" for code in range(CODES)]
    waves = read_table(path, ["time"] + columns)
    counts = [held(waves["time"], waves[name], instant)[0] for name, instant in zip(columns, instants)]
    return winner_table(counts)


# ----------------------------------------------------------------------
#  Checks
# ----------------------------------------------------------------------

@dataclass
class Result:
    table: list
    found: int
    expected: int
    final: int
    codes: list
    cycles: int
    winners: int
    checks: list

    @property
    def failures(self):
        return sum(not passed for _, passed in self.checks)


def judge(case, search, table):
    found, expected = expected_search(table)
    checks = []
    if case.window is not None:
        width = len(window(table))
        checks.append((f"window of {width} codes", width == case.window))

    codes, done = search.codes, search.done
    rise = np.flatnonzero(done)
    if rise.size:
        cycles = int(rise[0]) + 1
        final = int(codes[rise[0]])
        after = slice(rise[0] + 1, None)
        held_cycles = len(codes) - cycles
        steady = bool(np.all(codes[after] == final) and np.all(done[after] == 1))
    else:
        cycles, final, held_cycles, steady = None, int(codes[-1]), 0, False
    winners = int(search.winners[cycles - 1 if cycles else -1])
    checks.append((f"final code {final}", final == expected))
    margin = range_margin(dict(enumerate(table)), final)
    checks.append((f"final code {margin} codes inside the 2-to-4 range", margin >= 1))
    checks.append((f"done after {cycles} cycles", cycles is not None and cycles <= DONE_LIMIT))
    checks.append((f"held {held_cycles} cycles", steady and held_cycles >= HOLD_CYCLES))

    end = rise[0] + 1 if rise.size else len(codes)
    applied = [int(code) for index, code in enumerate(codes[:end])
               if code and (index == 0 or code != codes[index - 1])]
    return Result(table, found, expected, final, applied, cycles, winners, checks)


def run_case(case, header, folder):
    plan = schedule(case.reset)
    run(folder, "search", search_deck(case, header, plan))
    search = read_search(folder / "waves.txt", plan)

    instants = read_instants(plan)
    stop = max(instants) + CLOCK_PERIOD
    run(folder, "table", table_deck(case, header, plan, search.history, stop))
    table = read_counts(folder / "table.txt", instants)
    return judge(case, search, table)


def describe(case, result):
    failed = [name for name, passed in result.checks if not passed]
    verdict = "pass" if not failed else "FAIL: " + ", ".join(failed)
    done = f"{result.cycles} cycles" if result.cycles is not None else "never"
    return (f"* {case.name}: table {' '.join(map(str, result.table))};"
            f" found {result.found}, expected {result.expected}, final {result.final};"
            f" codes {' '.join(map(str, result.codes))}; done after {done},"
            f" {result.winners} winners; {verdict}")


# ----------------------------------------------------------------------
#  Reset test in Icarus
# ----------------------------------------------------------------------

UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SearchError(f"iverilog exit {build.returncode}\n{build.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    found = UNKNOWN.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise SearchError(f"vvp exit {result.returncode}, {len(found)} unknown_outputs lines\n"
                          f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    notes = [line for line in result.stdout.splitlines() if line.startswith("* ")]
    return int(found[0]), notes


# ----------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------

def main():
    try:
        header, _, folder = environment()
        unknown, notes = reset_test(folder / "reset")
        print("\n".join(notes))
        print(f"unknown_outputs = {unknown}", flush=True)

        failures = checks = 0
        for case in CASES:
            result = run_case(case, header, folder / case.name)
            print(describe(case, result), flush=True)
            failures += result.failures
            checks += len(result.checks)
    except (SearchError, SpiceError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
