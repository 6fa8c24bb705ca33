#!/usr/bin/env python3
"""Ones-density and DC error of a modulator_dc run folder."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop_design as study  # noqa: E402
from lucimo.density import (  # noqa: E402
    conserved_weights, corrected_density, ones_density, read_waveform, sample_bits,
)
from lucimo.lines import dc_error_pct, line_gain  # noqa: E402

SETUP_KEYS = (
    "vdd", "vin_v", "vrefp_v", "vrefn_v", "r_ohm", "cs_f", "fs_hz", "t_start_s", "periods", "t_sample_s", "code",
)

# the bench's differential states, in the order of the loop study's LOOP_STATES
STATE_NAMES = ("m", "lp", "q", "v1", "v2")

DRAWN_LOOP = study.DRAWN


def read_setup(path):
    """Read the `name = value` lines of dc_setup.txt."""
    setup = {}
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, equals, value = text.partition("=")
            try:
                if not equals or not name.strip():
                    raise ValueError
                setup[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: expected 'name = number', got {text!r}") from None
    missing = [key for key in SETUP_KEYS if key not in setup]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for key in ("vdd", "r_ohm", "cs_f", "fs_hz"):
        if not setup[key] > 0:
            raise ValueError(f"{path}: {key} must be positive, got {setup[key]}")
    for key, top in (("periods", None), ("code", 15)):
        value = setup[key]
        if value != int(value) or value < (1 if key == "periods" else 0) or (top is not None and value > top):
            raise ValueError(f"{path}: {key} must be an integer in range, got {value}")
    return setup


def read_states(path):
    """Read the bench's wrdata table of the loop states: a header, then rows."""
    with path.open() as stream:
        header = stream.readline().split()
        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: expected {len(header)} columns, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
    missing = [name for name in STATE_NAMES if name not in header[1:]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in the header {header}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    times = table[:, 0]
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    columns = [header.index(name) for name in STATE_NAMES]
    return times, table[:, columns]


def loop_weights(rc, code):
    """Conserved-charge weights of the drawn loop at this R*C product and code.

    Rg is left out, because its leak is what the record is there to measure.
    """
    loop = dataclasses.replace(DRAWN_LOOP.at(rc, code), rg=np.inf)
    matrix, kick = study.period_map(loop)
    states = study.LOOP_STATES
    return conserved_weights(matrix[np.ix_(states, states)], kick[states])


def measure(folder):
    folder = Path(folder)
    for name in ("dc_setup.txt", "dout.data", "states.data"):
        if not (folder / name).is_file():
            raise FileNotFoundError(f"{folder / name} not found")

    setup = read_setup(folder / "dc_setup.txt")
    times, values = read_waveform(folder / "dout.data")
    fs = setup["fs_hz"]
    count = int(setup["periods"])
    bits = sample_bits(times, values, setup["t_start_s"], 1.0 / fs, count, setup["t_sample_s"], setup["vdd"])

    state_times, state_values = read_states(folder / "states.data")
    edges = setup["t_start_s"] + np.arange(count + 1) / fs
    if edges[0] < state_times[0] or edges[-1] > state_times[-1]:
        raise ValueError(f"states cover {state_times[0]:.4g} to {state_times[-1]:.4g} s, "
                         f"the window needs {edges[0]:.4g} to {edges[-1]:.4g} s")
    states = np.column_stack([np.interp(edges, state_times, column) for column in state_values.T])

    rc = setup["r_ohm"] * setup["cs_f"] * fs
    weights = loop_weights(rc, int(setup["code"]))
    window = ones_density(bits)
    density = corrected_density(bits, states, weights)

    vref = setup["vrefp_v"] - setup["vrefn_v"]
    ideal = line_gain(setup["r_ohm"], setup["cs_f"], fs)
    return {
        "density": density,
        "window_density": window,
        "error_pct": dc_error_pct(density, setup["vin_v"], vref, ideal),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    try:
        figures = measure(args.folder)
    except (OSError, ValueError) as error:
        print(f"dc_error: {error}", file=sys.stderr)
        return 1

    print(f"density = {figures['density']:.6f}")
    print(f"window_density = {figures['window_density']:.6f}")
    print(f"error_pct = {figures['error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
