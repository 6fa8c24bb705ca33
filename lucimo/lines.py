"""Ideal DC lines of the modulator and the distance of a density from them."""

FULL_SCALE_V = 0.5


def charge_balance_gain(r_ohm, cs_f, rin_ohm, fs_hz):
    """Gain of the charge-balance line, (R + R_eq)/R_in with R_eq = 1/(C_s f_s).

    At DC the LPSC-DAC is R in series with the switched capacitor's
    equivalent resistor, and the input current V_in/R_in must balance the
    average DAC current (2d - 1)(VREFP - VREFN)/(R + R_eq).
    """
    return (r_ohm + 1.0 / (cs_f * fs_hz)) / rin_ohm


def sc_gain(r_ohm, cs_f, fs_hz):
    """Gain of the specification's form, 1/(R C_s f_s).

    This is the balance of a plain switched-capacitor DAC, which delivers
    C_s (VREFP - VREFN) per period, against an input current V_in/R, so
    (2d - 1)(VREFP - VREFN) = V_in/(R C_s f_s). Our input resistors are
    R0 = R1 = R, so R_in = 2R and the charge-balance gain becomes
    (R + R_eq)/(2R) = (1 + 1/(R C_s f_s))/2, the mean of one and this
    gain. The two lines therefore agree exactly where R C_s f_s = 1, that is
    where R = R_eq and R_in = R + R_eq, and part company at other corners
    because only half of the feedback resistance moves with the resistors.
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
