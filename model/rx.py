#-------------------------------------------------------------------------------
# rx.py  RX noise figure and gain from a parameter file
#-------------------------------------------------------------------------------
from model import cascade


def noise_figure_db(data):
    """NF = 10 log10(F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2)), ANT to LNA_OUT."""
    return cascade.db10(cascade.friis([(s["available_gain"], s["noise_factor"]) for s in data["stage"]]))


def gain_db(data):
    """Gain = 10 log10(G_A,ant G_A,switch |H|^2 4 Re(Zout) / R_port), the rx bench's ANT to LNA_OUT.

    H is the LNA's transfer from a source of the switch's output impedance Zout."""
    ant, switch, lna = data["stage"]
    through = ant["available_gain"] * switch["available_gain"]
    transfer = complex(lna["transfer_real"], lna["transfer_imag"])
    return cascade.db10(cascade.bench_gain(through, transfer, lna["source_resistance"], ant["source_resistance"]))


def predict(data):
    """(NF dB, gain dB) of one parameter file."""
    return noise_figure_db(data), gain_db(data)
