"""Ideal DC lines of the modulator and the distance of a density from them."""

FULL_SCALE_V = 0.5


def charge_balance_gain(r_ohm, cs_f, rin_ohm, fs_hz):
    """Gain of the charge-balance line, (R + R_eq)/R_in with R_eq = 1/(C_s f_s).

    With the DAC's R in series with the switched capacitor's equivalent
    resistor, the input current V_in/R_in balances the average DAC current
    (2d - 1)(VREFP - VREFN)/(R + R_eq). With R_in = 2R this gain moves with
    R C_s f_s only half as much as the ideal line's.
    """
    return (r_ohm + 1.0 / (cs_f * fs_hz)) / rin_ohm


def line_gain(r_ohm, cs_f, fs_hz):
    """Gain of the ideal line, 1/(R C_s f_s).

    A DAC that delivers C_s (VREFP - VREFN) per period, balanced against an
    input current V_in/R, gives (2d - 1)(VREFP - VREFN) = V_in/(R C_s f_s).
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
