#!/usr/bin/env python3
"""Loop design of the Lucimo modulator: NTF, component values, trim and SQNR."""

import os

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import dataclasses
import time

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares, minimize_scalar

# Sampling and band
FS = 5e6
TS = 1 / FS
OSR = 50
BAND = FS / (2 * OSR)
H_INF = 2.0

# Clock phases after the sampling edge; phi2 runs into the next period
PHI2_RISE = 125e-9
PHI2_LENGTH = 100e-9
PHI2_CARRY = PHI2_RISE + PHI2_LENGTH - TS

# Levels, all differential
VREF = 0.7
FULL_SCALE = 0.5
VDD = 1.2

# Passives fixed by the noise sizing (per side; C_lp and C_pre are between the lines)
# R0 takes the input to the LP node in two halves with C_pre between their
# midpoints, and R1 and R join the LP node to s1.
R = 100e3
R0 = R1 = R
CS = 2.0e-12
CLP_DIFF = 25.4e-12
CPRE_DIFF = 6.35e-12
C1_NOMINAL = 8.0e-12
C2_NOMINAL = 2.0e-12
TAU_C_FIRST = 1.27e-6

# OTA1 loaded GBW the loop is designed for, and the comparator input per unit of the target loop
GBW_DESIGN = 20e6
V2_SCALE = 0.1

# Trim banks and pilot bridge
BANK_FIXED = 0.82
BANK_STEP = 0.028
CODES = np.arange(16)
TRIM_TARGET = 0.995
C_REPLICA = 1.0e-12
CJ_DIFF = 1.0e-12
RJ = 100e3
PILOT_DIVIDE = 256
VCM = 0.5
PILOT_DIVIDER = 0.022

# Records
SAMPLES = 65536
SETTLE = 2048
TONE_BINS = {"4 kHz": 53, "16 kHz": 211}
NOISE_TONE_BIN = 53
AMPLITUDES_DBFS = np.arange(-10.0, 0.5, 1.0)
SEED = 20261220

# State vector
STATE_INDEX = {name: index for index, name in enumerate(["M", "LP", "Q", "V1", "V2", "COS", "SIN", "PILOT", "J"])}
M, LP, Q, V1, V2, COS, SIN, PILOT, J = STATE_INDEX.values()
STATES = len(STATE_INDEX)


def bank_factor(code):
    return BANK_FIXED + BANK_STEP * np.asarray(code, dtype=float)


def pilot_drive():
    """V_dp - V_dn with the pilot low and high; each drive is its pilot line divided towards VCM."""
    return -PILOT_DIVIDER * VDD, PILOT_DIVIDER * VDD


# NTF synthesis

def ntf_response(zeros, poles, omega):
    z = np.exp(1j * omega)
    return np.polyval(np.poly(zeros), z) / np.polyval(np.poly(poles), z)


def synthesize_ntf(osr, h_inf):
    """Second-order NTF with an optimized zero pair and max |NTF| = h_inf.

    The zero pair minimizes the in-band integral of |N|^2, which for
    N = z^2 - 2 cos(theta) z + 1 gives cos(theta) = sin(B)/B with B = pi/osr.
    The complex pole pair r*exp(+-j*phi) takes, for each angle phi, the radius
    that meets h_inf, and phi is chosen for the least in-band noise.
    """
    band = np.pi / osr
    theta = np.arccos(np.sin(band) / band)
    zeros = np.exp([1j * theta, -1j * theta])
    omega = np.linspace(0, np.pi, 8193)
    in_band = np.linspace(0, band, 513)

    def peak_gain(radius, angle):
        poles = radius * np.exp([1j * angle, -1j * angle])
        return np.abs(ntf_response(zeros, poles, omega)).max()

    # Poles near the unit circle peak at their own angle, so h_inf is met
    # on the falling branch, below the radius of least peak gain.
    def poles_for(angle):
        flattest = minimize_scalar(lambda r: peak_gain(r, angle), bounds=(1e-6, 0.999),
                                   method="bounded").x
        if peak_gain(flattest, angle) > h_inf:
            return None
        radius = brentq(lambda r: peak_gain(r, angle) - h_inf, 1e-6, flattest)
        return radius * np.exp([1j * angle, -1j * angle])

    def in_band_noise(angle):
        poles = poles_for(angle)
        if poles is None:
            return 1e3
        return np.trapezoid(np.abs(ntf_response(zeros, poles, in_band)) ** 2, in_band)

    angles = np.linspace(0.01, 1.5, 150)
    start = angles[np.argmin([in_band_noise(a) for a in angles])]
    best = minimize_scalar(in_band_noise, bounds=(max(start - 0.02, 1e-3), start + 0.02),
                           method="bounded", options={"xatol": 1e-7})
    return zeros, poles_for(best.x)


# Circuit

@dataclasses.dataclass
class Loop:
    """Per-side values; C_lp and C_pre are held here as their per-side equivalents."""

    r2: float
    ca: float
    rg: float
    rz: float
    c2: float = C2_NOMINAL
    r0: float = R0
    r1: float = R1
    r: float = R
    cs: float = CS
    clp: float = 2 * CLP_DIFF
    cpre: float = 2 * CPRE_DIFF
    c1: float = C1_NOMINAL
    rp: float = 1 / (TRIM_TARGET * C_REPLICA * FS)
    crep: float = C_REPLICA
    cj: float = 2 * CJ_DIFF
    rj: float = RJ
    gbw: float = GBW_DESIGN
    trim: bool = False

    def at(self, rc=1.0, code=None, gbw=None, pilot=False):
        """The loop at a process R*C product (R and C each sqrt(rc)) and a trim code.

        Without a code the banks sit at their nominal total. GBW does not move with R*C.
        With pilot the loop is in trim mode and the pilot bridge feeds s1.
        """
        r_scale = c_scale = np.sqrt(rc)
        trim = 1.0 if code is None else float(bank_factor(code))
        return dataclasses.replace(
            self,
            r0=self.r0 * r_scale, r1=self.r1 * r_scale, r=self.r * r_scale,
            rz=self.rz * r_scale, r2=self.r2 * r_scale, rg=self.rg * r_scale, rp=self.rp * r_scale,
            rj=self.rj * r_scale,
            cs=self.cs * c_scale, clp=self.clp * c_scale, cpre=self.cpre * c_scale,
            c1=self.c1 * c_scale * trim, c2=self.c2 * c_scale * trim, ca=self.ca * c_scale,
            crep=self.crep * c_scale * trim, cj=self.cj * c_scale,
            gbw=self.gbw if gbw is None else gbw, trim=pilot,
        )


def state_equations(loop, phi2, tone_hz=0.0):
    """dx/dt = A x during one clock phase, in differential voltages.

    OTA1 is a single-pole integrator, dv1/dt = -2 pi GBW s1, so its summing
    node s1 is an algebraic function of the states and the closed-loop pole
    of the Rz branch comes out of the equations. OTA2 is ideal. The tone is
    the (COS, SIN) pair and the pilot drive V_dp - V_dn a held state.

    In trim mode R_p runs from the drive into the bridge node J, which holds
    C_J and, in phi2, the replica, and R_J joins J to s1.
    """
    def row(**terms):
        vector = np.zeros(STATES)
        for name, value in terms.items():
            vector[STATE_INDEX[name]] = value
        return vector

    conductance = 1 / loop.r1 + 1 / loop.r + 1 / loop.rg + 1 / loop.rz
    s1_terms = row(LP=1 / loop.r1 + 1 / loop.r, V2=-1 / loop.rg, Q=1 / loop.rz, V1=1 / loop.rz)
    if loop.trim:
        conductance += 1 / loop.rj
        s1_terms += row(J=1 / loop.rj)
    s1 = s1_terms / conductance
    vin = row(SIN=1.0)
    lp_capacitance = loop.clp + (loop.cs if phi2 else 0.0)

    matrix = np.zeros((STATES, STATES))
    half = loop.r0 / 2
    matrix[M] = ((vin - row(M=1)) / half - (row(M=1) - row(LP=1)) / half) / loop.cpre
    matrix[LP] = ((row(M=1) - row(LP=1)) / half - (row(LP=1) - s1) * (1 / loop.r1 + 1 / loop.r)) / lp_capacitance
    matrix[Q] = (s1 - row(Q=1, V1=1)) / loop.rz / loop.c1
    matrix[V1] = -2 * np.pi * loop.gbw * s1
    matrix[V2] = -(row(V1=1) / loop.r2 + loop.ca * matrix[V1]) / loop.c2
    if loop.trim:
        j_capacitance = loop.cj + (loop.crep if phi2 else 0.0)
        matrix[J] = ((row(PILOT=1) - row(J=1)) / loop.rp - (row(J=1) - s1) / loop.rj) / j_capacitance
    omega = 2 * np.pi * tone_hz
    matrix[COS, SIN] = -omega
    matrix[SIN, COS] = omega
    return matrix


def period_map(loop, tone_hz=0.0):
    """x[n+1] = M x[n] + m y[n] from one sampling edge to the next.

    phi2 of the previous period is still on for PHI2_CARRY, then C_s is off
    the LP node until PHI2_RISE, where it shares its charge -y*VREF with
    C_lp (equation 1 of "Low-Pass Filtering SC-DAC for Reduced Jitter and Slewing
    Requirements on CTSDMs"), and phi2 runs to the next edge.

    In trim mode the replica, charged to the drive in phi1, shares its charge
    with C_J at the same phi2 edge.
    """
    phase_on = state_equations(loop, phi2=True, tone_hz=tone_hz)
    phase_off = state_equations(loop, phi2=False, tone_hz=tone_hz)
    carry = expm(phase_on * PHI2_CARRY)
    idle = expm(phase_off * (PHI2_RISE - PHI2_CARRY))
    share = expm(phase_on * (TS - PHI2_RISE))

    redistribution = np.eye(STATES)
    redistribution[LP, LP] = loop.clp / (loop.clp + loop.cs)
    kick = np.zeros(STATES)
    kick[LP] = -VREF * loop.cs / (loop.clp + loop.cs)

    if loop.trim:
        redistribution[J, J] = loop.cj / (loop.cj + loop.crep)
        redistribution[J, PILOT] = -loop.crep / (loop.cj + loop.crep)

    return share @ redistribution @ idle @ carry, share @ kick


def lp_resistance(loop):
    """The LP node's resistance to AC ground: R0 to the input, R1 and R to s1."""
    return 1 / (1 / loop.r0 + 1 / loop.r1 + 1 / loop.r)


def lpsc_pole(loop):
    """(1 - alpha) gamma of equations 3, 4 and 7, with the LP node's resistance for R."""
    alpha = loop.cs / (loop.cs + loop.clp)
    t_on = PHI2_LENGTH
    r_lp = lp_resistance(loop)
    gamma = np.exp(-(TS - t_on) / (r_lp * loop.clp)) * np.exp(-t_on / (r_lp * (loop.cs + loop.clp)))
    return alpha, gamma, (1 - alpha) * gamma


LOOP_STATES = [M, LP, Q, V1, V2]


def linear_ntf(loop, scale):
    """NTF of the sampled loop with the comparator as a gain of 1/scale.

    Returns the NTF's frequency response function, its poles and its zeros
    (the open loop's poles). The tone and pilot states are inputs, not part
    of the loop.
    """
    matrix, kick = period_map(loop)
    matrix = matrix[np.ix_(LOOP_STATES, LOOP_STATES)]
    kick = kick[LOOP_STATES]
    observe = np.zeros(len(LOOP_STATES))
    observe[LOOP_STATES.index(V2)] = 1 / scale
    closed = matrix + np.outer(kick, observe)

    def response(omega):
        values = []
        for z in np.exp(1j * np.atleast_1d(omega)):
            gain = observe @ np.linalg.solve(z * np.eye(len(LOOP_STATES)) - matrix, kick)
            values.append(1 / (1 - gain))
        return np.array(values)

    return response, np.linalg.eigvals(closed), np.linalg.eigvals(matrix)


def fit_loop(zeros, poles, scale, guess, rz=None):
    """Solve R2, C_A and Rg (and Rz unless given) for the target NTF.

    This is equation 12 of "Low-Pass Filtering SC-DAC for Reduced Jitter and
    Slewing Requirements on CTSDMs" solved in the frequency
    domain: the sampled loop, with the comparator as a gain of 1/scale,
    must give the target NTF. The residual is NTF_target/NTF - 1, the
    relative error of 1 + L, on a log grid from 16 Hz to f_s/2.
    """
    omega = np.geomspace(2e-5, np.pi, 240)
    target = ntf_response(zeros, poles, omega)

    def build(parameters):
        values = np.exp(parameters)
        return Loop(r2=values[0], ca=values[1], rg=values[2], rz=values[3] if rz is None else rz)

    def residual(parameters):
        response, _, _ = linear_ntf(build(parameters), scale)
        error = target / response(omega) - 1
        return np.concatenate([error.real, error.imag])

    start = np.log(guess if rz is None else guess[:3])
    result = least_squares(residual, start, x_scale="jac")
    return build(result.x), result


# Simulation

def coherent_hz(bin_number):
    return bin_number * FS / SAMPLES


def simulate(runs, seed=SEED):
    """Run a batch of modulators, each a dict with loop, tone bin, amplitude and pilot.

    Returns bits (runs x SAMPLES) and the peak |v1|, |v2| over the record.
    """
    rng = np.random.default_rng(seed)
    count = len(runs)
    matrices = np.empty((count, STATES, STATES))
    kicks = np.empty((count, STATES))
    state = np.zeros((count, STATES))
    drive = np.zeros((count, 2))
    for index, run in enumerate(runs):
        matrices[index], kicks[index] = period_map(run["loop"], run.get("tone_hz", coherent_hz(run["bin"])))
        state[index, SIN] = run["amplitude"]
        if run.get("pilot"):
            drive[index] = pilot_drive()
        # Random start, so that runs do not share one idle pattern
        state[index, V2] = 1e-4 * rng.standard_normal()

    bits = np.empty((count, SAMPLES), dtype=np.int8)
    peaks = np.zeros((count, 2))
    half_pilot = PILOT_DIVIDE // 2
    state[:, PILOT] = drive[:, 0]
    for n in range(SETTLE + SAMPLES):
        bit = np.where(state[:, V2] >= 0, 1.0, -1.0)
        if n >= SETTLE:
            bits[:, n - SETTLE] = bit
            np.maximum(peaks, np.abs(state[:, V1:V2 + 1]), out=peaks)
        state = np.einsum("bij,bj->bi", matrices, state) + kicks * bit[:, None]
        # Keep an overloaded loop finite; its SQNR then says the rest
        np.clip(state, -1e3, 1e3, out=state)
        if (n + 1) % half_pilot == 0:
            state[:, PILOT] = drive[:, (n + 1) // half_pilot % 2]
    return bits, peaks


HANN = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(SAMPLES) / SAMPLES)
BAND_BIN = int(BAND / FS * SAMPLES)


def spectrum(bits):
    return np.abs(np.fft.rfft(bits * HANN, axis=-1)) ** 2


def in_band(bits, tone_bin):
    """Tone power and in-band noise power; DC and the tone's three bins each side are left out."""
    power = spectrum(bits)
    tone = slice(tone_bin - 3, tone_bin + 4)
    noise = power[..., 4:BAND_BIN + 1].sum(axis=-1) - power[..., tone].sum(axis=-1)
    return power[..., tone].sum(axis=-1), noise


def db(value):
    return 10 * np.log10(value)


def peak_sqnr(loops, tone_bin):
    """Peak SQNR over the amplitude sweep for each loop, and the amplitude it occurs at."""
    runs = [dict(loop=loop, bin=tone_bin, amplitude=FULL_SCALE * 10 ** (level / 20))
            for loop in loops for level in AMPLITUDES_DBFS]
    bits, peaks = simulate(runs)
    tone, noise = in_band(bits.astype(float), tone_bin)
    sqnr = db(tone / noise).reshape(len(loops), -1)
    best = sqnr.argmax(axis=1)
    return sqnr.max(axis=1), AMPLITUDES_DBFS[best], peaks.reshape(len(loops), -1, 2).max(axis=1)


def trimmed_code(rc):
    """The code whose R*C_tot(code)*f_s is nearest nominal."""
    return int(np.argmin(np.abs(rc * bank_factor(CODES) - 1)))


def table(rows, header):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    for line in [header, ["-" * width for width in widths], *rows]:
        print("  " + "  ".join(str(item).rjust(width) for item, width in zip(line, widths)))


def engineering(value, unit):
    for factor, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                           (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= factor:
            return f"{value / factor:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def full_scale_power(tone_bin):
    sine = FULL_SCALE / VREF * np.sin(2 * np.pi * tone_bin * np.arange(SAMPLES) / SAMPLES)
    return in_band(sine, tone_bin)[0]


def ntf_figures(response):
    """H_inf and the in-band NTF power (dB, mean of |NTF|^2 over 0 to f_s/2)."""
    omega = np.linspace(1e-4, np.pi, 8192)
    band = np.linspace(1e-5, np.pi / OSR, 1024)
    in_band_power = np.trapezoid(np.abs(response(band)) ** 2, band) / np.pi
    return np.abs(response(omega)).max(), db(in_band_power)


def report_target(zeros, poles):
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    peak, noise = ntf_figures(lambda omega: ntf_response(zeros, poles, omega))
    print(f"Target NTF (order 2, OSR {OSR}, H_inf {H_INF})")
    print(f"  NTF(z) = (z^2 {numerator[1]:+.6f} z {numerator[2]:+.6f})"
          f" / (z^2 {denominator[1]:+.6f} z {denominator[2]:+.6f})")
    print(f"  zeros exp(+-j {np.angle(zeros[0]):.6f}), at {np.angle(zeros[0]) * FS / (2 * np.pi) / 1e3:.2f} kHz")
    print(f"  poles {abs(poles[0]):.4f} exp(+-j {np.angle(poles[0]):.4f})")
    print(f"  H_inf = {peak:.3f}, in-band NTF power {noise:.2f} dB")
    print()


def report_lpsc(loop):
    alpha, gamma, pole = lpsc_pole(loop)
    tau = -TS / np.log(gamma)
    r_eq = TS / loop.cs
    print("LPSC-DAC")
    print(f"  alpha = {alpha:.4f}, gamma = {gamma:.4f}, discrete-time pole (1 - alpha) gamma = {pole:.4f}")
    r_lp = lp_resistance(loop)
    print(f"  tau = {tau * 1e6:.3f} us (equation 8, R0 || R1 || R = {engineering(r_lp, 'Ohm')} for R), and equation 13")
    print(f"  would put tau_c at tau R_eq/(R + R_eq) = {tau * r_eq / (r_lp + r_eq) * 1e6:.3f} us")
    print()


# R2, C_A, the Rg tee's equivalent and Rz as drawn. They were solved for the
# loop before the input joined the LP node, and still meet the target there.
DRAWN = Loop(r2=136.3e3, ca=3.83e-12, rg=13.1e6, rz=115.6e3)


def report_drawn(loop):
    response, closed_poles, _ = linear_ntf(loop, V2_SCALE)
    peak, noise = ntf_figures(response)
    print(f"Drawn loop: R2 {engineering(loop.r2, 'Ohm')}, C_A {engineering(loop.ca, 'F')}, "
          f"Rg {engineering(loop.rg, 'Ohm')}, Rz {engineering(loop.rz, 'Ohm')}")
    print(f"  H_inf = {peak:.3f}, in-band NTF power {noise:.2f} dB, largest NTF pole {np.abs(closed_poles).max():.4f}")
    print("  The tables below are of the drawn loop.")
    print()


def solve_loop(zeros, poles):
    """The loop solved from the target NTF, and the same with tau_c held at its first value."""
    held, _ = fit_loop(zeros, poles, V2_SCALE, (150e3, 3e-12, 1.3e7), rz=TAU_C_FIRST / C1_NOMINAL)
    design, _ = fit_loop(zeros, poles, V2_SCALE, (held.r2, held.ca, held.rg, held.rz))
    response, closed_poles, open_poles = linear_ntf(design, V2_SCALE)
    peak, noise = ntf_figures(response)
    held_peak, held_noise = ntf_figures(linear_ntf(held, V2_SCALE)[0])
    held_sqnr = peak_sqnr([held.at(0.81, trimmed_code(0.81))], TONE_BINS["4 kHz"])[0][0]

    print(f"Loop solved at OTA1 GBW {GBW_DESIGN / 1e6:.0f} MHz, comparator gain 1/({V2_SCALE} V)")
    print(f"  R2, C_A, Rg and tau_c = {design.rz * C1_NOMINAL * 1e6:.3f} us solve equation 12")
    print(f"  NTF of the solved loop: H_inf = {peak:.3f}, in-band NTF power {noise:.2f} dB")
    print("  NTF poles " + ", ".join(f"{value:.4f}" for value in sorted(closed_poles, key=abs)))
    print("  NTF zeros " + ", ".join(f"{value:.4f}" for value in sorted(open_poles, key=abs)))
    print(f"  With tau_c held at {TAU_C_FIRST * 1e6:.2f} us, R2, C_A and Rg alone give H_inf = {held_peak:.3f},")
    print(f"  in-band {held_noise:.2f} dB and {held_sqnr:.1f} dB peak SQNR at R*C = 0.81 (4 kHz tone).")
    print("  The 125 ns delay leaves the loop without a direct path, so the solved tau_c also")
    print("  takes up part of the delay compensation.")
    print()
    return design


def report_components(design):
    source = 1 / (1 / design.r1 + 1 / design.r + 1 / design.rg)
    beta = source / (source + design.rz)
    rows = [
        ["R0", engineering(design.r0, "Ohm"), "input to the LP node in two halves, DC gain R_eq/R0"],
        ["C_pre", engineering(CPRE_DIFF, "F"), "between the midpoints of R0"],
        ["R1, R", engineering(design.r, "Ohm"), "LP node to s1, in parallel"],
        ["C_s", engineering(design.cs, "F"), f"R_eq = T_s/C_s = {engineering(TS / design.cs, 'Ohm')}"],
        ["C_lp", engineering(CLP_DIFF, "F"), "between the lines, input and DAC"],
        ["C1 fixed", engineering(BANK_FIXED * design.c1, "F"), f"nominal total {engineering(design.c1, 'F')}"],
        ["bank1 unit", engineering(BANK_STEP * design.c1, "F"), "binary, 1, 2, 4 and 8 units"],
        ["Rz", engineering(design.rz, "Ohm"),
         f"tau_c = {design.rz * design.c1 * 1e6:.3f} us, feedback factor {beta:.3f}"],
        ["C2 fixed", engineering(BANK_FIXED * design.c2, "F"), f"nominal total {engineering(design.c2, 'F')}"],
        ["bank2 unit", engineering(BANK_STEP * design.c2, "F"), "binary, 1, 2, 4 and 8 units"],
        ["R2", engineering(design.r2, "Ohm"), f"R2 C2 = {design.r2 * design.c2 * 1e9:.1f} ns"],
        ["C_A", engineering(design.ca, "F"), f"R2 C_A = {design.r2 * design.ca * 1e9:.1f} ns"],
        ["Rg", engineering(design.rg, "Ohm"), "v2 to s1, cross-coupled"],
        ["R_p", f"{design.rp / 1e3:.2f} kOhm", f"nulls C_rep where R C_tot f_s = {TRIM_TARGET}"],
        ["C_rep fixed", engineering(BANK_FIXED * design.crep, "F"),
         f"unit {engineering(BANK_STEP * design.crep, 'F')}, on the shared code"],
        ["C_J", engineering(CJ_DIFF, "F"), "bridge node, between the lines"],
        ["R_J", engineering(design.rj, "Ohm"), "bridge node to s1"],
        ["pilot drive", f"{PILOT_DIVIDER * VDD * 1e3:.1f} mV", "peak, between the drives"],
    ]
    print("Components (per side unless between the lines)")
    table(rows, ["part", "value", "note"])
    print()


def report_sqnr(design):
    corners = [0.81, 1.0, 1.21]
    results = {label: peak_sqnr([design.at(rc, trimmed_code(rc)) for rc in corners], tone_bin)
               for label, tone_bin in TONE_BINS.items()}
    rows = []
    for index, rc in enumerate(corners):
        code = trimmed_code(rc)
        row = [f"{rc:.2f}", code, f"{rc * bank_factor(code):.4f}"]
        for label in TONE_BINS:
            best, level, peaks = (item[index] for item in results[label])
            row += [f"{best:.1f} dB at {level:+.0f} dBFS", f"{peaks[0]:.2f}/{peaks[1]:.2f} V"]
        rows.append(row)
    header = ["R*C", "code", "R*C_tot*f_s"]
    for label, tone_bin in TONE_BINS.items():
        header += [f"{label} ({coherent_hz(tone_bin) / 1e3:.3f} kHz)", "v1/v2 peak"]
    print(f"Peak SQNR with the trimmed code, amplitude from {AMPLITUDES_DBFS[0]:.0f} to "
          f"{AMPLITUDES_DBFS[-1]:.0f} dBFS in 1 dB steps")
    table(rows, header)
    print("  v1 and v2 peaks are differential, at the sampling edges, over the whole sweep.")
    print()


def report_stf(design):
    bins = [53, 211, 421, 631]
    bits, _ = simulate([dict(loop=design, bin=tone_bin, amplitude=FULL_SCALE / 2) for tone_bin in bins])
    rows = []
    for index, tone_bin in enumerate(bins):
        tone, _ = in_band(bits[index].astype(float), tone_bin)
        rows.append([f"{coherent_hz(tone_bin) / 1e3:.2f}", f"{db(tone / full_scale_power(tone_bin)) + 6.02:+.3f}"])
    print("Signal transfer at -6 dBFS (R*C = 1, nominal banks)")
    table(rows, ["kHz", "gain (dB)"])
    print()


def tone_gain(loop, tone_hz, scale=V2_SCALE):
    """|v2|/scale at the sampling edges for a unit input tone, comparator as a gain of 1/scale.

    The tone's states rotate by theta = 2 pi f T_s a period, so in steady state
    they are (1, -j) exp(j theta n), and the loop answers at the same z.
    """
    matrix, kick = period_map(loop, tone_hz)
    observe = np.zeros(len(LOOP_STATES))
    observe[LOOP_STATES.index(V2)] = 1 / scale
    closed = matrix[np.ix_(LOOP_STATES, LOOP_STATES)] + np.outer(kick[LOOP_STATES], observe)
    drive = matrix[np.ix_(LOOP_STATES, [COS, SIN])] @ np.array([1.0, -1.0j])
    z = np.exp(2j * np.pi * tone_hz / FS)
    return abs(observe @ np.linalg.solve(z * np.eye(len(LOOP_STATES)) - closed, drive))


def report_alias(design):
    offset = coherent_hz(TONE_BINS["16 kHz"])
    images = [("f_s - f0", FS - offset), ("f_s + f0", FS + offset), ("2 f_s - f0", 2 * FS - offset)]
    rows = []
    for rc in (0.81, 1.0, 1.21):
        loop = design.at(rc, trimmed_code(rc))
        reference = tone_gain(loop, offset)
        rows.append([f"{rc:.2f}"] + [f"{db((tone_gain(loop, hz) / reference) ** 2):.1f} dB" for _, hz in images])
    print(f"Alias rejection: an input tone near a multiple of f_s against one at f0 = {offset / 1e3:.3f} kHz,")
    print("both landing at f0 (linear loop, comparator as a gain, trimmed codes)")
    table(rows, ["R*C"] + [label for label, _ in images])
    print()


def report_gbw(design):
    gbws = np.array([10, 15, 20, 30, 40, 60, 80]) * 1e6
    code = trimmed_code(1.0)
    best, level, _ = peak_sqnr([design.at(1.0, code, gbw=gbw) for gbw in gbws], TONE_BINS["4 kHz"])
    source = 1 / (1 / design.r1 + 1 / design.r + 1 / design.rg)
    beta = source / (source + design.rz)
    print(f"Peak SQNR against OTA1 loaded GBW (R*C = 1, code {code}, 4 kHz tone)")
    table([[f"{gbw / 1e6:.0f}", f"{beta * gbw / 1e6:.1f}", f"{sqnr:.1f}", f"{amplitude:+.0f}"]
           for gbw, sqnr, amplitude in zip(gbws, best, level)],
          ["GBW (MHz)", "beta GBW (MHz)", "peak SQNR (dB)", "at (dBFS)"])
    print()


def report_untrimmed(design):
    rows = []
    for rc in (0.81, 1.21):
        for code in (7, 8):
            loop = design.at(rc, code)
            best, level, peaks = (item[0] for item in peak_sqnr([loop], TONE_BINS["4 kHz"]))
            _, closed_poles, _ = linear_ntf(loop, V2_SCALE)
            stable = peaks[1] < 1.0 and best > 50
            rows.append([f"{rc:.2f}", code, f"{rc * bank_factor(code):.3f}", f"{np.abs(closed_poles).max():.3f}",
                         f"{best:.1f} dB at {level:+.0f} dBFS", f"{peaks[1]:.2f} V",
                         "stable" if stable else "UNSTABLE"])
    print("Untrimmed loop at mid codes (4 kHz tone; stable means v2 stays under 1 V and SQNR above 50 dB)")
    table(rows, ["R*C", "code", "R*C_tot*f_s", "max |NTF pole|", "peak SQNR", "v2 peak", "verdict"])
    print()


def report_trim(design):
    corners = [0.81, 1.0, 1.21]
    runs = [dict(loop=design.at(rc, code, pilot=pilot), bin=NOISE_TONE_BIN, amplitude=FULL_SCALE * 1e-2,
                 pilot=pilot)
            for rc in corners for pilot in (False, True) for code in CODES]
    bits, peaks = simulate(runs)
    _, noise = in_band(bits.astype(float), NOISE_TONE_BIN)
    curves = db(noise / full_scale_power(NOISE_TONE_BIN)).reshape(len(corners), 2, CODES.size)
    peaks = peaks.reshape(len(corners), 2, CODES.size, 2)

    low, high = pilot_drive()
    print(f"In-band noise (dBFS) against trim code, -40 dBFS tone at {coherent_hz(NOISE_TONE_BIN) / 1e3:.3f} kHz")
    print(f"(tone bins excluded; the pilot at {FS / PILOT_DIVIDE / 1e3:.2f} kHz drives {high * 1e3:+.1f} "
          f"or {low * 1e3:+.1f} mV between the lines, R_p = {engineering(design.rp, 'Ohm')},")
    print(f"C_rep = {engineering(design.crep, 'F')} nominal, C_J = {engineering(CJ_DIFF, 'F')} between the lines, "
          f"R_J = {engineering(design.rj, 'Ohm')}; the pilot counts as noise)")
    rows = []
    for code in CODES:
        row = [code]
        for index, rc in enumerate(corners):
            row += [f"{rc * bank_factor(code):.3f}", f"{curves[index, 0, code]:.1f}", f"{curves[index, 1, code]:.1f}"]
        rows.append(row)
    header = ["code"]
    for rc in corners:
        header += [f"R*C {rc:.2f}: R*C_tot*f_s", "no pilot", "pilot"]
    table(rows, header)
    print()

    rows = []
    misses = []
    for index, rc in enumerate(corners):
        balanced = (TRIM_TARGET / rc - BANK_FIXED) / BANK_STEP
        quiet, piloted = (int(np.argmin(curves[index, mode])) for mode in (0, 1))
        if abs(piloted - balanced) > 1:
            misses.append(rc)
        v1_peak, v2_peak = peaks[index, 1, piloted]
        rows.append([f"{rc:.2f}", f"{balanced:.2f}", quiet, f"{rc * bank_factor(quiet):.3f}", piloted,
                     f"{rc * bank_factor(piloted):.3f}", "yes" if abs(piloted - balanced) <= 1 else "NO",
                     f"{v1_peak:.2f}/{v2_peak:.2f} V"])
    print("Codes picked by the least in-band noise (the balanced code nulls the pilot bridge)")
    table(rows, ["R*C", "balanced code", "no pilot", "R*C_tot*f_s", "pilot", "R*C_tot*f_s", "within 1 LSB",
                 "v1/v2 peak, pilot"])
    if misses:
        print("  With the pilot the least-noise code misses the balanced code by more than one LSB at R*C = "
              + ", ".join(f"{rc:.2f}" for rc in misses) + ".")
    print()


def main():
    started = time.time()
    print("Generated by scripts/loop_design.py; do not edit by hand.")
    print()
    print(f"Records of {SAMPLES} samples after {SETTLE} settling periods, Hann window, coherent tones.")
    print("The loop is stepped exactly between switching instants (matrix exponentials per clock phase).")
    print("OTA1 is a single-pole amplifier of the given GBW; OTA2, the comparator and the switches are")
    print("ideal, and nothing makes thermal noise. In trim mode the pilot bridge runs R_p continuously")
    print("and shares the replica's charge with its node J at the phi2 edge.")
    print()

    zeros, poles = synthesize_ntf(OSR, H_INF)
    report_target(zeros, poles)
    solve_loop(zeros, poles)
    design = DRAWN
    report_drawn(design)
    report_lpsc(design)
    report_components(design)
    report_sqnr(design)
    report_stf(design)
    report_alias(design)
    report_gbw(design)
    report_untrimmed(design)
    report_trim(design)
    print(f"Run time {time.time() - started:.0f} s on one core")


if __name__ == "__main__":
    main()
