#-------------------------------------------------------------------------------
# tt.toml  Hand-made RX path stage parameters for the model's tests
#-------------------------------------------------------------------------------
# 3 dB pad, 1 dB switch at 290 K, and an LNA of H = 3 + 4j
corner    = "tt"
frequency = 2.44e9

[[stage]]
name              = "ant"
from              = "port"
to                = "ant_sw"
available_gain    = 0.5
noise_factor      = 2.0
source_resistance = 50.0
source_reactance  = 0.0
output_resistance = 100.0
output_reactance  = 20.0
transfer_real     = 1.0
transfer_imag     = 0.0

[[stage]]
name              = "switch"
from              = "ant_sw"
to                = "RXN"
available_gain    = 0.8
noise_factor      = 1.25
source_resistance = 100.0
source_reactance  = 20.0
output_resistance = 80.0
output_reactance  = -10.0
transfer_real     = 0.8
transfer_imag     = 0.0

[[stage]]
name              = "lna"
from              = "RXN"
to                = "LNA_OUT"
available_gain    = 10.0
noise_factor      = 1.5
source_resistance = 80.0
source_reactance  = -10.0
output_resistance = 200.0
output_reactance  = 0.0
transfer_real     = 3.0
transfer_imag     = 4.0
