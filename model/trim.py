#-------------------------------------------------------------------------------
# trim.py  Bias trim: DAC law, code choice and mismatch
#-------------------------------------------------------------------------------
import math
import random

#--- Bias block, in mirror units (2u wide, 8u long) -------------------------------
INPUT_UNITS  = 43.5                 # IREF side of the reference mirror
BASE_UNITS   = 45.5                 # always on at PG
BIT_UNITS    = (1, 2, 4, 8)         # TRIM0..TRIM3
SINK_UNITS   = 23.0                 # the loop's sink Is at VBIAS, taken from the PMOS output
PMOS_GAIN    = 17.125               # PG to X mirror
REPLICA_GAIN = 5.0                  # LNA M1 over replica M1r
N_CODES      = 16
MID_CODE     = 8                    # TRIM3..0 = 1000, the untrimmed code

TARGET_A     = 5.0e-3
IREF_A       = 50e-6
REF_SPREAD   = 0.05                 # the reference's accuracy, uniform

#--- Kit mismatch, per device (sigma times sqrt(W L / um^2)) -----------------------
# From the kit's ngspice mismatch parameters of sg13_lv_nmos and sg13_lv_pmos.
KIT_MISMATCH = {
    "nmos": {"a_vt": 3.9e-3, "a_beta": 0.005, "sigma_w": 4e-9, "sigma_l": 2e-9},
    "pmos": {"a_vt": 2.2e-3, "a_beta": 0.0033, "sigma_w": 4e-9, "sigma_l": 2e-9},
}


#--- DAC law ----------------------------------------------------------------------
def units(code):
    """u(code) = sum of BIT_UNITS[k] over the set bits k."""
    if not (isinstance(code, int) and 0 <= code < N_CODES):
        raise ValueError(f"code {code!r} is not 0..{N_CODES - 1}")
    return sum(u for k, u in enumerate(BIT_UNITS) if (code >> k) & 1)


def pg_units(code):
    """n(code) = PMOS_GAIN (BASE_UNITS + u(code)) - SINK_UNITS: the replica's current in mirror units."""
    return PMOS_GAIN * (BASE_UNITS + units(code)) - SINK_UNITS


def lna_current(code, iref=IREF_A):
    """I_LNA = REPLICA_GAIN n(code) IREF / INPUT_UNITS."""
    return REPLICA_GAIN * pg_units(code) * iref / INPUT_UNITS


def relative_current(code):
    """I(code) / I(MID_CODE) = n(code) / n(MID_CODE), free of IREF and of the mirrors' process shift."""
    return pg_units(code) / pg_units(MID_CODE)


def step_fraction():
    """One LSB over the mid-code current: PMOS_GAIN / n(MID_CODE)."""
    return PMOS_GAIN * BIT_UNITS[0] / pg_units(MID_CODE)


def trim_range():
    """(I(0), I(15)) over I(MID_CODE), minus 1: the reach below and above the mid code."""
    return relative_current(0) - 1.0, relative_current(N_CODES - 1) - 1.0


#--- Code choice --------------------------------------------------------------------
def ideal_units(i_mid, target=TARGET_A):
    """Solve target = i_mid n(code) / n(MID_CODE) for the DAC's units:
    u = (n(MID_CODE) target / i_mid + SINK_UNITS) / PMOS_GAIN - BASE_UNITS.
    """
    if not (isinstance(i_mid, (int, float)) and math.isfinite(i_mid) and i_mid > 0):
        raise ValueError(f"mid-code current {i_mid!r} is not a positive number")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"target {target!r} is not a positive number")
    return (pg_units(MID_CODE) * target / i_mid + SINK_UNITS) / PMOS_GAIN - BASE_UNITS


def code_from_mid_current(i_mid, target=TARGET_A):
    """Production trim from one current at the mid code: ideal_units rounded, clipped to 0..15."""
    u = ideal_units(i_mid, target)
    return min(N_CODES - 1, max(0, int(math.floor(u + 0.5))))


def dnl_lsb(currents):
    """Worst |(I(c+1) - I(c)) / LSB - 1| over the codes, LSB = (I(15) - I(0)) / 15."""
    if len(currents) != N_CODES:
        raise ValueError(f"{len(currents)} currents, not {N_CODES}")
    for c, i in enumerate(currents):
        if not (isinstance(i, float) and math.isfinite(i)):
            raise ValueError(f"code {c}: current {i!r} is not a number")
    lsb = (currents[-1] - currents[0]) / (N_CODES - 1)
    if lsb <= 0:
        raise ValueError("the DAC does not rise from code 0 to code 15")
    return max(abs((currents[c + 1] - currents[c]) / lsb - 1.0) for c in range(N_CODES - 1))


#--- Mismatch, Pelgrom ---------------------------------------------------------------
def device_sigma(gm_over_id, w, l, kind="nmos"):
    """sigma(dI/I) = sqrt((gm/I A_VT)^2 + A_beta^2) / sqrt(W L) (+) sigma_W / W (+) sigma_L / L.

    W and L in metres, gm/I in 1/V. The kit draws W and L with fixed sigmas,
    not scaled with area, so short devices are set by sigma_L.
    """
    k = KIT_MISMATCH[kind]
    area_um2 = w * l * 1e12
    if area_um2 <= 0 or gm_over_id <= 0:
        raise ValueError("device area and gm/I must be positive")
    local = math.hypot(gm_over_id * k["a_vt"], k["a_beta"]) / math.sqrt(area_um2)
    return math.sqrt(local ** 2 + (k["sigma_w"] / w) ** 2 + (k["sigma_l"] / l) ** 2)


def ratio_sigma(*sigmas):
    """sigma of a current ratio set by independent devices: root sum of squares."""
    return math.sqrt(sum(s * s for s in sigmas))


#--- Error after trim -------------------------------------------------------------
def trimmed_errors(samples, seed, i_mid, sigma_ratio, sigma_unit, drift, target=TARGET_A):
    """Error after production trim, in %, for each of `samples` draws.

    I(code) = i_mid (IREF / IREF_A) (1 + e_ratio) n'(code) / n(MID_CODE), where i_mid is
    the nominal mid-code current at the corner's process, IREF lies within
    +-REF_SPREAD, e_ratio has sigma_ratio, and n' takes each DAC unit with
    sigma_unit (bit k is the sum of its own units). The code comes from the
    mid-code current with the nominal law, and the held current moves by
    `drift` (relative) over supply and temperature.
    """
    rng = random.Random(seed)
    errors = []
    for _ in range(samples):
        scale = (1.0 + rng.uniform(-REF_SPREAD, REF_SPREAD)) * (1.0 + rng.gauss(0.0, sigma_ratio))
        bits = [sum(1.0 + rng.gauss(0.0, sigma_unit) for _ in range(u)) for u in BIT_UNITS]

        def actual(code):
            u = sum(b for k, b in enumerate(bits) if (code >> k) & 1)
            return i_mid * scale * (PMOS_GAIN * (BASE_UNITS + u) - SINK_UNITS) / pg_units(MID_CODE)

        code = code_from_mid_current(actual(MID_CODE), target)
        errors.append(abs(actual(code) * (1.0 + drift) - target) / target * 100.0)
    return errors
