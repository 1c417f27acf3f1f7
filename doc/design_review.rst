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
     - A covered photodiode sets vdark, and a pfet copy of its current is
       taken off every pixel's photodiode node (finding R1 below). The sum's
       residual is taken off by one more copy in ``cal_dac``.
     - ``locate_corners`` at ff_hot, level bench at ff_hot
   * - 3
     - A one-winner ring meets a 0.5 px error for a symmetric spot, so the
       error alone cannot see the winner count.
     - serious
     - The main rows judge ``typ.winners`` from 2 to 4. The model bench
       compares signed errors and winner sets.
     - ``locate_typ``, ``locate_corners``, planted fault on the resistor
       gates (16 winners), ``model_agreement`` (pending)
   * - 4
     - With the threshold above the sink current, code 0 gives no winner and
       the search can end at code 0 with none.
     - serious
     - The threshold (10 nA) lies below the sink current (20 nA), so code 0
       gives more than three winners (16 at every corner). The window's
       place is set by the replica (finding R2).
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
       (8 ms + 1.2 nA/ipeak ms in the position and settle benches, 12 ms +
       1.2 nA/ipeak ms in typ). A winner vector that moves in the last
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
       in the simulation up to done or the last winner change after it
       (37 cycles with the 10-cycle wait of finding R4).
     - ``calibration_cycles``, ``calibration_winners``
   * - 9
     - Scaled from 100 pA, the settling at 10 pA exceeds 20 ms.
     - moderate
     - The sense node with the flow gate and the compensation capacitor is
       held well under 30 fF (4 fF of extracted wiring), and the settle
       bench holds 40 ms at 10 pA.
     - ``settling_10pA`` (stretch)
   * - 10
     - Each 10 kHz clock edge costs the simulator time points, so CI ran
       over its aim.
     - moderate
     - The bench clock stops at 4.85 ms, about 0.7 ms after done at 37
       cycles and 0.35 ms after the 40-cycle limit (calib runs it 10 ms
       longer).
     - CI wall time in the README
   * - 11
     - At 70 C the sum carries 16 x 160 pA of dark current against 0.32 nA
       of light from a 100 pA spot. A dark copy a few percent high removes
       the level signal, and mismatch was run only at typical, where the
       dark current is 0.74 pA.
     - serious
     - Held as the row ``dark_mismatch_hot`` (20 fixed-seed samples of the
       typ bench at ff_hot). The first channel gave 0.40; finding R1 fixed
       the cause.
     - ``dark_mismatch_hot``
   * - 12
     - The position and settling rows ask for the extracted core, but a
       configuration of kind models judges the schematic, so a sense node
       drawn at 60 fF in place of 30 fF would pass unseen.
     - serious
     - The core is drawn (``layout/ring_core.tcl``) and the channel's
       configuration gives it its layout, so every channel bench simulates
       the core as Magic extracts it on each run.
     - ``position_error``, ``settling``, ``locate_corners`` on the
       extracted core; ``core_winners`` in ``signoff/ring_core.toml``

3. Review of the first channel
==============================

The first channel was reviewed as netlists and waveforms. Each finding
below has its failing case, severity, fix and the run that covers it. The
runs name the sign-off configuration's benches; unless marked otherwise they
use the extracted core with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot, 12 of 20 mismatch samples of typ missed 0.5 px. Each
       pixel's 160 pA of dark current passed the pixel mirror and a separate
       small sink took a copy off again, so two mismatched copies of a
       current larger than the spot decided the winners. At tt and 10 pA,
       8 of 50 samples had a spot pixel losing between two winners.
     - serious
     - One self-cascode pfet copy per pixel takes the dark current off on
       the photodiode node, aimed about 6% low so that it never exceeds the
       pixel's own dark current. The pixel mirror grew to 2/4. A matched
       copy takes the summed residual off the level sum.
     - ``dark_mismatch_hot`` (20 samples at ff_hot), ``mismatch_10pA``,
       the 50-sample gap run at tt, 10 pA and 8.0 px (design notes,
       section 4)
   * - R2
     - The three-winner window ran from code 2 or 3 to beyond 15 at every
       corner, so the search ended on 15 and applied 8 whatever the
       process.
     - moderate
     - The replica is eight copies of the ring's resistor in series. The
       window's upper edge lies at code 11 to 14, code 15 gives one
       winner, and the applied code sits at least four codes inside.
     - codesweep bench (``code15_winners``, ``code_final_margin``,
       ``code_window``, ``code0_winners``, ``code_monotonic``), calib bench
       (``found_code``, ``final_code``)
   * - R3
     - The winning cell's sense and flow loop had no probe point.
     - serious
     - The flow gate is a port of the cell, joined to the sense node in the
       core. The loop bench opens it with a series probe and double
       injection at 10 pA and 1 nA over every code. The loop oscillated
       once the sense device grew, and a 4 fF MOS capacitor on the sense
       node now keeps its pole dominant.
     - ``loop_stability`` at every corner (schematic cells with the core's
       extracted wiring added)
   * - R4
     - Every bench started with the photodiode nodes settled, so the
       logic's wait for them was never exercised.
     - serious
     - The calib and typ benches start with every photodiode node at 0 V.
       The first trial then read one winner, and the wait grew from 6 to
       10 cycles (37 of the 40 cycles).
     - ``calibration_cycles``, ``calibration_winners`` at every corner and
       every crossing

The crossed corners (slow and cold with low R and C, fast and hot at 1.62 V,
fast and hot with high R and C, typical at 0 and at 70 C) run each block's
shortest bench from ``signoff/crossings.toml``. At the first run the level
tracking missed at every 70 C crossing (0.853), which led to the residual
copy off the sum, and the level bench's operating point at tt and 0 C
converged to a false state with gmin at 1 fS, which led to 10 fS. Every
crossing now meets its rows.

4. Review of the signed-off channel
===================================

The channel with every row met was read as netlists and waveforms, with the
search rebuilt from the waveforms of each mismatch sample and the main
command tried on a fresh clone. The plan's additions on the reference
position and the CI time were reviewed by hand calculation. Each finding is
listed in the following table with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - With the reference at 7.5 px the ring gives 4 or 2 winners and never
       3, so the search cleared 8 and 4, kept 2 and 3 and applied code 2,
       one code from the lower edge of the 2-to-4 range. Every bench
       calibrated at 8.0 px.
     - serious
     - Every calibrating bench takes ``reference``, and typ calibrates at
       7.5 px. The search keeps a bit while two cells win (design notes,
       section 3.30), so at 7.25 to 7.75 px it keeps every bit and applies
       code 8, seven codes inside the range.
     - ``calib_reference`` and ``code_margin_reference`` at every corner;
       typ at 7.5 px in every row that runs it
   * - R6
     - Under mismatch the search applied any code from 1 to 8; one sample
       at ff_hot found no three-winner code, applied code 1 and gave a lone
       far winner and 1.6 px of error.
     - serious
     - The same rule, judged per sample. In 194 settled code sweeps at five
       reference positions (tt and ff_hot, 20 samples each) the replayed
       search leaves every applied code at least one code inside its
       sample's range. ``make mc`` tables the calib and codesweep benches
       of every sample at those positions.
     - ``calib_mismatch`` at tt and ff_hot, ``dark_mismatch_hot``,
       doc/mc/calibration.csv
   * - R7
     - ``model_agreement`` read 0.00 px at 100 pA while the sweep records
       showed 0.50 px at 10 and 30 pA.
     - serious
     - The model bench compares all five intensities and prints the worst.
       The level's residual at low light and the comparator's hysteresis
       were mended in the model (design notes, section 3.26).
     - ``model_agreement`` (``agreement_10p_px`` to ``agreement_1n_px``)
   * - R8
     - The ramp bench's ideal bias forced its current into ibias at
       vdd = 0, and the lit ramp's stop at ss_cold was given a 'tool:'
       reason.
     - serious
     - The ramp bench's bias comes from a PMOS mirror that follows the
       supply. The lit run at ss_cold still stopped, and a trace put the stop
       on a step in the kit's photodiode charge at 0.29 V of forward bias at
       0 C. The ramp bench now starts the photodiode nodes at 0 V, as when
       beam and supply come on together (design notes, section 3.7).
     - ``ramp_lit_winners`` at every corner, ``ramp_winners``,
       ``ramp_cycles``
   * - R9
     - ``make typ`` and ``make calib`` stopped on a fresh clone because only
       ``make test`` built the model.
     - moderate
     - Every target builds what its run needs, and CI runs ``make typ
       SPOT=7.4 IPEAK=100p`` from a clean build before ``make test``.
     - CI
   * - R10
     - The datasheet's recovery table was the benches' wait, and its
       position table gave the calibration's supply window at every
       intensity.
     - moderate
     - typ and position print ``recovery_ms`` and ``supply_meas_ua``, and the
       datasheet gives them as measured beside the wait and the worst
       window.
     - datasheet, section 6
   * - P2
     - Three off-centre references with 20 samples at two corners would
       add about 120 calibrating runs to CI.
     - serious
     - typ calibrates at 7.5 px, so the mismatch rows judge the harder
       position with no added run. Other positions under mismatch are
       ``make mc``.
     - CI wall time (README, section 2)
   * - P3
     - A three-winner window cannot exist at 7.5 px, and resistor matching
       cannot close a margin of 1 to 2 nA on 125 nA.
     - serious
     - Each sample is judged on its own range, and no area is spent on
       resistor matching.
     - ``calib_mismatch``, doc/mc/calibration.csv

5. Review of the calibrated channel
===================================

The calibrated channel was read from a clean-clone CI run, with the search's
trials in the calib waveforms, the code sweeps between pixels and the ff_hot
mismatch samples, and one extra typ run at every corner with the spot at
7.1 to 7.9 px. The fix first proposed for R11 was then reviewed again, which
gave S1 to S5. Each finding is listed in the following table with the run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The worst position error lies between the benches' grid points. At
       code 8 a spot at 7.15 px reads 7.5 px at tt (0.35 px), while the
       position bench and the documents gave 0.25 px.
     - serious
     - The transfer bench steps a 100 pA spot up across one pixel in
       0.05 px steps and prints the worst error and the zone edges t_low
       and t_high. The documents quote its worst at each corner and give
       the grid figure as the grid's (design notes, section 3.37).
     - ``transfer_error`` at every corner (0.35 px at tt, 0.30 px at
       ss_cold and ff_hot), ``transfer_error_fine`` (stretch)
   * - S1
     - Fixed points near the transitions cannot see the worst case once t
       moves.
     - serious
     - The staircase covers the whole pixel from 6.9 to 8.1 px.
     - ``transfer_error``
   * - S2
     - Mismatch moves the transitions both ways, and the mismatch rows
       hold 7.4 px only.
     - serious
     - ``make mc`` runs the transfer bench on 20 samples at tt and ff_hot
       and tables each sample's applied code, t_low, t_high and worst
       error. The share within 0.5 px over the pixel is 0.65 at tt and 0.60
       at ff_hot, against 1.00 and 0.95 at 7.4 px. It stands in the
       pending list (design notes, section 3.42).
     - doc/mc/transfer.csv
   * - S3
     - The final-code rule has little freedom, so only a clamp
       min(found/2 + 1, K) remains.
     - moderate
     - Clamps K = 5, 6 and 7 were compared with the present rule on the
       same 20 samples at tt and ff_hot. No clamp raised the share beyond
       the sampling spread, and the present rule was kept (design notes,
       section 3.42).
     - design notes, section 3.42
   * - S4
     - The model's DC sweep gives one branch of the comparators'
       hysteresis.
     - moderate
     - The transfer is measured on transistors as a transient staircase,
       going up, so each side cell is met leaving and entering the winner
       set.
     - ``transfer_error``
   * - S5
     - A spot near a transition settles slowly, so a fixed hold with a
       last-quarter check fails there.
     - moderate
     - The bench's stepper holds each step until the winners have held for
       2 ms and a quarter of the hold, and at least 6 ms, because one
       mismatch sample at ff_hot decided 4.1 ms after its step. The
       transfer runs at 100 pA only (design notes, section 3.39).
     - ``transfer_error``, README section 2
   * - R12
     - The documents gave settling and the 10 pA range without their
       conditions. Steps ending beside a winner-count change settle
       slower, and 10 pA fails at 70 C.
     - moderate
     - Both conditions are stated.
     - README and datasheet

6. Review of the plan's additions for the detector
=================================================

The plan's additions were reviewed by hand calculation before the
two-dimensional detector was designed. Three findings bear on the detector,
and each is listed in the following table with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Two channels draw 1.32 uA, and a read-out of about 100 registers
       at 0.05 pJ each per sclk cycle adds 0.3 uA for one read of a chain
       of three each 1 ms, or 2.7 uA with sclk running free, which the
       simulated supply never sees because the logic runs in d_cosim.
     - serious
     - One bias_gen and one bench bias serve both channels, and sclk runs
       only during a read. The first read-out had 130 registers on sclk
       and drew 0.667 uA at the read activity from the flow's power
       report. The shift register is now the second synchroniser stage,
       the first stage is clocked through a clock gate only around a
       capture, and each search's clock stops once it is done (design
       notes, section 3.59).
     - ``xy_supply_analog``, ``xy_supply_logic`` and the goal
       ``xy_supply_ua`` (their sum)
   * - P2
     - The detector's benches would add about 4,800 core-seconds to CI.
     - serious
     - The reads, which take most of a detector run's time points, are made
       only where the frame row needs them, and the mismatch samples run
       without them. The detector's configuration runs beside the
       channel's in ``make test``. With every detector row in CI the run
       took 46 minutes, so the position sweep from 10 pA to 1 nA and the
       20 mismatch samples run in ``make xy-sweeps`` (design notes,
       section 3.61), and CI took 30 minutes.
     - CI wall time (README, section 3); doc/mc/xy_sweeps.csv
   * - P5
     - With sclk idle, the first capture edge would load a synchroniser
       stage that still holds the winners of the last read.
     - serious
     - load is held for three sclk edges and the frame is captured on the
       third, two edges after load is first sampled. The planted fault
       readout_captures_early.patch captures one edge early.
     - ``xy_frame_errors`` (a read after the spot's hold with sclk idle
       before it), ``xy_readout_bench`` (200 reads after idle spells), and
       the fault, caught by ``xy_readout_bench``

7. Open points
==============

A beam that is on long before the supply comes up leaves the lit
photodiodes forward-biased, and at 0 C ngspice cannot bring them back across
a step in the kit's junction charge (design notes, section 3.7). The ramp
bench therefore switches the beam on with the supply. No circuit holds the
dark copies off if the covered photodiode is discharged at full supply.
Neither case is covered by a row. Under mismatch 15 of 20 samples at tt
and 11 of 20 at ff_hot keep the error within 0.5 px over the whole pixel
(doc/mc/transfer.csv, on the extracted channel), below the stretch aim of
18 of 20 that the row mismatch_100pA meets at 7.4 px. Which device's offset
moves the zone edges most has not been run, and the transfer at 10 pA under
mismatch has not been run either.

The channel is drawn whole, and every channel row runs on its flat
extraction. The block and channel configurations each hold their DRC, LVS
and locked row, and the nets that benches probe or initialise carry labels
in the top cell (P4). Three points of the drawn channel stand open. The
mismatch record of the search, doc/mc/calibration.csv, comes from the
netlist before the channel was drawn and was not rerun. bias_gen and
cal_dac are long rows of about 160 um, so the channel is 404 um wide for an
array of 223 um, which a lenslet array that tiles channels beside its
subaperture would notice. The dark reference's upper device xmdreft is
drawn beside xmdref rather than above it as in the pixel. The bias bench's
dark ratio at tt is 0.943 on the extraction against 0.944 on the schematic,
and the pixel's matching to the reference under mismatch was not run apart
from the channel's mismatch rows.

The two-dimensional detector is built from the drawn blocks, but its pixel
array and its top are not drawn. Each line is a bench model with an
estimated 50 fF of wire, and the wiring between the blocks is estimated
from the drawn channel's. Its supply is judged as the worst 1 ms window of
the analog current, which falls in the first millisecond of the search at
code 0, plus the logic's current at the read activity, which flows only
while the detector measures. Its mismatch row runs 20 samples at tt with
the spot at (7.4, 9.1) px only, the other two detectors of the read-out
chain are read-out logic with fixed frames, and the position sweep holds
seven points rather than a staircase across a pixel.
