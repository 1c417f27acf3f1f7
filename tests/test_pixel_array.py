# ======================================================================
#  test_pixel_array.py  -  line currents of the pixel array model
# ======================================================================

import math
import re

import pytest

from model.spice import ROOT, SpiceError, run

ARRAY = ROOT / "bench" / "pixel_array.spice"
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SPREAD = 4 * math.log(2) / 9

# spot_x, spot_y, ipk in pA
SPOTS = {
    "centre": (7.5, 7.5, 1000.0),
    "edge": (2.0, 13.0, 100.0),
    "offset": (7.25, 7.75, 10.0),
}
CENTRED = ("centre", "offset")
LINES = [f"x{k}" for k in range(16)] + [f"y{k}" for k in range(16)] + ["dark"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------
#  Direct sum over the quarters
# ----------------------------------------------------------------------

def profile(distance):
    return math.exp(-SPREAD * distance ** 2)


def quarters(line):
    """Quarter centres (x, y) of one line, in the array file's orientation."""
    if line == "dark":
        return []
    index = int(line[1:])
    if line[0] == "y":
        return [(j + side, index + side) for j in range(16) for side in (-0.25, 0.25)]
    return [(index + side, i - side) for i in range(16) for side in (-0.25, 0.25)]


def expected(line, spot_x, spot_y, ipk):
    return sum(ipk * 1e-12 / 4 * profile(x - spot_x) * profile(y - spot_y)
               for x, y in quarters(line))


def test_direct_sum_orientation():
    assert len(quarters("y3")) == 32
    assert (2.75, 2.75) in quarters("y3") and (3.25, 3.25) in quarters("y3")
    assert (3.25, 2.75) in quarters("x3") and (2.75, 3.25) in quarters("x3")


def test_direct_sum_peak():
    peak = expected("y7", 7.0, 7.0, 1000.0) / 1e-9
    assert peak == pytest.approx(1.566, abs=0.001)


# ----------------------------------------------------------------------
#  ngspice run
# ----------------------------------------------------------------------

def deck():
    lines = ["pixel array line currents",
             f".lib {LIBRARY} tt",
             f".include {ARRAY}"]
    for name, (spot_x, spot_y, ipk) in SPOTS.items():
        nodes = " ".join(f"{name}_{line}" for line in LINES)
        lines += [f"vspot_x_{name} spot_x_{name} 0 {spot_x}",
                  f"vspot_y_{name} spot_y_{name} 0 {spot_y}",
                  f"vipk_{name} ipk_{name} 0 {ipk}",
                  f"xarray_{name} {nodes} spot_x_{name} spot_y_{name} ipk_{name}"
                  " photodiode_array"]
        # every line held at 0 V, where its junction carries no current
        lines += [f"vhold_{name}_{line} {name}_{line} 0 0" for line in LINES]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    for name in SPOTS:
        for line in LINES:
            lines.append(f"let {name}_{line} = -i(vhold_{name}_{line})")
            lines.append(f"print {name}_{line}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    log = run(tmp_path_factory.mktemp("pixel_array"), "lines", deck())
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    wanted = [f"{name}_{line}" for name in SPOTS for line in LINES]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SpiceError(f"no result for {', '.join(missing[:4])} ({len(missing)} in all)")
    return figures


# ----------------------------------------------------------------------
#  Line currents and centroids
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", SPOTS)
def test_line_currents(currents, name):
    spot_x, spot_y, ipk = SPOTS[name]
    for line in LINES[:-1]:
        want = expected(line, spot_x, spot_y, ipk)
        assert currents[f"{name}_{line}"] == pytest.approx(want, rel=1e-3, abs=0), line


@pytest.mark.parametrize("name", SPOTS)
def test_dark_line_unlit(currents, name):
    assert abs(currents[f"{name}_dark"]) < 1e-30


@pytest.mark.parametrize("name", CENTRED)
@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid(currents, name, axis):
    spot = SPOTS[name][0 if axis == "x" else 1]
    weights = [currents[f"{name}_{axis}{k}"] for k in range(16)]
    centroid = sum(k * weight for k, weight in enumerate(weights)) / sum(weights)
    assert centroid == pytest.approx(spot, abs=0.01)
