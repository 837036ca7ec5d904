# Spread of a row over corners

import pytest

from kimta import cli, spread

from conftest import CASES

VALUES = CASES / "spread_values.csv"


def _values(tmp_path, settling):
    """The case file with the settling row's corners and values replaced."""
    lines = [line for line in VALUES.read_text().splitlines() if not line.startswith("settling,")]
    lines[1:1] = [f"settling,{corner},{value!r},us,layout" for corner, value in settling]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spread_of_the_case():
    ratio, largest, least = spread.spread(VALUES, "settling")
    print(f"spread {ratio:.4f}: {largest} over {least}")
    assert ratio == pytest.approx(1.5)
    assert largest == ("ss_hot", 3.0) and least == ("tt", 2.0)


@pytest.mark.parametrize("order", [[("tt", 2.0), ("ss_hot", 3.6)], [("ss_hot", 3.6), ("tt", 2.0)]])
def test_either_order_gives_the_same_spread(tmp_path, order):
    ratio, largest, least = spread.spread(_values(tmp_path, order), "settling")
    print(f"{order}: spread {ratio:.4f}")
    assert ratio == pytest.approx(1.8)
    assert largest == ("ss_hot", 3.6) and least == ("tt", 2.0)


def test_samples_are_no_corners():
    with pytest.raises(spread.SpreadError, match="has 1 corner"):
        spread.spread(VALUES, "offset_sigma")


@pytest.mark.parametrize("value, fails", [(3.0, False), (3.0001, True)])
def test_limit_at_and_just_past(tmp_path, value, fails):
    path = _values(tmp_path, [("tt", 2.0), ("ss_hot", value), ("ff_cold", 2.5)])
    if fails:
        with pytest.raises(spread.SpreadError, match=r"spread of 1.500 to 1, over 1.5 to 1"):
            spread.check(path, "settling", 1.5)
    else:
        ratio, text = spread.check(path, "settling", 1.5)
        print(text)
        assert ratio == pytest.approx(1.5)


@pytest.mark.parametrize("settling, message", [
    ([("tt", 2.0)], "has 1 corner"),
    ([("tt", 2.0), ("ss_hot", 0.0)], "is 0 at ss_hot"),
    ([("tt", 2.0), ("ss_hot", -1.0)], "is -1 at ss_hot"),
    ([("tt", 2.0), ("tt", 2.5)], "two values at tt"),
])
def test_unusable_values_fail(tmp_path, settling, message):
    with pytest.raises(spread.SpreadError, match=message):
        spread.spread(_values(tmp_path, settling), "settling")


@pytest.mark.parametrize("most", [0.9, float("nan")])
def test_limit_under_one_fails(most):
    with pytest.raises(spread.SpreadError, match="no ratio of 1 or more"):
        spread.check(VALUES, "settling", most)


def test_missing_row_and_files_fail(tmp_path):
    with pytest.raises(spread.SpreadError, match="no values of row settle"):
        spread.spread(VALUES, "settle")
    with pytest.raises(spread.SpreadError, match="not found"):
        spread.spread(tmp_path / "absent.csv", "settling")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(VALUES.read_text().replace("2.5,us", "2,5,us"))
    with pytest.raises(spread.SpreadError, match="fields do not match"):
        spread.spread(garbled, "settling")


def test_command_fails_past_the_limit(capsys):
    assert cli.main(["spread", "--values", str(VALUES), "--row", "settling", "--most", "1.5"]) == 0
    assert cli.main(["spread", "--values", str(VALUES), "--row", "settling", "--most", "1.49"]) == 1
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert "over 1.49 to 1" in printed.err
