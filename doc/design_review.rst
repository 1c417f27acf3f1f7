=============================================
speckcentroid design review
=============================================

1. Scope
========

The plan was reviewed before design work against the specification and the
locked limits. Each finding below is a failing case that was worked through
by hand, its severity, the fix taken into the design, and the run that covers
it. Bench names are those of ``signoff/speckcentroid.toml``. Rows marked
*pending* are listed in ``signoff/pending`` with their reason.

2. Findings
===========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The DAC current (5 to 75 nA) flowed in the level diode beside a sum
       of 0.3 to 3 nA, so the level hardly moved with the light and a
       10 pA spot saw one winner.
     - serious
     - The level diode carries only the sum less the dark copies. A follower
       (``cal_dac``) holds the replica source at the level and sinks the DAC
       current.
     - level bench (``level_tracking``), loop bench (``loop_stability``),
       ``locate_typ``, ``position_error_range``
   * - 2
     - At 70 C the photodiode's dark current (160 pA) exceeds a 100 pA spot,
       so the contrast falls below half and the winners spread.
     - serious
     - A covered photodiode feeds a dark copy that is sunk on every sense
       node and sixteen times on the level sum (``bias_gen``, ``ring_cell``,
       ``cal_dac``).
     - ``locate_corners`` at ff_hot (pending), level bench at ff_hot
   * - 3
     - A one-winner ring meets a 0.5 px error for a symmetric spot, so the
       error alone cannot see the winner count.
     - serious
     - The main rows judge ``typ.winners`` from 2 to 4. The model bench
       compares signed errors and winner sets.
     - ``locate_typ``, ``locate_corners``, planted fault on the resistor
       gates, ``model_agreement`` (pending)
   * - 4
     - With the threshold above the sink current, code 0 gives no winner and
       the search can end at code 0 with none.
     - serious
     - The threshold (10 nA) lies below the sink current (20 nA), so code 0
       gives more than three winners. The replica is sized so that the
       three-winner window starts near code 3 at 1 nA.
     - codesweep bench (``code0_winners``, ``code_monotonic``,
       ``code_window``), ``calibration_winners``
   * - 5
     - A comparator parked at its trip point draws several microamps.
     - serious
     - The first stage of ``ccomp`` pulls down through a footer biased at the
       threshold current and has a small hysteresis current. The output
       inverter's pull-up is fed by a 1/20 copy of the flow, so a parked
       comparator draws at most Ith and about 0.5 nA more.
     - ``supply_current`` as the largest 1 ms window over calibration and
       measurement, ``position.supply_ua``
   * - 6
     - The first reading after calibration is taken before the pixels that
       held the 1 nA reference have decayed.
     - serious
     - Every bench waits a recovery time after the reference goes off
       (6 ms + 0.6 nA/ipeak ms). A winner vector that moves in the last
       quarter of its hold fails the run.
     - ``position_error_range`` at 10 pA, post script's unsettled check
   * - 7
     - The search ends one step from the edge of the three-winner window.
     - moderate
     - The logic applies (found + 1) / 2 as the final code.
     - codesweep bench, ``calibration_winners``
   * - 8
     - done rose before the final code had settled, and the cycle count was
       a constant.
     - moderate
     - done rises 5 cycles after the final code. ``calib.cycles`` is counted
       in the simulation up to done or the last winner change after it.
     - ``calibration_cycles``, ``calibration_winners``
   * - 9
     - Scaled from 100 pA, the settling at 10 pA exceeds 20 ms.
     - moderate
     - The sense node with the flow gate is held near 30 fF, and holds at
       10 pA last 27 ms or more.
     - ``settling_10pA`` (stretch)
   * - 10
     - Each 10 kHz clock edge costs the simulator time points, so CI ran
       over its aim.
     - moderate
     - The bench clock stops at 4.8 ms, 1 ms after done at 33 cycles and
       0.3 ms after the 40-cycle limit (calib runs it 10 ms longer).
     - CI wall time in the README
   * - 11
     - At 70 C the sum carries 16 x 160 pA of dark current against 0.32 nA
       of light from a 100 pA spot. A dark copy a few percent high removes
       the level signal, and mismatch was run only at typical, where the
       dark current is 0.74 pA.
     - serious
     - Held as the row ``dark_mismatch_hot`` (20 fixed-seed samples of the
       typ bench at ff_hot). It fails: 0.40 of the samples lie within
       0.5 px, with up to seven winners. The matching of the pixel mirrors
       and dark sinks is not yet budgeted to the 3% that the case needs.
     - ``dark_mismatch_hot`` (pending)
   * - 12
     - The position and settling rows ask for the extracted core, but a
       configuration of kind models judges the schematic, so a sense node
       drawn at 60 fF in place of 30 fF would pass unseen.
     - serious
     - Not built yet. The core is not drawn, so both rows are met on the
       schematic only and stand in the pending list until the position
       bench at 100 pA and the settle bench run on the extracted core.
     - ``position_error-extracted`` and ``settling-extracted`` (pending)

3. Open points
==============

The loop bench measures the level follower only. The winning cell's sense
and flow loop lies inside ``ring_core`` with no probe point, so its phase
margin is not measured, and the row's coverage of that loop stays pending.
