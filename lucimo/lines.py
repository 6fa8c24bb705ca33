"""Ideal DC lines of the modulator and the distance of a density from them."""

FULL_SCALE_V = 0.5


def line_gain(r_ohm, cs_f, fs_hz):
    """Gain of the ideal line, 1/(R C_s f_s).

    A DAC that delivers C_s (VREFP - VREFN) per period, balanced against an
    input current V_in/R, gives (2d - 1)(VREFP - VREFN) = V_in/(R C_s f_s).
    In Lucimo R is R0, and both meet at the LP node, which the loop holds at
    the summing nodes' DC level.
    """
    return 1.0 / (r_ohm * cs_f * fs_hz)


def ideal_density(vin_v, vref_v, gain):
    """Density on the line (2d - 1) vref = gain vin, with vref = VREFP - VREFN."""
    return 0.5 * (1.0 + gain * vin_v / vref_v)


def line_input(density, vref_v, gain):
    """Input that the line needs to give this density."""
    if vref_v <= 0:
        raise ValueError(f"VREFP - VREFN must be positive, got {vref_v} V")
    return (2.0 * density - 1.0) * vref_v / gain


def dc_error_pct(density, vin_v, vref_v, gain, full_scale_v=FULL_SCALE_V):
    """Input-referred distance from the line, in percent of full scale (magnitude)."""
    return abs(line_input(density, vref_v, gain) - vin_v) / full_scale_v * 100.0
