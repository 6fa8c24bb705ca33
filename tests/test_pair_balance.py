import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import pair_balance  # noqa: E402

CASE = Path(__file__).parent / "cases" / "pair_balance" / "couplings.spice"


def test_unequal_halves_listed_largest_first():
    rows = pair_balance.differences(pair_balance.read_couplings(CASE), 1.0)
    assert [round(row[0], 6) for row in rows] == [16.0, 15.0]
    diff, pair, value, image, other = rows[0]
    assert sorted([pair, image]) == [["O1N", "xota_pbias"], ["O1P", "xota_pbias"]]
    assert sorted([value, other]) == pytest.approx([2.0, 18.0])


def test_either_order_of_the_halves():
    swapped = CASE.read_text().replace("2e-15", "X").replace("18e-15", "2e-15").replace("X", "18e-15")
    couplings = pair_balance.read_couplings_text(swapped)
    assert round(pair_balance.differences(couplings, 1.0)[0][0], 6) == 16.0


def test_equal_and_self_mirrored_couplings_not_listed():
    rows = pair_balance.differences(pair_balance.read_couplings(CASE), 1.0)
    listed = {net for row in rows for net in row[1] + row[3]}
    assert "VSS" not in listed and "PHI1" not in listed
    assert pair_balance.differences(pair_balance.read_couplings(CASE), 17.0) == []


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("C1 O1P xota_pbias 2e-15\nC2 O1N xota_pbias two\n")
    with pytest.raises(ValueError):
        pair_balance.read_couplings(bad)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pair_balance.read_couplings(tmp_path / "none.spice")
