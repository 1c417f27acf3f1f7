# ======================================================================
#  blocks.py  -  block simulations and the fit of the model
# ======================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .spice import ROOT, SpiceError, read_table, run

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# bench conditions, as in bench/harness.spice
BIAS_CURRENT = "50n"
WINNER_SENSE_NODE = 0.8
SENSE_DRAINS = (0.6, 0.8, 1.0)
WINNER_RING_NODE = 0.27
WINNER_FLOW_GATE = 0.64
WINNER_VRES = 0.95
SINK_SPAN = 0.15
TRIANGLE_TOP = 20e-3
TRIANGLE_SLOPE = 40e-9 / 20e-3
FLOW_DRAIN = 1.3
RING_STEP = 0.005
SUM_NODE = 0.25
REFERENCE_PEAK = 1e-9

# fit windows, the currents each device carries in the ring
SENSE_WINDOW = (5e-12, 3e-9)
FLOW_WINDOW = (2e-9, 300e-9)
CASCODE_WINDOW = (3e-12, 3e-9)
FLOW_SOURCES = (0.25, 0.30, 0.35, 0.40)
RING_SOURCES = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45)
SUM_CURRENTS = ("0.032n", "0.1n", "0.32n", "1n", "3.2n", "10n")
LOW_SUM_CURRENTS = ("3.2p", "10p")
LEVEL_WINDOW = (3e-12, 3.3e-9)
PIXEL_CURRENTS = ("0", "3p", "10p", "30p", "100p", "300p", "1n", "3n")
CODES = range(16)
FINAL_CODE = 6
RING_MARGIN = 0.1


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def echoed(log, tag, count):
    """Rows of 'TAG v1 v2 ...' that a deck echoed, each with COUNT numbers."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != count + 1:
                raise SpiceError(f"unparsed line: {line}")
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                raise SpiceError(f"unparsed line: {line}") from None
    if not rows:
        raise SpiceError(f"no '{tag}' line in the log")
    return np.array(rows)


# ----------------------------------------------------------------------
#  Fitted parameters
# ----------------------------------------------------------------------

@dataclass
class Fit:
    """Model parameters (SI units) with the bias points they came from."""
    params: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)

    def model_card(self, name="speckcentroid_model", extra=None):
        values = dict(self.params)
        values.update(extra or {})
        pairs = [f"+ {key}={value:.8g}" for key, value in values.items()]
        return "\n".join([f".model {name} speckcentroid"] + pairs) + "\n"


# ----------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------

def preamble(title, header, netlist=None, extra=()):
    lines = [f"* {title}", f".include {Path(header).resolve()}"]
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve()}")
    lines += [f".include {ROOT / path}" for path in extra]
    lines += ["vsup vdd 0 {vdd}"]
    return lines


def bias_deck(header):
    lines = preamble("bias lines and dark reference", header, None,
                     ["design/bias_gen.spice", "bench/photodiode.spice"])
    lines += [
        f"ibench vdd ibias {BIAS_CURRENT}",
        "rbench vdd ibias 1g",
        "vdark_probe pdark pdark_junction 0",
        "xpdark pdark_junction covered_photodiode",
        "xbias ibias pdark vcas vdark vsink vth vdac vdd 0 bias_gen",
        ".control", "set num_threads=1", "op",
        "echo bias $&v(vcas) $&v(vdark) $&v(vsink) $&v(vth) $&v(vdac)"
        " $&i(vdark_probe) $&v(pdark)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def cell_deck(header, bias):
    """The schematic ring cell with every port driven. The pixel path is
    cut (vcas at 0) while the ring devices are swept, and c is grounded
    while the pixel path is measured."""
    lines = preamble("ring cell devices", header, None, ["design/ring_cell.spice"])
    lines += [
        "vpd    pd     0  0.25",
        "vc     c      0  0.35",
        "vcn    cnext  0  0.35",
        f"vout   out    0  {FLOW_DRAIN}",
        f"vsum   sum    0  {SUM_NODE}",
        f"vv     v      0  {WINNER_SENSE_NODE}",
        "vfg    fg     0  0",
        "vcas   vcas   0  0",
        "vdark  vdark  0  {vdd}",
        f"vsink  vsink  0  {bias['vsink']:.6f}",
        "vres   vres   0  0",
        "xcell pd c cnext out sum v fg vcas vdark vsink vres vdd 0 ring_cell",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc vc 0.05 0.6 0.0025",
        "wrdata sink.txt i(vc)",
    ]
    for drain in SENSE_DRAINS:
        lines += [f"alter vv dc={drain}", "dc vc 0.05 0.6 0.0025",
                  f"wrdata sense_{drain:.2f}.txt i(vv)"]
    lines += [f"alter vv dc={WINNER_SENSE_NODE}"]
    for source in FLOW_SOURCES:
        lines += [f"alter vc dc={source}", f"alter vcn dc={source}",
                  "dc vfg 0.4 1.3 0.0025", f"wrdata flow_{source:.2f}.txt i(vout)"]
    lines += ["alter vfg dc=0"]
    for source in RING_SOURCES:
        lines += [f"alter vc dc={source}", f"alter vcn dc={source + RING_STEP}",
                  "dc vres 0.5 1.4 0.0025", f"wrdata ring_{source:.2f}.txt i(vcn)"]
    lines += [".endc"]

    # a second cell whose photodiode node is a current sink
    lines += [
        "iph    pd2    0  100p",
        "xpixel pd2 0 0 out sum2 v2 0 vcas2 vdark vsink 0 vdd 0 ring_cell",
        f"vcas2  vcas2  0  {bias['vcas']:.6f}",
        f"vsum2  sum2   0  {SUM_NODE}",
        f"vv2    v2     0  {WINNER_SENSE_NODE}",
        ".control",
    ]
    for current in PIXEL_CURRENTS:
        lines += [f"alter iph dc={current}", "op",
                  f"echo pixel {spice_number(current):.6g} $&v(pd2) $&i(vv2) $&i(vsum2)"]

    # node capacitances of a winner at 100 pA, from the imaginary part of
    # each node's admittance at 1 kHz
    lines += [".endc",
              "xnode pd3 c3 c3n vdd sum v3 v3 vcas3 vdark vsink vres3 vdd 0 ring_cell",
              "vpd3   pd3    0  0.25",
              f"vcas3  vcas3  0  {bias['vcas']:.6f}",
              f"vc3    c3     0  {WINNER_RING_NODE} ac 0",
              f"vcn3   c3n    0  {WINNER_RING_NODE + 0.015}",
              f"vv3    v3     0  {WINNER_FLOW_GATE} ac 1",
              f"vres3  vres3  0  {WINNER_VRES}",
              ".control",
              "ac lin 1 1k 1k", "let node = imag(i(vv3))", "echo node_v $&node",
              "alter vv3 ac=0", "alter vc3 ac=1",
              "ac lin 1 1k 1k", "let node = imag(i(vc3))", "echo node_c $&node"]

    # dark copy into a photodiode node held at its 100 pA level, cascode off
    lines += [f"alter vdark dc={bias['vdark']:.6f}", "alter vres dc=0",
              "alter vpd dc=0.25", "op", "echo darkcopy $&i(vpd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(header, bias, vdd):
    lines = preamble("level, follower, DAC and replica", header, None, ["design/cal_dac.spice"])
    lines += [
        f"vdac   vdac   0  {bias['vdac']:.6f}",
        f"vdark  vdark  0  {bias['vdark']:.6f}",
        "isum   0      sum  1n",
        "vb0    code0  0  0",
        "vb1    code1  0  0",
        "vb2    code2  0  0",
        "vb3    code3  0  0",
        "xdac code0 code1 code2 code3 vdac vdark sum vres vdd 0 cal_dac",
        # a second copy with vres held low, so that the replica is off and
        # the DAC's current is read directly
        "vsum2  sum2   0  0.3",
        "vres2  vres2  0  0.3",
        "xdac2 code0 code1 code2 code3 vdac vdark sum2 vres2 vdd 0 cal_dac",
        ".control", "set num_threads=1",
    ]
    for current in SUM_CURRENTS:
        for code in CODES:
            lines.append(f"alter isum dc={current}")
            lines += [f"alter vb{bit} dc={vdd if code >> bit & 1 else 0}"
                      for bit in range(4)]
            lines += ["op", f"echo level {spice_number(current):.6g} {code}"
                      " $&v(sum) $&v(vres) $&v(xdac.srep) $&i(vres2)"]
    # The level at the final code down to a few pA, where the currents that
    # the block itself adds to or takes from the sum (dark residual copy,
    # junctions) are a visible part of the diodes' current.
    lines += [f"alter vb{bit} dc={vdd if FINAL_CODE >> bit & 1 else 0}" for bit in range(4)]
    for current in LOW_SUM_CURRENTS:
        lines += [f"alter isum dc={current}", "op",
                  f"echo lowsum {spice_number(current):.6g} $&v(sum)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(header, bias):
    lines = preamble("comparator threshold", header, None, ["design/ccomp.spice"])
    lines += [
        f"vth    vth    0  {bias['vth']:.6f}",
        # a slow triangle of flow current, up and down, so that the
        # hysteresis shows; a DC sweep may settle either way
        "iflow  iin    0  pwl(0 0 20m 40n 40m 0)",
        "xcomp iin vth win vdd 0 ccomp",
        "cwin   win    0  10f",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 5u 40m 0 5u", "wrdata triangle.txt v(win)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
#  Fits
# ----------------------------------------------------------------------

def window(current, limits):
    return (current >= limits[0]) & (current <= limits[1])


def sweep_tables(folder, stem, biases, column, keep):
    """The DC sweeps FOLDER/STEM_<bias>.txt, one for each bias, joined: the
    swept voltage, the bias and the current out of the probe COLUMN, where
    keep(sweep, bias, current) holds."""
    sweeps, held, currents = [], [], []
    for bias in biases:
        table = read_table(folder / f"{stem}_{bias:.2f}.txt", [column])
        sweep, current = table["v-sweep"], -table[column]
        chosen = keep(sweep, bias, current)
        if chosen.sum() < 5:
            raise SpiceError(f"{stem}_{bias:.2f}.txt: fewer than 5 points to fit")
        sweeps.append(sweep[chosen])
        held.append(np.full(chosen.sum(), bias))
        currents.append(current[chosen])
    return tuple(map(np.concatenate, (sweeps, held, currents)))


def sense_law(params, gate, drain, ut):
    drive = gate + params["sense_dibl"] * drain
    return params["sense_i0"] * np.exp(np.log1p(params["sense_k"] * drive)
                                       / (params["sense_k"] * params["sense_n"] * ut))


def fit_sense(gate, drain, current, ut):
    """ln I = ln I0 + ln(1 + k x)/(k n UT), x = Vg + dibl Vd, a slope factor
    n (1 + k x) that grows with the gate: returns I0, n, k, dibl and the
    largest error as gate voltage in mV."""
    def model(x):
        log_i0, n, k, dibl = x
        drive = gate + dibl * drain
        return log_i0 + np.log1p(k * drive) / (k * n * ut)

    result = least_squares(lambda x: model(x) - np.log(current),
                           (-30.0, 1.3, 0.2, 0.005),
                           bounds=([-60, 0.8, 1e-3, 0], [0, 3.0, 2, 0.2]))
    if not result.success:
        raise SpiceError(f"fit did not converge: {result.message}")
    log_i0, n, k, dibl = result.x
    drive = gate + dibl * drain
    slope = 1 / (n * ut * (1 + k * drive))
    spread = float(np.max(np.abs((model(result.x) - np.log(current)) / slope))) * 1e3
    return math.exp(log_i0), n, k, dibl, spread


def fit_gate_source(gate, source, current, ut, step=None):
    """I = I0 exp(Vg/(n UT)) (exp(-Vs/(m UT)) - exp(-(Vs+step)/(m UT))):
    returns I0, n, m by least squares in the log domain."""
    def model(x):
        log_i0, n, m = x
        value = log_i0 + gate / (n * ut) - source / (m * ut)
        if step is not None:
            value = value + np.log1p(-np.exp(-step / (m * ut)))
        return value

    start = (math.log(np.median(current)) - np.median(gate) / (1.3 * ut)
             + np.median(source) / ut, 1.3, 1.0)
    result = least_squares(lambda x: model(x) - np.log(current), start,
                           bounds=([-200, 0.8, 0.7], [200, 3.0, 1.5]))
    if not result.success:
        raise SpiceError(f"fit did not converge: {result.message}")
    log_i0, n, m = result.x
    spread = float(np.max(np.abs(model(result.x) - np.log(current))))
    return math.exp(log_i0), n, m, spread


def ekv(x):
    """F(x) = ln^2(1 + exp(x/2)), the EKV interpolation."""
    x = np.asarray(x, dtype=float)
    return np.where(x < -40, np.exp(np.maximum(x, -700)),
                    np.log1p(np.exp(np.minimum(x, 160) / 2)) ** 2)


def fit_ekv(gate, source, current, ut, step):
    """I = Is (F((Vp - Vs/m)/UT) - F((Vp - (Vs+step)/m)/UT)), Vp = (Vg - Vt0)/n:
    returns Is, Vt0, n, m and the largest log error."""
    def model(x):
        log_ispec, vt0, n, m = x
        pinch = (gate - vt0) / n
        return log_ispec + np.log(ekv((pinch - source / m) / ut)
                                  - ekv((pinch - (source + step) / m) / ut))

    result = least_squares(lambda x: model(x) - np.log(current),
                           (math.log(1e-7), 0.5, 1.3, 1.0),
                           bounds=([-40, -0.5, 0.8, 0.7], [0, 1.5, 3.0, 1.5]))
    if not result.success:
        raise SpiceError(f"fit did not converge: {result.message}")
    log_ispec, vt0, n, m = result.x
    spread = float(np.max(np.abs(model(result.x) - np.log(current))))
    return math.exp(log_ispec), vt0, n, m, spread


def fit_level(params, current, voltage, ut):
    """COUNT sense devices, gate on drain, carry CURRENT - RESIDUAL at
    VOLTAGE: returns COUNT, RESIDUAL and the largest log error."""
    law = sense_law(params, voltage, voltage, ut)

    def error(x):
        log_count, residual = x
        return np.log(np.maximum(current - residual, 1e-18)) - log_count - np.log(law)

    start = float(np.log(np.median(current / law)))
    result = least_squares(error, (start, 0.0),
                           bounds=([start - 2, -0.5 * current.min()],
                                   [start + 2, 0.5 * current.min()]))
    if not result.success:
        raise SpiceError(f"fit did not converge: {result.message}")
    log_count, residual = result.x
    return math.exp(log_count), float(residual), float(np.max(np.abs(error(result.x))))


def crossing(x, y, level):
    above = y > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if index.size == 0:
        raise SpiceError("comparator output never crosses mid-rail")
    k = index[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def fit_blocks(header, folder, temp_c, vdd):
    """Fits the model's parameters to the blocks' schematics. The channel
    is drawn and extracted as one flat macro, so its blocks are not apart
    in its netlist, and the model's comparison with the extracted channel
    carries the wiring's share."""
    ut = thermal_voltage(temp_c)
    fit = Fit()
    params = fit.params

    # bias lines
    log = run(folder, "bias", bias_deck(header))
    row = echoed(log, "bias", 7)[0]
    bias = dict(zip(("vcas", "vdark", "vsink", "vth", "vdac", "idark", "pdark"), row))
    fit.bias = bias

    # level, follower and DAC
    log = run(folder, "dac", dac_deck(header, bias, vdd))
    level = echoed(log, "level", 6)
    sum_current, code, vsum, vres, vsrep, idac = level.T
    lit = code > 0
    params["dac_unit"] = float(np.sum(idac[lit] * code[lit]) / np.sum(code[lit] ** 2))
    params["dac_leak"] = float(max(np.median(idac[code == 0]), 1e-15))
    at_final = code == FINAL_CODE
    # follower offset against the level and the odd-code tail device, over
    # the codes that the search visits
    visited = code >= 4
    design = np.column_stack([np.ones(visited.sum()), vsum[visited],
                              code[visited].astype(int) & 1])
    (params["follower_offset"], params["follower_level"], params["follower_odd"]), *_ = \
        np.linalg.lstsq(design, (vsrep - vsum)[visited], rcond=None)
    low_sums = echoed(log, "lowsum", 2)
    overdrive = (vres - vsrep)[code >= 2]
    ring_band = (overdrive.min() - RING_MARGIN, overdrive.max() + RING_MARGIN)

    # ring cell devices
    log = run(folder, "cell", cell_deck(header, bias))
    # sense device with the drain's pull on its barrier
    gate, drain, current = sweep_tables(
        folder, "sense", SENSE_DRAINS, "i(vv)",
        lambda sweep, bias, current: window(current, SENSE_WINDOW))
    (params["sense_i0"], params["sense_n"], params["sense_k"], params["sense_dibl"],
     fit.checks["sense_spread_mv"]) = fit_sense(gate, drain, current, ut)

    sink = read_table(folder / "sink.txt", ["i(vc)"])
    grid = np.linspace(0.0, 0.8, 1601)
    winner_i = sense_law(params, grid, WINNER_SENSE_NODE, ut)
    winner_c = float(np.interp(math.log(REFERENCE_PEAK), np.log(winner_i), grid))
    near = np.abs(sink["v-sweep"] - winner_c) <= SINK_SPAN
    slope, intercept = np.polyfit(sink["v-sweep"][near], -sink["i(vc)"][near], 1)
    params["sink_i"], params["sink_g"] = float(intercept), float(slope)

    (params["flow_i0"], params["flow_n"], params["flow_m"],
     fit.checks["flow_spread"]) = fit_gate_source(*sweep_tables(
        folder, "flow", FLOW_SOURCES, "i(vout)",
        lambda sweep, bias, current: window(current, FLOW_WINDOW)), ut)

    # ring resistor, fitted over the band of vres - c that the replica gives
    low, high = ring_band
    (params["ring_ispec"], params["ring_vt0"], params["ring_n"], params["ring_m"],
     fit.checks["ring_spread"]) = fit_ekv(*sweep_tables(
        folder, "ring", RING_SOURCES, "i(vcn)",
        lambda sweep, bias, current: (sweep - bias >= low) & (sweep - bias <= high)),
        ut, RING_STEP)

    # level diodes as sense devices in parallel, gate on drain, carrying the
    # injected current less the block's own residual
    level_i = np.concatenate([sum_current[at_final], low_sums[:, 0]])
    level_v = np.concatenate([vsum[at_final], low_sums[:, 1]])
    keep = window(level_i, LEVEL_WINDOW)
    count, residual, fit.checks["level_spread"] = fit_level(
        params, level_i[keep], level_v[keep], ut)
    params["level_count"] = count
    params["dark_sum_ratio"] = residual / bias["idark"]

    # replica stack as one device of the same law, from the DAC sweep
    pinch = (vres[lit] - params["ring_vt0"]) / params["ring_n"]
    ring_m = params["ring_m"]
    law = ekv((pinch - vsrep[lit] / ring_m) / ut) - ekv((pinch - vres[lit] / ring_m) / ut)
    scatter = np.log(code[lit] * params["dac_unit"]) - np.log(law)
    params["replica_ispec"] = math.exp(float(np.mean(scatter)))
    fit.checks["replica_spread"] = float(np.max(np.abs(scatter - np.mean(scatter))))

    pixel = echoed(log, "pixel", 4)
    dark = pixel[:, 0] == 0
    params["sum_offset"] = float(pixel[dark, 3][0])
    pixel = pixel[~dark]
    light, node, mirrored = pixel[:, 0], pixel[:, 1], pixel[:, 2]
    keep = window(light, CASCODE_WINDOW)
    slope, intercept = np.polyfit(node[keep], np.log(light[keep]), 1)
    params["cas_i0"], params["cas_m"] = math.exp(intercept), -1.0 / (slope * ut)
    params["mirror_gain"] = float(np.interp(math.log(1e-10), np.log(light),
                                            mirrored / light))
    omega = 2 * math.pi * 1e3
    params["sense_cap"] = -echoed(log, "node_v", 1)[0, 0] / omega
    params["ring_cap"] = -echoed(log, "node_c", 1)[0, 0] / omega
    copy = echoed(log, "darkcopy", 1)[0, 0]
    params["dark_ratio"] = copy / bias["idark"]

    # comparator
    run(folder, "comparator", comparator_deck(header, bias))
    triangle = read_table(folder / "triangle.txt", ["time", "v(win)"])
    time, output = triangle["time"], triangle["v(win)"]
    flow = np.where(time <= TRIANGLE_TOP, time, 2 * TRIANGLE_TOP - time) * TRIANGLE_SLOPE
    up = time <= TRIANGLE_TOP
    fit.checks["ith_rising"] = crossing(flow[up], output[up], vdd / 2)
    fit.checks["ith_falling"] = crossing(flow[~up], output[~up], vdd / 2)
    params["comp_ith"] = 0.5 * (fit.checks["ith_rising"] + fit.checks["ith_falling"])
    params["comp_hyst"] = fit.checks["ith_rising"] - fit.checks["ith_falling"]
    return fit
