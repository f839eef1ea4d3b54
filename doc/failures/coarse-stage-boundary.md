# Coarse stage past the medium code at a fast rate

With the coarse stage ending at half the code, the model ladder run with the injection rate multiplied by 2.5 at tt ended the coarse stage at up to 1.11 times the medium stage's DAC current (five mismatch samples, codes 8 to 31). One coarse pulse carried the cell past the medium code, so the medium stage was skipped and the fine stage started closer to the target than the ladder allows.

Cause: the coarse step was sized with gm/I at 100 nA (11.5/V), where one pulse of 64 times the width multiplies the current by about 1.6 at 2.5 times the rate. At half of a low code the read FET sits at gm/I near 20/V, and the same pulse more than doubles the current.

Fix: the coarse stage ends at a quarter of the code (code >> 2). The same runs then end the coarse stage at no more than 0.58 of the medium code at tt and 0.92 at ff_hot, whose own rate is about 1.3 times that of tt. The medium stage takes up to 113 pulses at ss_cold instead of 57, within its limit of 255 (doc/model-ladder.md).
