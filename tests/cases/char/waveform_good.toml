# a shaped input edge with a slow start and a long tail
[models]
waveform = [[-0.8, 0], [-0.4, 0.2], [0.0, 0.5], [0.6, 0.8], [1.0, 0.9], [2.0, 1]]
