UI = 62.5e-12
PERIOD = 2 * UI          # cki and data clock period
BER = 1e-12
NOISE_RMS = 1.5e-3       # V at the slicer input
JITTER_RMS = 0.5e-12     # s on every sampling clock edge
TRAINING_LIMIT_WORDS = 10000  # 20 us, twice the specification's training time
