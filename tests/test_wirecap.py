# Wire capacitance of differential pairs

import re

import pytest

from kimta import cli, wirecap

from conftest import CASES, ROOT

TOLERANCE = CASES / "wirecap_tolerance.spice"
EXCERPT = CASES / "wirecap_excerpt.spice"

# hand sums of the excerpt in fF
EXCERPT_TOTALS = {"inn": 9.18659, "inp": 8.84070, "n1": 19.38190, "out1": 30.17222}


def _rows(pairs):
    rows = wirecap.check_pairs(wirecap.read(TOLERANCE), pairs)
    for first, second, left, right, difference in rows:
        print(f"{first}/{second}: {left:.3f} fF / {right:.3f} fF, {difference * 100:.2f} %")
    return rows


@pytest.mark.parametrize("pair", [("a", "b"), ("b", "a")])
def test_a_pair_just_inside_the_tolerance_passes(pair):
    [(_, _, _, _, difference)] = _rows([pair])
    assert difference == pytest.approx(0.099)


@pytest.mark.parametrize("pair", [("a", "e"), ("e", "a"), ("j", "k"), ("k", "j")])
def test_a_pair_at_the_tolerance_passes(pair):
    [(_, _, _, _, difference)] = _rows([pair])
    assert difference == pytest.approx(0.10)


@pytest.mark.parametrize("pair", [("c", "d"), ("d", "c")])
def test_a_pair_just_past_the_tolerance_fails(pair):
    with pytest.raises(wirecap.PairError, match=f"{pair[0]}/{pair[1]} .*10.1 %") as caught:
        _rows([pair])
    print(caught.value)
    assert caught.value.rows[0][4] == pytest.approx(0.101)


def test_the_error_names_only_the_failing_pairs():
    with pytest.raises(wirecap.PairError) as caught:
        _rows([("a", "b"), ("c", "d")])
    print(caught.value)
    assert "c/d" in str(caught.value) and "a/b" not in str(caught.value)
    assert [row[:2] for row in caught.value.rows] == [("a", "b"), ("c", "d")]


def test_a_coupling_capacitor_counts_on_both_nets():
    caps = wirecap.read(CASES / "wirecap_coupling.spice")
    print({net: round(total, 3) for net, total in caps.items()})
    assert caps["p"] == pytest.approx(27.0)
    assert caps["q"] == pytest.approx(20.0)
    assert caps["vss"] == pytest.approx(35.0)


def test_continuation_lines_comments_and_suffixes():
    caps = wirecap.read(CASES / "wirecap_format.spice")
    print({net: round(total, 3) for net, total in caps.items()})
    assert caps.cell == "format"
    assert caps["x"] == pytest.approx(4.0)
    assert caps["y"] == pytest.approx(5.2)
    assert set(caps) == {"x", "y", "vss"}


@pytest.mark.parametrize("text, farads", [("1.2f", 1.2e-15), ("3e-16", 3e-16), ("0.5pF", 0.5e-12), ("2MEG", 2e6),
                                          ("500a", 5e-16), (".7n", 0.7e-9), ("1.2.3f", None), ("1e", None),
                                          ("1.2x", None), ("{c1}", None), ("nan", None)])
def test_spice_numbers(text, farads):
    print(f"{text} -> {wirecap.value(text)}")
    if farads is None:
        assert wirecap.value(text) is None
    else:
        assert wirecap.value(text) == pytest.approx(farads)


def test_the_real_format_matches_a_hand_sum():
    caps = wirecap.read(EXCERPT)
    for net, total in EXCERPT_TOTALS.items():
        print(f"{net}: {caps[net]:.5f} fF, hand sum {total:.5f} fF")
        assert caps[net] == pytest.approx(total, rel=1e-3)


def test_a_net_missing_from_the_netlist_fails():
    with pytest.raises(wirecap.WireCapError, match=f"{re.escape(str(TOLERANCE))}.*net zz of pair a/zz"):
        _rows([("a", "zz")])


def test_a_pair_with_no_capacitance_fails():
    with pytest.raises(wirecap.WireCapError, match=f"{re.escape(str(TOLERANCE))}.*pair g/h .*nothing was extracted"):
        _rows([("g", "h")])


def test_a_net_with_no_capacitance_against_one_with_some_fails():
    with pytest.raises(wirecap.PairError, match="a/g"):
        _rows([("a", "g")])


def test_no_pairs_fails():
    with pytest.raises(wirecap.WireCapError, match="no pairs"):
        _rows([])


@pytest.mark.parametrize("name, message", [("wirecap_garbled.spice", r":4: unreadable capacitor: Cw1 b vss 1\.2\.3f"),
                                           ("wirecap_no_subckt.spice", ": no .subckt"),
                                           ("wirecap_cut_short.spice", ": .subckt cut has no .ends")])
def test_a_broken_netlist_fails(name, message):
    path = CASES / name
    with pytest.raises(wirecap.WireCapError, match=re.escape(str(path)) + message) as caught:
        wirecap.read(path)
    print(caught.value)


def test_a_missing_netlist_fails(tmp_path):
    path = tmp_path / "opamp.spice"
    with pytest.raises(wirecap.WireCapError, match=f"not found: {re.escape(str(path))}"):
        wirecap.read(path)


def test_the_command_prints_every_pair_and_fails(capsys):
    status = cli.main(["wirecap", "--netlist", str(EXCERPT), "--design", str(ROOT / "designs" / "opamp.toml"),
                       "--cell", "opamp"])
    out, error = capsys.readouterr()
    print(out, error)
    assert status == 1
    assert "pair inn/inp: 9.19 fF / 8.84 fF, 3.9 %" in out
    assert "pair n1/out1: 19.38 fF / 30.17 fF, 55.7 %" in out
    assert "n1/out1" in error and "inn/inp" not in error


def test_the_command_passes_on_pairs_within_the_tolerance(capsys):
    status = cli.main(["wirecap", "--netlist", str(TOLERANCE), "--design", str(CASES / "wirecap_design.toml"),
                       "--cell", "tolerance"])
    out, error = capsys.readouterr()
    print(out, error)
    assert status == 0
    assert "pair a/b: 10.00 fF / 10.99 fF, 9.9 %" in out
    assert "every pair of tolerance within 10 %" in out


@pytest.mark.parametrize("cell, message", [("unpaired", "no pairs"), ("nocell", "no cell nocell")])
def test_the_command_fails_without_pairs_to_check(capsys, cell, message):
    status = cli.main(["wirecap", "--netlist", str(TOLERANCE), "--design", str(CASES / "wirecap_design.toml"),
                       "--cell", cell])
    out, error = capsys.readouterr()
    print(out, error)
    assert status == 1
    assert message in error


# Coupling of one net to each other net

SUMMING = CASES / "wirecap_summing_node.spice"


def test_summing_node_couplings_are_the_hand_sums():
    found = wirecap.couplings(wirecap.read(SUMMING), "sum")
    print(f"sum: {found}")
    assert found == pytest.approx({"vss": 4.0, "vcm": 1.5, "0": 0.75, "out": 0.25})
    assert list(found) == ["vss", "vcm", "0", "out"]


def test_couplings_are_largest_first_whatever_the_line_order(tmp_path):
    lines = SUMMING.read_text().splitlines()
    body = lines[2:-1]
    reordered = tmp_path / "reordered.spice"
    reordered.write_text("\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n")
    first = wirecap.couplings(wirecap.read(SUMMING), "sum")
    second = wirecap.couplings(wirecap.read(reordered), "sum")
    print(f"in order: {list(first)}; reversed: {list(second)}")
    assert list(first) == list(second)
    assert first == pytest.approx(second)


def test_couplings_of_an_unknown_or_lone_net_fail(tmp_path):
    with pytest.raises(wirecap.WireCapError, match="no net mid"):
        wirecap.couplings(wirecap.read(SUMMING), "mid")
    lone = tmp_path / "lone.spice"
    lone.write_text(".subckt lone a b\nCa a__n0 a__n1 1f\nRb a__n0 b 10\n.ends lone\n")
    with pytest.raises(wirecap.WireCapError, match="net a has no capacitance to any other net"):
        wirecap.couplings(wirecap.read(lone), "a")


def test_wirecap_command_prints_each_coupling(capsys):
    cli.main(["wirecap", "--netlist", str(SUMMING), "--design", str(ROOT / "designs" / "preamp.toml"),
              "--cell", "preamp", "--net", "sum"])
    printed = capsys.readouterr().out
    print(printed)
    assert "net sum: 10.50 fF of wire in all" in printed
    assert "net sum to vss: 4.000 fF" in printed


# Plate-to-plate terms of unit arrays

UNITS = CASES / "wirecap_unit_terms.spice"


def test_unit_terms_are_the_hand_sums():
    caps = wirecap.read(UNITS)
    terms = wirecap.unit_terms(caps, {"C30": ("p30", "in", 3), "C3": ("p3", "in", 1), "CF": ("sum", "out", 1)})
    print(terms)
    assert terms["C30"] == pytest.approx((132.0, 44.0))
    assert terms["C3"] == pytest.approx((44.0, 44.0))
    assert terms["CF"] == pytest.approx((46.0, 46.0))


@pytest.mark.parametrize("arrays, words", [
    ({"C30": ("p30", "in", 0)}, "array C30 has 0 units"),
    ({"C30": ("p30", "vss", 3)}, "no capacitance between p30 and vss of array C30"),
    ({"C30": ("p10", "in", 3)}, "no net p10"),
])
def test_unit_terms_of_a_wrong_array_fail(arrays, words):
    with pytest.raises(wirecap.WireCapError, match=words):
        wirecap.unit_terms(wirecap.read(UNITS), arrays)


def test_wirecap_command_prints_the_feedback_coupling_beyond_its_unit(capsys):
    # 44 fF a unit on every array, and 3 fF of wiring from sum to out beside the feedback unit's own
    cli.main(["wirecap", "--netlist", str(CASES / "wirecap_preamp_arrays.spice"), "--design",
              str(ROOT / "designs" / "preamp.toml"), "--cell", "preamp", "--net", "sum"])
    printed = capsys.readouterr().out
    print(printed)
    assert "array C30: 1320.00 fF from p30 to in beside its 30 units, 44.000 fF a unit" in printed
    assert "net sum to out beyond CF's 1 unit at 44.000 fF a unit: 3.000 fF" in printed
