import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "rc_trim", Path(__file__).resolve().parents[1] / "scripts" / "rc_trim.py"
)
rc_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rc_trim)


def bank_values(rin_scale, r2_scale, c_scale):
    """Values of an ideal bank: C(code) = cnom*(0.82 + 0.028*code)*c_scale."""
    values = {
        "rin": rc_trim.RIN_NOM * rin_scale,
        "rtwo": rc_trim.R2_NOM * r2_scale,
    }
    for code in rc_trim.CODES:
        law = 0.82 + 0.028 * code
        values[f"cone{code}"] = rc_trim.C1_NOM * law * c_scale
        values[f"ctwo{code}"] = rc_trim.C2_NOM * law * c_scale
    return values


def as_text(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items())


def test_typical_process_picks_the_code_of_unity():
    # 0.82 + 0.028*code = 1 falls between codes 6 (0.988) and 7 (1.016)
    assert rc_trim.nearest_code(bank_values(1, 1, 1)) == 6


def test_slow_process_picks_a_low_code_and_fast_a_high_one():
    # R*C = 1.21 needs C(code) = 0.826, code 0; R*C = 0.81 needs 1.235, code 15
    assert rc_trim.nearest_code(bank_values(1.1, 1.1, 1.1)) == 0
    assert rc_trim.nearest_code(bank_values(0.9, 0.9, 0.9)) == 15


def test_error_is_relative_to_nominal():
    values = bank_values(1.0, 1.0, 1.0)
    # code 7 gives 1.016 on both products
    assert rc_trim.worst_error_pct(values, 7) == pytest.approx(1.6, abs=1e-9)


def test_worst_of_the_two_products_in_both_orders():
    first_worse = bank_values(1.03, 1.01, 1 / 0.988)
    second_worse = bank_values(1.01, 1.03, 1 / 0.988)
    assert rc_trim.worst_error_pct(first_worse, 6) == pytest.approx(3.0, abs=1e-6)
    assert rc_trim.worst_error_pct(second_worse, 6) == pytest.approx(3.0, abs=1e-6)


def test_low_product_counts_as_its_magnitude():
    values = bank_values(0.97, 1.0, 1 / 0.988)
    assert rc_trim.worst_error_pct(values, 6) == pytest.approx(3.0, abs=1e-6)


def test_parse_reads_every_value():
    values = bank_values(1, 1, 1)
    parsed = rc_trim.parse_values(as_text(values))
    assert parsed["cone15"] == pytest.approx(values["cone15"], rel=1e-6)


def test_parse_fails_on_a_missing_value():
    values = bank_values(1, 1, 1)
    del values["ctwo9"]
    with pytest.raises(rc_trim.TrimError, match="ctwo9"):
        rc_trim.parse_values(as_text(values))


def test_parse_fails_on_a_garbled_line():
    text = as_text(bank_values(1, 1, 1)) + "\ncone3 = nan"
    with pytest.raises(rc_trim.TrimError):
        rc_trim.parse_values(text)
    with pytest.raises(rc_trim.TrimError):
        rc_trim.parse_values(as_text(bank_values(1, 1, 1)) + "\nno separator here")


def test_command_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        rc_trim.main()
