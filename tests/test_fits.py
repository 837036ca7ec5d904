# Slope factor and lambda

import math

import numpy as np
import pytest

from kimta import characterise, fits, gmid

W, L = 2.0, 4.0


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_n_matches_two_points(device):
    table = gmid.load(device, "tt")
    temp = characterise.CORNERS["tt"].temp
    curve = table.curve(W, L, fits.FIT_VDS, fits.FIT_VSB)
    n, vgs = fits.slope_factor(curve.vgs, curve.values["id"], temp)

    # two points at the ends of the fit window
    middle = int(np.argmin(np.abs(curve.vgs - vgs)))
    first, second = middle - fits.N_HALF_WINDOW, middle + fits.N_HALF_WINDOW
    current = curve.values["id"]
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    hand = (curve.vgs[second] - curve.vgs[first]) / (thermal * math.log(current[second] / current[first]))
    print(f"{device}: n fitted {n:.4f}, from two points {hand:.4f}, report {fits.REPORT[device]['n']}")
    assert n == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_working_n_matches_the_current_slope(device):
    table = gmid.load(device, "tt")
    temp = characterise.CORNERS["tt"].temp
    n, vgs = fits.working_slope_factor(table, W, L, temp)

    # slope of ln(ID) over two grid steps either side of the point
    curve = table.curve(W, L, fits.FIT_VDS, fits.FIT_VSB)
    below = int(np.searchsorted(curve.vgs, vgs)) - 1
    first, second = below - 1, below + 2
    current = curve.values["id"]
    thermal = fits.thermal_voltage(temp)
    hand = (curve.vgs[second] - curve.vgs[first]) / (thermal * math.log(current[second] / current[first]))
    density = table.at(W, L, fits.FIT_VDS, fits.FIT_VSB, vgs)["density"]
    print(f"{device}: n at {density * 1e9:.2f} nA per square {n:.4f}, from the ln(ID) slope {hand:.4f}")
    assert density == pytest.approx(fits.N_DENSITY, rel=0.01)
    assert n == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_lambda_matches_equation_3_6(device):
    table = gmid.load(device, "tt")
    _, _, _, _, lam, vgs = fits.fit(table, W, L, characterise.CORNERS["tt"].temp)
    low, high = fits.LAMBDA_VDS[0], fits.LAMBDA_VDS[-1]
    first = table.at(W, L, low, 0.0, vgs)["id"]
    second = table.at(W, L, high, 0.0, vgs)["id"]
    hand = (second - first) / (first * high - second * low)
    print(f"{device}: lambda fitted {lam:.4f} /V, from equation 3.6 {hand:.4f} /V, "
          f"report {fits.REPORT[device]['lambda']} /V")
    assert lam == pytest.approx(hand, rel=0.05)


def test_thermal_voltage():
    assert fits.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


@pytest.mark.parametrize("steep_first", [True, False])
def test_steepest_in_both_orders(steep_first):
    vgs = np.arange(20) * 0.005
    slopes = np.where(np.arange(20) < 10, 30.0, 20.0) if steep_first else np.where(np.arange(20) < 10, 20.0, 30.0)
    current = 1e-9 * np.exp(np.concatenate([[0], np.cumsum(slopes[:-1] * 0.005)]))
    index = fits.steepest(vgs, current)
    assert (index < 10) == steep_first


def test_known_slope_gives_its_n():
    temp = 27.0
    vgs = np.arange(40) * 0.005
    current = 1e-12 * np.exp(vgs / (1.5 * fits.thermal_voltage(temp)))
    n, _ = fits.slope_factor(vgs, current, temp)
    assert n == pytest.approx(1.5, rel=1e-6)


def test_known_lambda():
    vds = np.array(fits.LAMBDA_VDS)
    assert fits.channel_modulation(vds, 1e-7 * (1 + 0.1 * vds)) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("current", [[1e-9, -1e-9, 1e-9, 1e-9], [0.0, 1e-9, 1e-9, 1e-9]])
def test_bad_currents_fail(current):
    with pytest.raises(fits.FitError):
        fits.channel_modulation(fits.LAMBDA_VDS, current)
    with pytest.raises(fits.FitError):
        fits.slope_factor(np.arange(8) * 0.005, current * 2, 27.0)


def test_committed_fits_name_every_device_length_and_corner():
    rows = [line.split(",") for line in (gmid.DATA / "fits.csv").read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == fits.COLUMNS
    keys = {(row[0], row[1], float(row[2]), float(row[3])) for row in rows[1:]}
    assert len(keys) == len(characterise.DEVICES) * len(characterise.CORNERS) * len(characterise.WIDTHS) * len(characterise.LENGTHS)
