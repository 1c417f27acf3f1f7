# speckcentroid

speckcentroid is a 16-pixel winner-take-all spot locator for the
Hartmann-Shack wavefront sensor of an ophthalmic aberrometer, designed at
transistor level on the open SKY130 kit. Each pixel's photocurrent is copied
into a cell of a resistive winner-take-all ring. The cells near the top of
the lenslet spot win, a current comparator turns each cell's flow current
into a bit, and the centroid of the winning bits is the spot position. At
power-up a 4-bit current DAC is searched against the instrument's reference
beam for the highest code that still gives two winners, and a code midway
down the range of 2 to 4 winners is applied, so that the winners span the
spot's FWHM of 3 px wherever the reference lands within a pixel.

## 1. Block diagram and layout

The channel is one drawn macro, 404 um by 48 um (`make layout-png`): the
ring core along the top right, the sixteen comparators under it at the same
pitch, and bias_gen (bottom) and cal_dac at the left end, whose pins face a
channel of vertical metal 4 tracks.

![Layout of the channel](doc/channel_layout.png)

```
 photodiode k ──► cascode ──► PMOS mirror ──► sense node v_k ──► flow MF_k ──► ccomp_k ──► win_k
  (bench, 1 pF)   (vcas)        │  └──► sum             │ sense MS_k (gate c_k)
       ▲                        │                        c_k ──[MR, gate vres]── c_k+1   (ring, 15 → 0)
       └── dark copy (vdark)    │                        sink MK_k (vsink)
 covered photodiode ──► bias_gen ──► vdark (one pfet copy into every photodiode node)
 ibias (bench) ──────► bias_gen ──► vcas, vsink, vth, vdac
 sum ──► level diode (less one dark copy) ──► follower ──► replica source ◄── DAC(code) ──► vres
 win[15:0] ──► wta_cal (SystemVerilog, 10 kHz) ──► code[3:0], done
```

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| ring_cell | design/ring_cell.spice | dark-current copy on the photodiode node, photodiode cascode, cascoded PMOS mirror, sense, flow with its gate as a port, compensation capacitor, sink and active resistor |
| ring_core | design/ring_core.spice, layout/ring_core.tcl | 16 cells and two dummies, ring closed from cell 15 to cell 0 |
| ccomp | design/ccomp.spice, layout/ccomp.tcl | flow mirror, threshold sink, starved first stage with hysteresis, output inverter, one cell at the core's pitch |
| cal_dac | design/cal_dac.spice, layout/cal_dac.tcl | level diode, dark residual copy off the sum, follower, binary DAC, replica of eight ring resistors in series |
| bias_gen | design/bias_gen.spice, layout/bias_gen.tcl | self-cascode mirrors from the bench current, dark-current reference on the covered photodiode |
| speckcentroid | design/speckcentroid.spice, layout/speckcentroid.tcl | the channel: the four drawn blocks and the wiring between them |
| wta_cal | rtl/wta_cal.sv | synchronisers, settle timer, successive approximation of code bits 3 to 1, applied code, done |

Every block is drawn by one Magic Tcl script that places the kit's device
generators and wires them on metal, with the drawing primitives in
layout/draw.tcl. The core is one row of 18 identical cells at a pitch of
12.4 um, 223 um by 28 um, with every current flowing the same way. Magic
writes the channel's LEF beside its GDS for a chip's floorplan.

## 2. Results

The figures below come from `bash .ci/run` on a clean clone of commit
20896ea with an empty HOME and ../shared beside it. The run builds
everything, runs the main command `make typ SPOT=7.4 IPEAK=100p`, then
`make test`, which runs `signoff run` on the configurations of the four
drawn blocks (signoff/ring_core.toml, ccomp.toml, cal_dac.toml,
bias_gen.toml), of the drawn channel (signoff/channel.toml), then
signoff/speckcentroid.toml and signoff/crossings.toml. Every channel bench
simulates the whole drawn channel as Magic extracts it flat on that run
(capacitance only), the four blocks and the wiring between them; signoff's
value table labels it "configured". Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C). The
whole CI run took 1330 s (22.2 minutes) of wall time on 8 cores, with 888 s
for the channel's rows, 105 s for its planted faults and 124 s for the
crossed corners. Its longest single simulation was the loop bench at
ss_cold, 215 s on one core (from its run folder's file times). The
transfer bench took 134 to 153 s at each corner, and the model bench, which
runs ten position sweeps on five workers, about 180 s. The datasheet was
written from that run's own sign-off folders by `make datasheet-doc
DATASHEET_RUNS=build/signoff`.

Each drawn block passes its own configuration with zero DRC errors in
KLayout and Magic, an LVS match and its locked row at every corner, as the
following table gives (same CI run, extraction with capacitance only). The
wiring figure is the sum of the extracted capacitance, and the channel's
holds the wiring inside its blocks as well as between them.

| Cell | Area (um2) | Wiring (fF) | Locked row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring_core | 6262 | 1301 | core_winners (2 to 4) | 2 | 2 | 2 |
| ccomp (one of 16) | 228 | 45 | ccomp_threshold (5 to 15 nA) | 9.47 nA | 9.32 nA | 9.11 nA |
| cal_dac | 3229 | 501 | dac_follower_gain (0.9 to 1.1) | 0.983 | 0.984 | 0.984 |
| bias_gen | 2028 | 418 | bias_sink (17 to 23 nA) | 20.31 nA | 20.15 nA | 20.48 nA |
| speckcentroid (channel) | 19509 | 2996 | channel_winners (2 to 4) | 2 | 2 | 2 |

The channel's configuration also checks the LEF that Magic writes, and its
planted fault (the outputs of comparators 6 and 7 crossed on their way to
the pins, tests/faults/comparator_outputs_crossed.patch) is caught by its
LVS.

The following table gives the worst figure of each row of the channel over
its corners. The status names the netlist: "extracted channel" for the
channel, "model" for the Verilog-A model fitted from the blocks, "RTL" and
"routed" for the logic. The typ bench, and so every mismatch row,
calibrates against a reference at 7.5 px, between two pixels; the other
benches calibrate at 8.0 px unless the row names another position.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| locate_typ: winners, 7.4 px, 100 pA | 2 to 4 | 2 | tt | met, extracted channel |
| locate_corners: winners, 7.4 px, 100 pA | 2 to 4 | 2 | every corner | met, extracted channel |
| transfer_error (own row): worst error, spot stepped from 6.9 to 8.1 px in 0.05 px steps, 100 pA, calibrated at 7.5 px | at most 0.5 px | 0.35 px | tt | met, extracted channel |
| transfer_error_fine (own stretch row): the same | at most 0.3 px | 0.35 px | tt | missed at tt (0.30 px at ss_cold and ff_hot), pending |
| position_error: worst error on the 7-position grid, 100 pA | at most 0.5 px | 0.25 px | every corner | met, extracted channel |
| position_error_range: worst error on the 7-position grid, 10 pA to 1 nA | at most 0.5 px | 0.25 px | tt | met, extracted channel |
| mismatch_10pA: share within 1 px, 20 samples | at least 0.9 | 1.00 | tt | met, extracted channel |
| mismatch_100pA (stretch): share within 0.5 px, spot at 7.4 px | at least 0.9 | 1.00 | tt | met at 7.4 px, extracted channel; 0.75 at tt and 0.55 at ff_hot over the whole pixel (make mc-transfer), pending |
| settling: one-pixel step between pixel centres (7.0 and 8.0 px), 100 pA | at most 3 ms | 1.50 ms | tt | met, extracted channel |
| settling_10pA (stretch): the same step, 10 pA | at most 20 ms | 14.1 ms | tt | met, extracted channel |
| calibration_cycles, from discharged photodiodes | at most 40 | 32 | every corner | met, extracted channel with the logic in d_cosim |
| calibration_winners | 2 to 4 | 3 | every corner | met, extracted channel with the logic in d_cosim |
| supply_current | at most 1.5 uA | 0.66 uA | tt | met, extracted channel |
| loop_stability: winning cell and level follower, 10 pA and 1 nA, every code | at least 45 deg | 76.7 deg | ff_hot | met, schematic cells with the channel's extracted wiring |
| model_agreement: signed errors, 7 positions at 10, 30, 100, 300 pA and 1 nA | at most 0.15 px | 0.00 px | tt | met, model against extracted channel |
| logic_bench: failed checks, 16 cases around the model | 0 | 0 | no corner | met, RTL in d_cosim with the model |
| logic_reset: outputs unknown after reset | 0 | 0 | Icarus | met, RTL |
| logic_setup_slack, slow corner, 5% derate | at least 0 ns | 9.26 ns | ss_n40C_1v60 | met, routed |
| logic_hold_slack, fast corner, 5% derate | at least 0 ns | 0.09 ns | ff_n40C_1v95 | met, routed |
| logic_route: routing, DRC and antenna violations | 0 | 0 | flow | met, routed |
| dark_mismatch_hot (own row): share within 0.5 px, 20 samples | at least 0.9 | 0.95 | ff_hot | met, extracted channel |
| calib_reference (own row): winners at done, reference at 7.25, 7.5 and 7.75 px | 2 to 4 | 2 | every corner | met, extracted channel with the logic in d_cosim |
| code_margin_reference (own row): applied code to the edge of the 2-to-4 range, same positions | at least 2 codes | 7 | every corner | met, extracted channel |
| calib_mismatch (own row): share of 20 samples with 2 to 4 winners at done, reference at 7.5 px | at least 0.95 | 1.00 | tt, ff_hot | met, extracted channel with the logic in d_cosim |
| code0_winners, code_monotonic (own rows) | 4, 1 | 16, 1 | every corner | met, extracted channel |
| code_window, code15_winners, code_final_margin (own rows) | 2, 2, 2 | 10, 1, 4 | ff_hot | met, extracted channel |
| level_tracking (own row) | 0.9 to 1.1 | 1.027 | ff_hot | met, extracted channel |
| replica_ratio (own row): fitted ring over replica specific current | 6 to 10 | 7.89 | tt | met, model fitted from the schematic blocks |
| ramp_cycles, ramp_winners (own rows): calibration after a 100 us supply ramp from 0 V | 40, 2 to 4 | 32, 3 | every corner | met, extracted channel with the logic in d_cosim |
| ramp_lit_winners (own row): the same with the reference beam switched on with the supply | 2 to 4 | 3 | every corner | met, extracted channel with the logic in d_cosim |

The channel's accuracy is the transfer bench's worst error over one pixel.
After calibration at 7.5 px it steps a 100 pA spot up from 6.9 to 8.1 px in
0.05 px steps and holds each step at least 6 ms and until its winners have
held for 2 ms and a quarter of the hold. A binary winner set reads the spot
in half-pixel steps, and with three winners reaching t from each pixel
centre the worst error is the larger of t and 0.5 px - t. At the applied
code 8 the CI run gives 0.35 px at tt (t = 0.15 px on both sides) and
0.30 px at ss_cold and ff_hot (t = 0.20 px), within the specification's
0.5 px. The 0.25 px of the position rows is the figure of their
quarter-pixel grid, where a centred spot's count never changes. `make
mc-transfer` (doc/mc/transfer.csv, rerun on the extracted channel at
commit 20896ea) runs the transfer bench on the 20 mismatch samples at tt
and at ff_hot. 15 of 20 samples at tt and 11 of 20 at ff_hot stay within
0.5 px over the whole pixel (worst 0.60 and 0.80 px), against 20 of 20 and
19 of 20 at 7.4 px, because the cells' own offsets move each edge of the
three-winner zones by up to 0.35 px. On the earlier netlist the same run
gave 13 and 12 of 20, and clamps of the applied code at 5, 6 and 7 gave 22
to 25 of 40 samples against the present rule's 25 of 40, within the
sampling spread, so the rule stays (design notes, section 3.42). Both figures below their aims stand in the pending
list. The transfer at 10 pA, which the required row mismatch_10pA (within
1 px) would need over the whole pixel, was not run. At the kept code the
10 pA settling is 14.1 ms (settle bench, tt) and the recovery of the 20
typ samples at 10 pA is 9.58 ms (median) to 32.1 ms (worst), both from the
CI run above on the extracted channel. The position, mismatch, settling and
recovery figures at 10 pA hold at tt. At 70 C a 10 pA spot fails, because
the residual dark current spreads the winners over about half the ring.

The search keeps a trial bit while at least two cells win, tries bits 3 to
1 and applies found/2 + 1, midway between the found code and code 2, where
the range of 2 to 4 winners begins at the latest. With the reference at
8.0 px the three-winner window runs from code 1 to 12 at tt, 1 to 14 at
ss_cold and 2 to 11 at ff_hot, and the search applies codes 7, 8 and 6. With
the reference at 7.25, 7.5 or 7.75 px the count never falls below two, and
the search applies code 8, seven codes inside the range. `make mc`
(doc/mc/calibration.csv, recorded before the channel was drawn, on the
extracted core with the other blocks as schematics, and not rerun on the
drawn channel) runs the calib and codesweep benches of 20
mismatch samples at tt and ff_hot with the reference at 7.0, 7.25, 7.5, 7.75
and 8.0 px: all 200 end with 2 to 4 winners, and in each of the 178 samples
whose code sweep settled the applied code lies at least one code inside its
own range. The other 22 code sweeps failed as unsettled at code 0, which is
never a trial, and stand in the table as misses. In 12 of the 200 a side
cell still changes state up to 7.1 ms after done (within 2 to 4 winners),
so those samples count 48 to 105 cycles (design notes, section 3.36).

The supply current includes the 50 nA bench bias. With the routed logic's
leakage of 1.12 nW at tt_025C_1v80 (flow bench, 0.62 nA from 1.8 V) added,
it is 0.662 uA, and it is 0.550 uA while the channel measures. After
calibration the first reading that stays comes 2.02 ms after done at tt,
2.12 ms at ss_cold and 2.94 ms at ff_hot for a 100 pA spot at 7.4 px, and
9.58 ms (median) to 32.1 ms (worst) over the 20 samples at 10 pA. The
position and settle benches wait 8 ms + 1.2 nA/ipeak ms before their first
hold (datasheet, section 6.4). One of the 20 mismatch samples at ff_hot
recovers only 21.5 ms after a 100 pA spot appears, so the typ bench holds
20 ms + 1.2 nA/ipeak ms (design notes, section 3.52).

The logic (rtl/wta_cal.sv) routes through the stock OpenROAD flow on
sky130hd at 10 kHz into 187 cells and 2369 um2 of cell area. Its bench runs
16 cases in d_cosim around the channel model (reference at 3.0, 7.25, 7.4,
7.5, 7.75, 8.0 and 12.0 px, at 0.3 and 3 nA, the ring's conductance scaled
by 0.5 to 4, a reset in mid-search), each checking the final code against
the model's own count table, that code at least one code inside the table's
2-to-4-winner range, done within 40 cycles and code and done held
afterwards.

The model (model/speckcentroid.va) is fitted afresh at each run from block
simulations of the schematics of the ring cell, bias_gen, cal_dac and
ccomp. The model bench runs the position bench on the model and on the
extracted channel at 10, 30, 100, 300 pA and 1 nA, and their winner sets are
equal at all 35 points. `make
sweep` records the model every 0.05 px from 2.0 to 13.0 px at eight
intensities from 1 pA to 3 nA (doc/sweep/), calibrated at code 7 by the
calib bench on the model, with no miss in 3536 points and the same winner
sets as the transistors' position bench at all 35 of its points.

The crossed corners (signoff/crossings.toml: ss at 0 C and 1.62 V with low R
and C, ff at 70 C and 1.62 V, ff at 70 C and 1.98 V with high R and C, tt at
0 C and at 70 C) meet all 15 of their rows. The design notes give their
figures. The datasheet (doc/datasheet.md, `make datasheet`) gives every
figure with its conditions and run.

`signoff/pending` lists no unmet row of the specification. It names two
figures below an aim: the stretch row transfer_error_fine at tt (0.35 px
against 0.3 px) and the share within 0.5 px over the whole pixel under
mismatch (0.75 and 0.55 against the stretch aim of 0.9). It also names the
parts of the two-dimensional detector that are not built yet, its drawn
pixel array and top (section 3), and CI prints it.

## 3. Two-dimensional detector

speckcentroid_xy locates one lenslet spot on a subaperture of 16 by 16
pixels at 25 um, 400 um square. Each pixel is split into quarters: the row
photodiode takes two diagonal quarters and the column photodiode the other
two, so both are centred on the pixel. The 16 row lines feed the pd inputs
of one ring (y) and the 16 column lines another (x), and each ring cell's
cascode holds its line. The detector is built from the channel's drawn
blocks, two ring_core, 32 ccomp and two cal_dac, with one bias_gen and one
bench bias shared by both axes. Two instances of wta_cal calibrate both
rings at once from one clock and reset, and done is asserted when both are
done. xy_readout shifts a 42-bit frame out on sdo.

```
 subaperture 16 x 16 px         column line x_j ──► x channel (ring_core, 16 ccomp, cal_dac) ──► win_x[15:0]
 +-----+-----+  pixel (i, j)    row line y_i    ──► y channel (ring_core, 16 ccomp, cal_dac) ──► win_y[15:0]
 | row | col |                  covered line    ──► bias_gen (shared) ──► vcas, vdark, vsink, vth, vdac
 +-----+-----+                  win_x ──► wta_cal (x) ──► code_x, done_x      clk, rst_n
 | col | row |                  win_y ──► wta_cal (y) ──► code_y, done_y      done = done_x & done_y
 +-----+-----+                  xy_readout: load, sclk, sdi ──► {win_x, win_y, code_x, code_y, done_x, done_y} ──► sdo
```

The detector's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| x0 to x15, y0 to y15 | in | column and row lines of the subaperture |
| pdark | in | covered line, the dark-current reference of both rings |
| ibias | in | bias current, 50 nA |
| clk, rst_n | in | calibration clock (10 kHz) and reset of both searches and the read-out |
| load | in | read request, held high for three rising edges of sclk |
| sclk | in | serial clock, up to 1 MHz, running only during a read |
| sdi | in | serial data from the next detector of a chain |
| sdo | out | serial frame, most significant bit first, changing on sclk's falling edge |
| done | out | both calibrations done |
| vdd, vss | supply | 1.8 V and ground |

Each frame bit passes two registers on sclk: a first stage that is clocked
through a clock gate on the four edges around a capture, and the shift
register itself. The frame is captured on the third rising edge of a read,
two edges after load is first sampled, so a read after an idle spell never
returns the last read's frame. The frame is win_x[15:0], win_y[15:0],
code_x[3:0], code_y[3:0], done_x and done_y, and the frames of a chain
follow each other on sdo. The files are design/speckcentroid_xy.spice (the
analog top, with estimated wiring between the drawn blocks, since the top
is not drawn), rtl/xy_logic.sv, rtl/xy_readout.sv and rtl/clock_gate.sv,
and bench/pixel_array.spice, the array's bench model: each line is the
kit's photodiode with the summed area and perimeter of its 32 quarters and
its wire (1.25 pF and 0.78 pA of dark current at 27 C, 244 pA at 70 C,
from `make xy-line`),
with a current source that sums a spot of FWHM 3 px over those quarters. A
spot then gives a line peak of about 1.6 times the pixel peak.

The detector's rows are the project's own, in
signoff/speckcentroid_xy.toml, and no limit of the specification is eased
for them. The figures below come from `bash .ci/run` on a clean clone of
commit ee5b4a9 with an empty HOME and ../shared beside it, which runs that
configuration beside the channel's in `make test`. Every analog bench runs
the four drawn blocks as Magic extracts them (capacitance only) with the
top's estimated wiring, the pixel array's bench model and the detector's
logic in d_cosim, and calibrates from discharged lines against the 1 nA
reference at (7.5, 8.0) px unless the row names another position. The
spot under test is at (7.4, 9.1) px. The chain's other two detectors are
read-out logic with fixed frames.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| xy_winners_x, xy_winners_y: winners after calibration, 100 pA | 2 to 4 | x 2, y 3 | every corner | met, drawn leaves |
| xy_error_x, xy_error_y: position error, 100 pA | at most 0.5 px | 0.10 px, 0.10 px | every corner | met, drawn leaves |
| xy_frame_errors: frame bits read through a chain of three that differ from the pins, a read after done and a read after the spot's hold with sclk idle before it | 0 | 0 | every corner | met, drawn leaves with the logic in d_cosim |
| xy_position: worst error on either axis at (2, 2), (13, 13), (2, 13), (13, 2), (7.25, 7.75), (10.3, 4.6) and (5.5, 11.2) px, 100 pA | at most 0.5 px | 0.30 px | tt (0.25 px at ss_cold and ff_hot) | met, drawn leaves |
| xy_settle: settling of the moving axis after a one-pixel step in x, then in y, each way, 100 pA | at most 3 ms | 1.14 ms | tt | met, drawn leaves |
| xy_settle_other_axis: winner changes of the other axis during those steps | 0 | 0 | every corner | met, drawn leaves |
| xy_calib_cycles, xy_calib_winners_x and _y: reference at (7.5, 8.0) px | 40, 2 to 4 | 32, x 2, y 3 | every corner | met, drawn leaves with the logic in d_cosim |
| xy_calib_reference_x and _y, xy_calib_reference_cycles: reference at (7.25, 7.75) px | 2 to 4, 40 | x 2, y 2, 32 | every corner | met, drawn leaves with the logic in d_cosim |
| xy_supply_analog: largest 1 ms mean of the supply from reset release, both channels and the shared bias | at most 1.5 uA | 1.202 uA | tt | met, drawn leaves |
| xy_supply_logic: the routed logic at the read activity (one read of a chain of three, 129 sclk cycles, each 1 ms; clk at 10 kHz) from the flow's power report | at most 1.5 uA | 0.237 uA | tt_025C_1v80 | met, routed |
| xy_supply_ua (goal): the two together | at most 1.5 uA | 1.439 uA | tt | met |
| xy_readout_bench, xy_readout_reset: failed checks of 610 reads (3,915 checks), unknown sdo after reset | 0, 0 | 0, 0 | Icarus | met, RTL |
| xy_logic_setup_slack, xy_logic_hold_slack | at least 0 ns | 7.70 ns, 0.095 ns | ss_n40C_1v60, ff_n40C_1v95 | met, routed |
| xy_logic_route: routing, DRC and antenna violations | 0 | 0 | flow | met, routed |
| xy_position_range (make xy-sweeps): the same points at 10, 30, 300 pA and 1 nA | at most 0.5 px | 0.30 px | tt, every peak | met, drawn leaves |
| xy_mismatch (make xy-sweeps): share of 20 mismatch samples within 0.5 px on both axes, 100 pA | at least 0.9 | 0.90 (18 of 20) | tt | met, drawn leaves |

The detector's supply is the worst analog window plus the logic's mean
current, a sum that no instant reaches: the worst window falls in the first
millisecond after reset release, while every ring cell still wins at code
0, and the reads happen only while the detector measures, when the analog
part draws 0.971 uA (xy_typ's supply_meas_ua at tt). The two channels
share one bias_gen and one bench bias, and draw 1.202 uA at their worst
against 0.661 uA for the channel alone (supply_current). With sclk running
freely at 1 MHz the logic would draw 1.63 uA (the flow bench's
logic_power_free_nw over 1.8 V). The planted fault
tests/faults/readout_captures_early.patch, which captures the frame one
edge early, is caught by xy_readout_bench.

The logic (two wta_cal, xy_readout and three clock gates) routes through
the stock OpenROAD flow on sky130hd into 529 cells and 7457 um2 of cell
area. The read-out bench runs 200 reads after idle spells, 100 reads with
load raised again during a shift and 300 reads with frames changing at
random times against a 1 MHz sclk, through a chain of three.

The CI run took 1814 s (30.2 minutes) of wall time on 8 cores. The
channel's rows took 1368 s and its faults 102 s, the detector's rows 1096 s
beside them, and the crossed corners 110 s. The longest single simulation
was the detector's xy_typ at ff_hot, about 815 s on one core while both
configurations shared the cores (from its run folder's file times). With
the long sweeps in CI as well, an earlier clean-clone run (commit 85807a0)
took 2780 s, so `make xy-sweeps` runs them apart (design notes, section
3.61). The two rows marked make xy-sweeps come from that target on a clean
clone of commit cde33cb with an empty HOME (SIGNOFF PASS on all 23 rows of
signoff/speckcentroid_xy_sweeps.toml, 953 s for the rows on 8 cores),
recorded in doc/mc/xy_sweeps.csv. Samples 6 and 17 miss by one cell on
one axis (0.6 px). Of the other 18, 12 read within 0.1 px on both axes and
6 read 0.4 px on one axis. The design notes give the line's capacitance and dark current at 0,
27 and 70 C (section 6.1) and the pixel mirror's headroom at the 1.6 nA
line peak at ss_cold (section 6.2).

## 4. Tools

The project needs ngspice 45 with XSPICE and Verilator (for `ngspice
vlnggen`), OpenVAF (the channel model), Icarus Verilog (the reset test of
the logic), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys
(the route of the logic on sky130hd), Magic and netgen (the layout and its
checks), KLayout (its DRC deck, and its Python module through `$PYTHON_EXE`
for the layout picture), the SKY130 kit under `$PDK_ROOT`, Python 3 with
numpy, scipy, pytest and matplotlib (the plots of the sweep and the
datasheet), and the sign-off command `signoff`. The sign-off command judges
every row of the specification and is a tool that the project needs, not
part of it. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list.

## 5. Use

The main job runs the whole channel at typical, with the calibration logic
in d_cosim and the extracted channel, and prints the winner vector, its
centroid and the position error:

    make typ SPOT=7.4 IPEAK=100p

The detector's main job runs xy_typ at typical with both channels, their
logic and the read-out chain, and prints both winner vectors, both
centroids and both errors, with the frame read through the chain:

    make xy SPOT_X=7.4 SPOT_Y=9.1 IPEAK=100p

The tests (pytest of the measurement code, then `signoff run` on every
configuration, the detector's beside the channel's) are run by:

    make test

`make typ` takes `REFERENCE` too, the reference spot's position in px
(7.5 by default). Every target builds what it needs from a clean clone, the
layout, the Verilator library of the logic and the compiled model included.
The other targets are `make calib` (the calibration bench at tt with the
reference at 7.25, 7.5, 7.75 and 8.0 px), `make corners` (every bench at
ss_cold and ff_hot), `make mc` (the transfer bench of 20 samples at tt
and ff_hot, tabled in doc/mc/transfer.csv, which `make mc-transfer` runs
alone, then the seeded mismatch rows and the calib and codesweep benches of
20 samples at tt and ff_hot with the reference at 7.0 to 8.0 px, tabled in
doc/mc/calibration.csv), `make layout`
(draws every block and the channel, runs DRC, LVS, extraction and the row
of each, then reruns typ on the extracted channel), `make crossings`,
`make layout-png` (doc/channel_layout.png), `make flow` (the logic through
the stock OpenROAD flow), `make xy-flow` (the detector's logic through the
same flow), `make xy-line` (one array line's capacitance and dark current
at 0, 27 and 70 C), `make xy-compliance` (the pixel mirror's headroom on the
line peak at ss_cold), `make sweep` (the model over sub-pixel positions
and intensities, recorded in doc/sweep/) and `make datasheet`
(doc/datasheet.md from a fresh sign-off run and the sweep; `make
datasheet-doc` writes it from runs that already exist).

## 6. Folders

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block |
| layout/ | the Magic Tcl scripts of the four blocks and of the channel, their shared drawing primitives and the picture generator |
| bench/ | ngspice decks, the photodiode and pixel array models and the bench harness; bench/transfer/ holds the transfer bench's stepper, bench/loop/ the loop deck and the script that puts the channel's extracted wiring on it, bench/xy/ the detector's decks, harness and read-out chain, bench/xy_readout/ the read-out's self-checking bench and reset test in Icarus |
| rtl/ | calibration logic and its d_cosim wrapper, the detector's logic, read-out and clock gate |
| measure/ | post scripts that read the sampled winner bits and print the figures |
| bench/logic/ | the logic's self-checking bench around the model and its reset test in Icarus |
| model/ | the Verilog-A model of the channel, its fit from the blocks, the model bench and the sweep |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and figures of the logic; flow/xy_logic/ those of the detector's logic |
| tests/ | pytest tests of measure/, model/ and the logic bench, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the sweep and mismatch records and the layout picture |
