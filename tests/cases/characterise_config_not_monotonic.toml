# a [models] waveform whose share falls between its third and fourth points
[models]
waveform = [[0, 0], [0.5, 0.3], [1.0, 0.6], [1.5, 0.5], [2.0, 1]]
