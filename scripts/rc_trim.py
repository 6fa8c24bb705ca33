#!/usr/bin/env python3
"""Trim code and integrator time constants at one corner.

We measure R_in*C1 and R2*C2 at 27 C and 1.2 V on this corner's process for
all 16 codes, keep the code whose R_in*C1*fs lies nearest nominal, then
measure both products with that code at the corner's own supply and
temperature and print the worst error. The production trim (least in-band
noise on the model) will replace the code choice.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FS = 5e6
CODES = range(16)
BANKS = ("one", "two")

# design values: R_in (2R, as the input and the DAC reach s1 at nominal) and C1
# of integrator 1, R2 and C2 of integrator 2
RIN_NOM = 200e3
C1_NOM = 8e-12
R2_NOM = 136.3e3
C2_NOM = 2e-12
BANK_CNOM = {"one": C1_NOM, "two": C2_NOM}

# resistor units as drawn in the integrators
INCLUDES = (ROOT / "circuits" / "integrator1.sp", ROOT / "circuits" / "integrator2.sp")
RESISTORS = """
XRIN0 RIN RINM 0 resistor_100k
XRIN1 RINM 0 0 resistor_100k
VRIN RIN 0 1
XRTWO RTWO 0 0 integrator2_input
VRTWO RTWO 0 1
"""

AC_FREQ = 100e3
VCM = 0.5


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def bank_lines():
    """Every bank's B plate on one driven node, each A plate held at VCM by its own source.

    The current into A's source sees only the A-to-B capacitance, which is what
    integrates at a virtual ground.
    """
    lines = [f"VDRIVE DRIVE 0 dc {VCM} ac 1", "VSUP VDD 0 1.2"]
    for code in CODES:
        taps = " ".join("VDD" if bit else "0" for bit in code_bits(code))
        taps += " " + " ".join("0" if bit else "VDD" for bit in code_bits(code))
        for bank in BANKS:
            node = f"A{bank}{code}"
            cnom = BANK_CNOM[bank]
            lines.append(f"XB{bank}{code} {node} DRIVE VDD 0 {taps} trim_bank cnom={cnom:.4g}")
            lines.append(f"VA{bank}{code} {node} 0 {VCM}")
    return "\n".join(lines)


def control_lines(out):
    """ngspice prints raw currents; capacitances and resistances are worked out in Python."""
    lines = [
        "op",
        "let i_rin = i(vrin)",
        "let i_rtwo = i(vrtwo)",
        f'echo "i_rin = $&i_rin" > {out}',
        f'echo "i_rtwo = $&i_rtwo" >> {out}',
        f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
    ]
    for code in CODES:
        for bank in BANKS:
            name = f"i_{bank}{code}"
            lines.append(f"let {name} = imag(i(va{bank}{code}))")
            lines.append(f'echo "{name} = $&{name}" >> {out}')
    return "\n".join(lines)


def deck_text(tag, header, netlist, includes, trim_conditions):
    out = f"{tag}.txt"
    deck = [f"Lucimo rc_trim {tag}", header, netlist]
    deck += [f".include {path}" for path in includes]
    if trim_conditions:
        deck += [".temp 27", ".param vdd=1.2"]
    deck += [RESISTORS, bank_lines(), ".control", control_lines(out), ".endc", ".end"]
    return "\n".join(deck) + "\n"


def measure(workdir, header, netlist, tag, trim_conditions, includes=INCLUDES):
    """Run one deck and return R and C values as a dict."""
    path = workdir / f"{tag}.sp"
    path.write_text(deck_text(tag, header, netlist, includes, trim_conditions))
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True
    )
    (workdir / f"{tag}.log").write_text(result.stdout + result.stderr)
    target = workdir / f"{tag}.txt"
    if result.returncode != 0 or not target.exists():
        raise TrimError(f"ngspice failed on {path}, see {tag}.log")
    return to_values(parse_raw(target.read_text()))


class TrimError(Exception):
    pass


def raw_names():
    return {"i_rin", "i_rtwo"} | {f"i_{bank}{code}" for bank in BANKS for code in CODES}


def parse_raw(text):
    """Read the 'name = value' lines of one measurement; every value must be there."""
    raw = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        try:
            if not sep:
                raise ValueError
            number = float(value)
            if not math.isfinite(number):
                raise ValueError
        except ValueError:
            raise TrimError(f"unreadable line {line!r}") from None
        raw[name.strip()] = number
    missing = raw_names() - raw.keys()
    if missing:
        raise TrimError(f"missing values: {', '.join(sorted(missing))}")
    return raw


def to_values(raw):
    """Resistances from the 1 V sources' DC currents, capacitances from the AC currents.

    A resistor draws current out of its source's positive node, so it reads
    negative. The held A plate takes j*w*C_AB from the driven B plate, so a
    capacitance reads positive. Any other sign means a miswired deck.
    """
    values = {}
    for name in ("rin", "rtwo"):
        current = raw[f"i_{name}"]
        if not current < 0:
            raise TrimError(f"i_{name} = {current:g} A: a resistor must draw current from its source")
        values[name] = -1 / current
    omega = 2 * math.pi * AC_FREQ
    for bank in BANKS:
        for code in CODES:
            current = raw[f"i_{bank}{code}"]
            if not current > 0:
                raise TrimError(f"i_{bank}{code} = {current:g} A: no capacitance from B to A")
            values[f"c{bank}{code}"] = current / omega
    return values


def products(values, code):
    """R_in*C1 and R2*C2 with this code, relative to nominal."""
    one = values["rin"] * values[f"cone{code}"] / (RIN_NOM * C1_NOM)
    two = values["rtwo"] * values[f"ctwo{code}"] / (R2_NOM * C2_NOM)
    return one, two


def nearest_code(values):
    return min(CODES, key=lambda code: abs(products(values, code)[0] - 1.0))


def worst_error_pct(values, code):
    one, two = products(values, code)
    return 100 * max(abs(one - 1), abs(two - 1))


def write_spiceinit(workdir):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as missing:
        sys.exit(f"rc_trim: {missing} is not set; run it as a signoff command bench")
    write_spiceinit(workdir)

    try:
        trim = measure(workdir, header, netlist, "trim_27c", trim_conditions=True)
        code = nearest_code(trim)
        corner = measure(workdir, header, netlist, "corner", trim_conditions=False)
    except TrimError as error:
        sys.exit(f"rc_trim: {error}")
    one, two = products(corner, code)
    print(f"code = {code}")
    print(f"rc1_rel = {one:.5f}")
    print(f"rc2_rel = {two:.5f}")
    print(f"error_pct = {worst_error_pct(corner, code):.4f}")


if __name__ == "__main__":
    main()
