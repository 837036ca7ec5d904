# Design file checks

import pytest

from kimta import design, pdk
from kimta.layout import tech

from conftest import CASES


def test_edge_sizes_load():
    loaded = design.load(CASES / "edge_size.toml")
    mos = loaded.devices["M1"]
    assert (mos.w, mos.l) == (tech.MIN_WIDTH, tech.MAX_LENGTH)


@pytest.mark.parametrize("case, words", [
    ("narrow_width", "under the kit's minimum of 0.42 um"),
    ("long_length", "over the kit's longest bin, which ends at 20.2 um"),
    ("negative_length", "must be positive"),
    ("garbled", "not valid TOML"),
    ("nokit", "unknown kit 'nokit'"),
])
def test_bad_design_fails(case, words):
    with pytest.raises(design.DesignError, match=words.replace("(", r"\(")):
        design.load(CASES / f"{case}.toml")


def test_missing_design_fails(tmp_path):
    with pytest.raises(design.DesignError, match="design file not found"):
        design.load(tmp_path / "absent.toml")


def test_nokit_has_no_root():
    with pytest.raises(pdk.KitError, match="unknown kit 'nokit'"):
        pdk.kit_root("nokit")


def test_pattern_must_match_fingers(tmp_path):
    text = (CASES / "abab_load.toml").read_text().replace('pattern = "ABAB"', 'pattern = "ABA"')
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="places 1 fingers of M4, which has 2"):
        design.load(path)


@pytest.mark.parametrize("counts", [[4, 8], [2, 2], [4, 8, 4], [4, 2, 4], [4, 4, 8], [8, 8, 2]])
def test_common_centroid_orders_share_their_middle(counts):
    pattern = design.common_centroid(counts)
    print(f"{counts}: {pattern}")
    assert pattern == pattern[::-1]
    middle = (len(pattern) - 1) / 2
    for letter, count in zip("ABCDEFGH", counts):
        places = [index for index, item in enumerate(pattern) if item == letter]
        assert len(places) == count
        assert sum(places) / count == pytest.approx(middle)


def test_three_device_order_spreads_the_smaller_devices():
    assert design.common_centroid([4, 8, 4]) == "BBAACCBBBBCCAABB"


@pytest.mark.parametrize("counts", [[1, 1, 3], [1, 1], [1] * 9])
def test_counts_with_no_common_centroid_fail(counts):
    with pytest.raises(design.DesignError, match="no common-centroid order"):
        design.common_centroid(counts)
