# speckcentroid

speckcentroid is a 16-pixel winner-take-all spot locator for the
Hartmann-Shack wavefront sensor of an ophthalmic aberrometer, designed at
transistor level on the open SKY130 kit. Each pixel's photocurrent is copied
into a cell of a resistive winner-take-all ring. The cells near the top of
the lenslet spot win, a current comparator turns each cell's flow current
into a bit, and the centroid of the winning bits is the spot position. At
power-up a 4-bit current DAC is searched against the instrument's reference
beam until the ring gives three winners, so that the winners span the spot's
FWHM of 3 px.

## 1. Block diagram

```
 photodiode k ──► cascode ──► PMOS mirror ──► sense node v_k ──► flow MF_k ──► ccomp_k ──► win_k
  (bench, 1 pF)   (vcas)        │  └──► sum             │ sense MS_k (gate c_k)
                                │                        c_k ──[MR, gate vres]── c_k+1   (ring, 15 → 0)
                                │                        sink MK_k (vsink)
 covered photodiode ──► bias_gen ──► vdark (dark copy on every v_k and 16× on sum)
 ibias (bench) ──────► bias_gen ──► vcas, vsink, vth, vdac
 sum ──► level diode ──► follower ──► replica source ◄── DAC(code) ──► vres
 win[15:0] ──► wta_cal (SystemVerilog, 10 kHz) ──► code[3:0], done
```

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| ring_cell | design/ring_cell.spice | photodiode cascode, cascoded PMOS mirror, dark sink, sense, flow, sink and active resistor |
| ring_core | design/ring_core.spice | 16 cells and two dummies, ring closed from cell 15 to cell 0 |
| ccomp | design/ccomp.spice | flow mirror, threshold sink, starved first stage with hysteresis, output inverter |
| cal_dac | design/cal_dac.spice | level diode less 16 dark copies, follower, binary DAC, replica |
| bias_gen | design/bias_gen.spice | self-cascode mirrors from the bench current, dark-current copy |
| speckcentroid | design/speckcentroid.spice | the channel with wire loads |
| wta_cal | rtl/wta_cal.sv | synchronisers, settle timer, successive approximation, done |

## 2. Results

The figures below come from `signoff run signoff/speckcentroid.toml` as
`bash .ci/run` runs it on a clean clone (schematic netlists with estimated
wire loads, because the core is not drawn yet). Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). That run took 12.4 minutes
of wall time on 8 cores, and its longest single simulation (the settle bench
at 10 pA) about 2.5 minutes on one core.

The following table gives the worst figure of each row over its corners.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| locate_typ: winners, 7.4 px, 100 pA | 2 to 4 | 2 | tt | met, schematic |
| locate_corners: winners, 7.4 px, 100 pA | 2 to 4 | 2 | every corner | met, schematic (extracted pending) |
| position_error: worst error, 100 pA | at most 0.5 px | 0.25 px | every corner | met, schematic (extracted pending) |
| position_error_range: worst error, 10 pA to 1 nA | at most 0.5 px | 0.25 px | tt | met, schematic |
| mismatch_10pA: share within 1 px, 20 samples | at least 0.9 | 1.00 | tt | met, schematic |
| mismatch_100pA (stretch): share within 0.5 px | at least 0.9 | 0.95 | tt | met, schematic |
| settling: one-pixel step, 100 pA | at most 3 ms | 0.89 ms | every corner | met, schematic (extracted pending) |
| settling_10pA (stretch) | at most 20 ms | 7.4 ms | tt | met, schematic |
| calibration_cycles | at most 40 | 33 | every corner | met, schematic |
| calibration_winners | 2 to 4 | 3 | every corner | met, schematic |
| supply_current | at most 1.5 uA | 0.63 uA | tt | met, schematic |
| loop_stability (level follower only) | at least 45 deg | 76 deg | every corner | follower met; sense and flow loop pending |
| model_agreement | at most 0.15 px | | | pending, no model yet |
| logic_bench, logic_reset, logic slack and route | | | | pending, not built yet |
| dark_mismatch_hot (own row) | at least 0.9 | 0.40 | ff_hot | missed, pending |
| code0_winners, code_monotonic, code_window (own rows) | 4, 1, 2 | 7, 1, 13 | every corner | met, schematic |
| level_tracking (own row) | 0.9 to 1.1 | 0.94 | every corner | met, schematic |

The supply current includes the 50 nA bench bias. Logic leakage is not
included, because the logic has not been through the flow yet.

Rows that are not met or not built stand in `signoff/pending` with their
reason, and CI prints that list.

## 3. Tools

The project needs ngspice 45 with XSPICE and Verilator (for `ngspice
vlnggen`), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and scipy,
and the sign-off command `signoff`. The sign-off command judges every row of
the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list.

## 4. Use

The main job runs the whole channel at typical, with the calibration logic
in d_cosim, and prints the winner vector, its centroid and the position
error:

    make typ SPOT=7.4 IPEAK=100p

The tests (pytest of the measurement code, then `signoff run` on the
configuration) are run by:

    make test

Both commands build what they need, the Verilator library of the logic
included. The other targets are `make calib` (the calibration bench at tt),
`make corners` (every bench at ss_cold and ff_hot) and `make mc` (the seeded
mismatch rows). The targets `make layout`, `make sweep` and `make datasheet`
are not built yet and are listed in `signoff/pending`.

## 5. Folders

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block |
| bench/ | ngspice decks, the photodiode model and the bench harness |
| rtl/ | calibration logic and its d_cosim wrapper |
| measure/ | post scripts that read the sampled winner bits and print the figures |
| tests/ | pytest tests of measure/, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
