#-------------------------------------------------------------------------------
# cascade.py  Friis cascade and gain of the RX path
#-------------------------------------------------------------------------------
import math

BOLTZMANN       = 1.380649e-23
T0              = 290.0
PORT_RESISTANCE = 50.0


def db10(ratio):
    """x_dB = 10 log10(x), for a power ratio x > 0."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"power ratio {ratio!r} has no dB value")
    return 10 * math.log10(ratio)


def available_gain(thevenin_ratio, source_resistance, output_resistance):
    """G_A = |Vth / Vs|^2 * Re(Zs) / Re(Zout).

    Vth is the open-circuit output voltage for a source EMF Vs behind Zs, and Zout the
    output impedance with that source in place: available power out over available power in."""
    if not (source_resistance > 0 and output_resistance > 0):
        raise ValueError(f"Re(Zs) = {source_resistance!r} and Re(Zout) = {output_resistance!r} must be positive")
    return abs(thevenin_ratio) ** 2 * source_resistance / output_resistance


def noise_factor(input_noise, source_resistance, temperature=T0):
    """F = vn_in^2 / (4 k T0 Re(Zs)).

    vn_in is the whole stage's noise referred to the source EMF (V/sqrt(Hz)), its own
    load included, with the source resistance itself at T0."""
    if not (math.isfinite(input_noise) and input_noise > 0 and source_resistance > 0):
        raise ValueError(f"input noise {input_noise!r} or Re(Zs) {source_resistance!r} is no noise factor")
    return input_noise ** 2 / (4 * BOLTZMANN * temperature * source_resistance)


def friis(stages):
    """F = F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2) + ...

    stages: (available gain, noise factor) pairs in cascade order, each stage's noise
    factor taken at the output impedance of the stage before it."""
    if not stages:
        raise ValueError("no stages to cascade")
    total, gain = 0.0, 1.0
    for k, (stage_gain, stage_factor) in enumerate(stages):
        if not (stage_gain > 0 and stage_factor > 0):
            raise ValueError(f"stage {k + 1}: gain {stage_gain!r} and noise factor {stage_factor!r} must be positive")
        total += stage_factor if k == 0 else (stage_factor - 1) / gain
        gain *= stage_gain
    return total


def bench_gain(passive_gain, transfer, source_resistance, port_resistance=PORT_RESISTANCE):
    """|Vout / Vinc|^2 = G_A,sw * |H|^2 * 4 Re(Zout) / R_port.

    G_A,sw is the available gain from the port to RXN, Zout the switch's output impedance
    at RXN, and H = Vout / Vth the LNA's transfer from a source of impedance Zout. The
    incident wave Vinc is half the port's EMF, as the rx bench defines it."""
    if not (passive_gain > 0 and source_resistance > 0 and port_resistance > 0):
        raise ValueError(f"G_A {passive_gain!r}, Re(Zout) {source_resistance!r} and R_port {port_resistance!r} "
                         "must be positive")
    return passive_gain * abs(transfer) ** 2 * 4 * source_resistance / port_resistance
