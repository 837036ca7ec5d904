# gm/ID tables and lookups

import lzma
import math
import subprocess

import numpy as np
import pytest

from kimta import characterise, gmid, pdk

from conftest import CASES

W, L, VDS, VSB = 2.0, 4.0, 0.6, 0.0


@pytest.fixture(scope="module")
def nfet():
    return gmid.load("nfet_01v8", "tt")


@pytest.fixture(scope="module")
def pfet():
    return gmid.load("pfet_01v8", "tt")


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("region", ["weak", "strong"])
def test_derivative_matches_gm(device, region):
    curve = gmid.load(device, "tt").curve(W, L, VDS, VSB)
    if region == "weak":
        index = int(np.argmin(np.abs(np.log(curve.density / 1e-9))))
    else:
        index = int(np.argmin(np.abs(curve.vgs - 1.5)))
    # Differentiate ln(ID), which is exact for the exponential of weak inversion on the coarse grid
    step = curve.vgs[index + 1] - curve.vgs[index - 1]
    current = curve.values["id"]
    derivative = current[index] * (math.log(current[index + 1]) - math.log(current[index - 1])) / step
    error = derivative / curve.values["gm"][index] - 1
    print(f"{device} {region} at vgs {curve.vgs[index]:.3f} V: dID/dVGS {derivative:.4g} S, "
          f"gm {curve.values['gm'][index]:.4g} S, {error * 100:+.2f}%")
    assert abs(error) < 0.02


def single_device_op(folder, w, l, vds, vsb, vgs):
    """id, gm, gds and the gate capacitance with overlaps from ngspice .op of one nfet."""
    library = pdk.model_library()
    model = "msky130_fd_pr__nfet_01v8"
    names = ("id", "gm", "gds", "cgg", "cgso", "cgdo")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "op.sp").write_text(
        "* single nfet operating point\n"
        f".lib {library} tt\n.temp 27\n"
        f"vg g 0 {vgs}\nvd d 0 {vds}\nvb b 0 {-vsb}\n"
        f"x1 d g 0 b sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}\n"
        ".control\nop\n"
        + "".join(f"print @m.x1.{model}[{name}]\n" for name in names)
        + "quit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        if "[" in line and "=" in line:
            name, value = line.split("=")
            printed[name.strip().split("[")[1].rstrip("]")] = float(value)
    assert set(printed) == set(names), result.stdout
    return printed


# A grid point in the middle of the table and its far edge
@pytest.mark.parametrize("w, l, vds, vsb, vgs", [(W, L, VDS, VSB, 0.6), (10.0, 16.0, 1.8, 0.9, 1.8)])
def test_table_matches_single_device_op(tmp_path, nfet, w, l, vds, vsb, vgs):
    printed = single_device_op(tmp_path, w, l, vds, vsb, vgs)
    point = nfet.at(w, l, vds, vsb, vgs)
    overlap = printed["cgso"] + printed["cgdo"]
    print(f"overlaps {overlap * 1e15:.3f} fF on cgg {printed['cgg'] * 1e15:.3f} fF")
    assert point["cgate"] == pytest.approx(printed["cgg"] + overlap, rel=0.01)
    assert overlap > 0
    for name in ("id", "gm", "gds"):
        error = point[name] / printed[name] - 1
        print(f"{name}: table {point[name]:.5g}, .op {printed[name]:.5g}, {error * 100:+.3f}%")
        assert abs(error) < 0.01


def test_pfet_bins_differ_across_widths(pfet):
    density = 20e-9
    ratios = []
    for width in (2.0, 10.0):
        curve = pfet.curve(width, 4.0, VDS, VSB)
        vgs = float(np.interp(math.log(density), np.log(curve.density), curve.vgs))
        point = pfet.at(width, 4.0, VDS, VSB, vgs)
        ratios.append(point["gds"] / point["id"])
    print(f"pfet L = 4 um at {density * 1e9:g} nA per square: gds/ID {ratios[0]:.4f} at W = 2, {ratios[1]:.4f} at W = 10")
    assert ratios[0] / ratios[1] > 1.2


@pytest.mark.parametrize("axis, arguments", [
    ("w", (2.05, L, VDS, VSB)),
    ("w", (0.41, L, VDS, VSB)),
    ("l", (W, 4.05, VDS, VSB)),
    ("l", (W, 16.05, VDS, VSB)),
    ("vds", (W, L, 1.801, VSB)),
    ("vds", (W, L, -0.001, VSB)),
    ("vsb", (W, L, VDS, 0.901)),
    ("vsb", (W, L, VDS, -0.001)),
])
def test_lookup_off_the_table_fails(nfet, axis, arguments):
    with pytest.raises(gmid.TableError, match=f"{axis} = "):
        nfet.curve(*arguments)


@pytest.mark.parametrize("vgs", [-0.001, 1.801])
def test_vgs_off_the_table_fails(nfet, vgs):
    with pytest.raises(gmid.TableError, match="vgs = "):
        nfet.at(W, L, VDS, VSB, vgs)


@pytest.mark.parametrize("device", characterise.DEVICES)
def test_overlaps_add_to_short_gates(device):
    table = gmid.load(device, "tt")
    shares = []
    for l in (0.5, 1.0):
        point = table.by_density(100e-9, 1.0, l, 0.6, 0.0)
        shares.append((point["cgso"] + point["cgdo"]) / point["cgg"])
        print(f"{device} 1/{l:g} um at 100 nA per square: overlaps add {shares[-1] * 100:.1f}% to cgg")
        assert point["cgate"] == pytest.approx(point["cgg"] * (1 + shares[-1]), rel=1e-9)
    assert shares[0] > shares[1] > 0.02

    # between grid points the sum is taken after the interpolation
    point = table.at(1.0, 0.5, 0.5, 0.15, 0.8125)
    assert point["cgate"] == pytest.approx(point["cgg"] + point["cgso"] + point["cgdo"], rel=1e-12)


def test_edges_of_the_table_load(nfet):
    # no drain voltage, no current, at the near corner of the grid
    near = nfet.at(0.42, 0.5, 0.0, 0.0, 0.0)
    assert abs(near["id"]) < 1e-15

    # at the far corner the device conducts, and the body effect lowers the current
    far = nfet.at(10.0, 16.0, 1.8, 0.9, 1.8)
    unbiased = nfet.at(10.0, 16.0, 1.8, 0.0, 1.8)
    print(f"near id {near['id']:.3g} A, far id {far['id']:.4g} A, at vsb 0 {unbiased['id']:.4g} A")
    assert 1e-6 < far["id"] < unbiased["id"]
    assert far["gm"] > 0 and far["gds"] > 0 and far["vth"] > unbiased["vth"]


def test_gmid_above_peak_fails(nfet):
    peak, _ = nfet.gmid_peak(W, L, VDS, VSB)
    nfet.by_gmid(peak - 0.01, W, L, VDS, VSB)
    with pytest.raises(gmid.TableError, match="off the table"):
        nfet.by_gmid(peak + 0.01, W, L, VDS, VSB)


def test_pfet_hump_needs_a_branch(pfet):
    curve = pfet.curve(10.0, 4.0, VDS, VSB)
    ratio = curve.gmid

    # a target between the hump's dip and the small rise after it
    inside = np.nonzero((curve.density > 1e-9) & (curve.density < 1e-7))[0]
    dips = [index for index in inside if ratio[index - 1] > ratio[index] <= ratio[index + 1]]
    assert dips, "no local dip of gm/ID in the hump"
    dip = dips[0]
    rise = dip + int(np.argmax(ratio[dip:inside[-1] + 1]))
    target = (ratio[dip] + ratio[rise]) / 2
    print(f"pfet W = 10, L = 4: dip {ratio[dip]:.3f} /V at {curve.density[dip]:.3g} A, "
          f"rise {ratio[rise]:.3f} /V at {curve.density[rise]:.3g} A, target {target:.3f} /V")
    assert ratio[rise] > ratio[dip]
    with pytest.raises(gmid.TableError, match="branches"):
        pfet.by_gmid(target, 10.0, 4.0, VDS, VSB)
    low = pfet.by_gmid(target, 10.0, 4.0, VDS, VSB, density=(1e-12, curve.density[dip]))
    high = pfet.by_gmid(target, 10.0, 4.0, VDS, VSB, density=(curve.density[rise], 1e-5))
    assert low["density"] < curve.density[dip] < curve.density[rise] < high["density"]
    assert low["gmid"] == pytest.approx(target, rel=1e-3)
    assert high["gmid"] == pytest.approx(target, rel=1e-3)


def _synthetic(gmid_values):
    """A table of one width and length whose gm/ID follows gmid_values."""
    vgs = np.arange(len(gmid_values)) * 0.005
    current = 1e-9 * (1 + vgs)
    rows = []
    for vsb in (0.0, 0.6):
        for vds in (0.0, 1.2):
            for index, value in enumerate(gmid_values):
                row = [1.0, 1.0, vsb, vds, vgs[index], current[index], value * current[index]]
                rows.append(row + [1e-12] * (len(characterise.COLUMNS) - len(row)))
    return gmid.Table("nfet_01v8", "tt", np.array(rows), "synthetic")


@pytest.mark.parametrize("values, where", [([10, 30, 20, 15], 1), ([10, 15, 20, 30], 3), ([30, 20, 15, 10], 0)])
def test_peak_is_the_greatest(values, where):
    table = _synthetic(values)
    peak, vgs = table.gmid_peak(1.0, 1.0, 0.6, 0.3)
    assert peak == pytest.approx(values[where])
    assert vgs == pytest.approx(where * 0.005)


@pytest.mark.parametrize("values", [[10, 30, 10], [30, 10, 30]])
def test_branch_choice_in_both_orders(values):
    table = _synthetic(values)
    with pytest.raises(gmid.TableError, match="2 branches"):
        table.by_gmid(20, 1.0, 1.0, 0.6, 0.3)
    first = table.by_gmid(20, 1.0, 1.0, 0.6, 0.3, density=(0, 1.0041e-9))
    second = table.by_gmid(20, 1.0, 1.0, 0.6, 0.3, density=(1.0041e-9, 1))
    assert first["vgs"] == pytest.approx(0.0025)
    assert second["vgs"] == pytest.approx(0.0075)


def test_garbled_row_names_its_line(tmp_path):
    folder = tmp_path / "gmid"
    folder.mkdir()
    text = (CASES / "garbled_table.csv").read_text()
    (folder / characterise.table_name("nfet_01v8", "tt")).write_bytes(lzma.compress(text.encode()))
    with pytest.raises(gmid.TableError, match=r":9: unreadable number"):
        gmid.load("nfet_01v8", "tt", folder)


def test_not_xz_fails(tmp_path):
    (tmp_path / characterise.table_name("nfet_01v8", "tt")).write_text("w,l\n")
    with pytest.raises(gmid.TableError, match="not an xz"):
        gmid.load("nfet_01v8", "tt", tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="table missing"):
        gmid.load("nfet_01v8", "tt", tmp_path)


def test_nokit_fails():
    with pytest.raises(pdk.KitError, match="unknown kit 'nokit'"):
        gmid.load("nfet_01v8", "tt", kit="nokit")
