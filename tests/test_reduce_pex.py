import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce_pex", ROOT / "layout" / "reduce_pex.py")
reduce_pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_pex)

CASE = ROOT / "tests" / "cases" / "pex_chain" / "extracted.spice"


def reduced(lines=None):
    lines = lines if lines is not None else CASE.read_text().splitlines(True)
    out = reduce_pex.reduce(lines)
    devices = {line.split()[0]: line.split() for line in out[1:-1]}
    return out, devices


def param(tokens, key):
    value = dict(token.split("=", 1) for token in tokens if "=" in token)[key]
    return reduce_pex.parse_length_um(value) if key in ("l", "w") else reduce_pex.parse_si(value)


def test_joint_matches_the_kit_model():
    # ngspice on the kit's rppd (w=1u, tt, 27 C): 25052.6 Ohm at l=97.24u and
    # 50035.2 Ohm at l=194.48u, so two heads weigh as much as 0.2725 um of body
    slope = (50035.2 - 25052.6) / 97.24
    heads = 25052.6 - slope * 97.24
    assert reduce_pex.joint_length_um(1.0) == pytest.approx(heads / slope, rel=0.005)


def test_chain_becomes_one_resistor_named_by_its_ends():
    _, devices = reduced()
    chain = devices["XR_IN_OUT"]
    assert chain[1:5] == ["IN", "OUT", "VSS", "rppd"]
    assert param(chain, "l") == pytest.approx(40 + 2 * reduce_pex.joint_length_um(1.0), abs=1e-3)
    assert not any(name.startswith("X") and "m1" in tokens for name, tokens in devices.items())


def test_inner_capacitance_goes_to_the_ends_by_position():
    out, devices = reduced()
    caps = {tuple(t[1:3]): float(t[3]) for t in devices.values() if t[0].startswith("C")}
    # m1 sits a quarter along from IN, m2 three quarters
    assert caps[("IN", "VSS")] == pytest.approx(3e-15)
    assert caps[("G", "IN")] == pytest.approx(2e-15)
    assert caps[("G", "OUT")] == pytest.approx(6e-15)
    assert caps[("IN", "OUT")] == pytest.approx(1e-15)


def test_weak_coupling_goes_to_ground_at_both_ends():
    _, devices = reduced()
    caps = {tuple(t[1:3]): float(t[3]) for t in devices.values() if t[0].startswith("C")}
    assert ("G", "s") not in caps and ("s", "G") not in caps
    assert caps[("G", "VSS")] == pytest.approx(0.4e-15)
    assert caps[("VSS", "s")] == pytest.approx(0.4e-15)
    assert caps[("OUT", "VSS")] == pytest.approx(1e-15)
    assert sum(caps.values()) == pytest.approx(13.8e-15)


def test_parallel_transistors_merge_with_their_mean_junctions():
    _, devices = reduced()
    nmos = [t for t in devices.values() if "sg13_lv_nmos" in t]
    assert len(nmos) == 1
    tokens = nmos[0]
    assert tokens[-1] == "m=3"
    # X4 has its drain on s, so its source junction counts as a drain junction
    assert param(tokens, "ad") == pytest.approx((1e-12 + 0.8e-12 + 0.5e-12) / 3, rel=1e-5)
    assert param(tokens, "pd") == pytest.approx((4e-6 + 3e-6 + 2e-6) / 3, rel=1e-5)
    assert param(tokens, "as") == pytest.approx(0.5e-12, rel=1e-5)


def test_a_node_with_a_transistor_ends_the_chain():
    _, devices = reduced()
    assert "XR_s_VSS" in devices
    assert "XR_n1_VSS" in devices
    assert param(devices["XR_n1_VSS"], "l") == pytest.approx(10 + reduce_pex.joint_length_um(1.0), abs=1e-3)


def test_chain_read_from_the_other_end_gives_the_same_result():
    lines = CASE.read_text().splitlines(True)
    body = [line for line in lines if line.startswith("X") or line.startswith("C")]
    head = [line for line in lines if line not in body and not line.startswith(".ends")]
    flipped = head + body[::-1] + [".ends block\n"]
    _, forward = reduced()
    _, backward = reduced(flipped)
    assert param(forward["XR_IN_OUT"], "l") == pytest.approx(param(backward["XR_IN_OUT"], "l"))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends block\n", ""),
    lambda text: text.replace("l=20u", "l=twenty"),
    lambda text: text.replace("X1 m2 m1 VSS rppd l=20u w=1u", "X1 m2 m1 VSS rppd l=20u w=2u"),
    lambda text: text.replace("C2 IN OUT 1e-15", "C2 IN OUT"),
    lambda text: "",
])
def test_garbled_input_fails(garble):
    with pytest.raises(reduce_pex.NetlistError):
        reduce_pex.reduce(garble(CASE.read_text()).splitlines(True))
