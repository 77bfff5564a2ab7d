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
GATE_UNITS   = 11.0                 # the loop's gate branch Ig, drawn from VDD through Rg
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


#--- VDD pin --------------------------------------------------------------------------
# The LNA and the bias block share the VDD pin. Beside the LNA's current the pin
# carries both sides of the PMOS mirror and the loop's gate branch, which the
# reference and the DAC set; the replica's mismatch to the LNA does not enter them.
def bias_current(code, iref=IREF_A):
    """I_bias = ((PMOS_GAIN + 1) (BASE_UNITS + u(code)) + GATE_UNITS) IREF / INPUT_UNITS."""
    return ((PMOS_GAIN + 1.0) * (BASE_UNITS + units(code)) + GATE_UNITS) * iref / INPUT_UNITS


def pin_current(code, iref=IREF_A):
    """I_VDD = I_LNA + I_bias."""
    return lna_current(code, iref) + bias_current(code, iref)


def lna_from_pin(i_vdd, code, iref=IREF_A):
    """I_LNA = I_VDD - I_bias(code, IREF); a reading that leaves nothing for the LNA fails."""
    for name, value in (("VDD pin current", i_vdd), ("reference current", iref)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} is not a positive number")
    i_lna = i_vdd - bias_current(code, iref)
    if i_lna <= 0:
        raise ValueError(f"the VDD pin current {i_vdd:.6g} at code {code} is no more than the bias block's "
                         f"{bias_current(code, iref):.6g}")
    return i_lna


#--- Code choice --------------------------------------------------------------------
AIM = -0.004                        # 27 C target over TARGET_A, minus 1: centres the drift over the corners


def aimed_target(target=TARGET_A):
    """The current that trim aims for at 27 C and 1.2 V: target (1 + AIM)."""
    return target * (1.0 + AIM)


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
    """First pick from the mid-code current alone: the code nearest ideal_units, within 0..15."""
    u = ideal_units(i_mid, target)
    return min(range(N_CODES), key=lambda code: (abs(units(code) - u), code))


def unit_slope(i_mid, code, i_code):
    """Current of one DAC unit, from the readings at the mid code and at `code`.

    At the mid code itself the two readings say nothing of the slope, and the
    law's i_mid PMOS_GAIN / n(MID_CODE) stands in.
    """
    for name, value in (("mid-code current", i_mid), ("current", i_code)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} is not a positive number")
    if units(code) == units(MID_CODE):
        return i_mid * PMOS_GAIN / pg_units(MID_CODE)
    slope = (i_code - i_mid) / (units(code) - units(MID_CODE))
    if slope <= 0:
        raise ValueError(f"the current at code {code} ({i_code:.6g}) does not follow the DAC from the "
                         f"mid code ({i_mid:.6g})")
    return slope


def nearest_code(i_mid, code, i_code, target=TARGET_A):
    """Final pick: the code nearest the target on the line through both readings.

    Mostly this is the code read or a neighbour; a tie keeps the code read.
    """
    slope = unit_slope(i_mid, code, i_code)
    return min(range(N_CODES), key=lambda k: (abs(i_code + slope * (units(k) - units(code)) - target),
                                              k != code, k))


def in_reach(i_mid, code, i_code, target=TARGET_A):
    """Whether the target lies within half a step of the DAC's span, on the line through both readings."""
    slope = unit_slope(i_mid, code, i_code)
    bottom = i_code + slope * (units(0) - units(code))
    top = i_code + slope * (units(N_CODES - 1) - units(code))
    return bottom - 0.5 * slope * BIT_UNITS[0] <= target <= top + 0.5 * slope * BIT_UNITS[0]


def production_trim(read, iref=IREF_A, target=TARGET_A):
    """The production trim on a part whose VDD pin current at a code is read(code), with the reference at
    iref: (final code, code read second)."""
    i_mid = lna_from_pin(read(MID_CODE), MID_CODE, iref)
    first = code_from_mid_current(i_mid, target)
    return nearest_code(i_mid, first, lna_from_pin(read(first), first, iref), target), first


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
def device_sigma(gm_over_id, w, l, kind="nmos", instances=1):
    """sigma(dI/I) = sqrt((gm/I A_VT)^2 + A_beta^2) / sqrt(W L) (+) sigma_W sqrt(n) / W (+) sigma_L / (L sqrt(n)).

    W and L in metres (W the total over the n instances), gm/I in 1/V. The kit
    draws W and L once an instance with fixed sigmas, not scaled with area, so
    short devices are set by sigma_L, and n instances average it by sqrt(n).
    """
    k = KIT_MISMATCH[kind]
    area_um2 = w * l * 1e12
    if area_um2 <= 0 or gm_over_id <= 0:
        raise ValueError("device area and gm/I must be positive")
    if not (isinstance(instances, int) and instances >= 1):
        raise ValueError(f"instances {instances!r} is not a whole number of at least 1")
    local = math.hypot(gm_over_id * k["a_vt"], k["a_beta"]) / math.sqrt(area_um2)
    width = k["sigma_w"] * math.sqrt(instances) / w
    length = k["sigma_l"] / (l * math.sqrt(instances))
    return math.sqrt(local ** 2 + width ** 2 + length ** 2)


def ratio_sigma(*sigmas):
    """sigma of a current ratio set by independent devices: root sum of squares."""
    return math.sqrt(sum(s * s for s in sigmas))


#--- Parts drawn from a corner's fit -----------------------------------------------
# A fit holds, for one corner, the mean mid-code current at 27 C and 1.2 V with the
# nominal reference, and how the transistor samples spread about it. The span and
# the drift follow the part's ratio e (its mid-code current over the mean, minus 1)
# on a line, and scatter about that line.
FIT_KEYS = (
    "mid_a",          # mean mid-code current at IREF_A, 27 C, 1.2 V
    "ratio_sd",       # sd of e
    "step_mean",      # the DAC's span over the law's, minus 1, at e = 0
    "step_slope",     # its change with e
    "step_sd",        # its scatter about the line
    "unit_sd",        # one unit's relative sd in a bit's weight
    "drift_mean",     # held code's current at the corner over its 27 C current, minus 1, at e = 0
    "drift_slope",
    "drift_sd",
    "bias_mean",      # the bias block's VDD current over the law's, minus 1
    "bias_sd",
    "bit_units",      # mean weight of each bit in units, summing to the DAC's span
)


def check_fit(fit):
    """A fit with every key, finite numbers, a positive current and no negative sd; else ValueError."""
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise ValueError(f"fit lacks {', '.join(missing)}")
    numbers = [fit[key] for key in FIT_KEYS if key != "bit_units"] + list(fit["bit_units"])
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in numbers):
        raise ValueError(f"fit holds a value that is not a finite number: {fit}")
    if len(fit["bit_units"]) != len(BIT_UNITS):
        raise ValueError(f"fit has {len(fit['bit_units'])} bit weights, not {len(BIT_UNITS)}")
    if fit["mid_a"] <= 0 or min(fit["ratio_sd"], fit["step_sd"], fit["unit_sd"], fit["drift_sd"],
                                fit["bias_sd"]) < 0:
        raise ValueError(f"fit has a current that is not positive or a negative sd: {fit}")


def drawn_currents(i_mid, step, weights):
    """I(code) = i_mid (1 + step PMOS_GAIN (w(code) - w(MID_CODE)) / n(MID_CODE)) for the 16 codes.

    w(code) sums the drawn bit weights in units, and step is the DAC's span
    over the law's.
    """
    def w(code):
        return sum(weight for k, weight in enumerate(weights) if (code >> k) & 1)

    return [i_mid * (1.0 + step * PMOS_GAIN * (w(code) - w(MID_CODE)) / pg_units(MID_CODE))
            for code in range(N_CODES)]


def draw_parts(count, seed, fit, target=TARGET_A, reference=None):
    """Parts drawn from a corner's fit, each trimmed as in production and held over its drift.

    A part's reference is uniform within +-REF_SPREAD, or the one given in A,
    and its ratio e normal; its span and drift lie on their lines in e with
    normal scatter, and each bit takes its units' spread on the fit's mean
    weight, with the weights scaled back to the DAC's span. The tester reads
    its VDD pin and its reference, and the bias block's current scatters about
    the law's. Each part gives (error after trim %, error before trim %, code,
    nearest code at 27 C).
    """
    check_fit(fit)
    span = sum(fit["bit_units"])
    rng = random.Random(seed)
    parts = []
    for _ in range(count):
        drawn_reference = 1.0 + rng.uniform(-REF_SPREAD, REF_SPREAD)
        ratio = rng.gauss(0.0, fit["ratio_sd"])
        step = 1.0 + fit["step_mean"] + fit["step_slope"] * ratio + rng.gauss(0.0, fit["step_sd"])
        drift = fit["drift_mean"] + fit["drift_slope"] * ratio + rng.gauss(0.0, fit["drift_sd"])
        weights = [mean + sum(rng.gauss(0.0, fit["unit_sd"]) for _ in range(units))
                   for mean, units in zip(fit["bit_units"], BIT_UNITS)]
        weights = [weight * span / sum(weights) for weight in weights]
        bias = 1.0 + fit["bias_mean"] + rng.gauss(0.0, fit["bias_sd"])
        iref = IREF_A * drawn_reference if reference is None else reference
        currents = drawn_currents(fit["mid_a"] * iref / IREF_A * (1.0 + ratio), step, weights)
        pins = [currents[k] + bias_current(k, iref) * bias for k in range(N_CODES)]

        code, _ = production_trim(lambda k: pins[k], iref, aimed_target(target))
        nearest = min(range(N_CODES), key=lambda k: abs(currents[k] - aimed_target(target)))
        after = abs(currents[code] * (1.0 + drift) - target) / target * 100.0
        before = abs(currents[MID_CODE] * (1.0 + drift) - target) / target * 100.0
        parts.append((after, before, code, nearest))
    return parts
