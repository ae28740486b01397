# Model spread against transistor samples

This record is written by `scripts/model_spread.py`, run by `make model-spread`. It compares the model's distribution of S21 at 12 GHz at slow_hot (the yield bench, `signoff sim signoff/pearl_ladder.toml yield --corner slow_hot`) with the 30 transistor samples of the sp bench on the extracted core (`signoff sim signoff/pearl_ladder.toml sp --corner slow_hot --samples 30`). It runs outside CI.

| S21 at 12 GHz | Model, 2000 samples | Transistors, 30 samples |
|---|---|---|
| Mean | 5.931 dB | 5.880 dB |
| Sigma | 0.064 dB | 0.049 dB |
| Least | 5.726 dB | 5.791 dB |

The means differ by +0.052 dB (a match within 0.2 dB), and the model's sigma is 1.30 times the transistors' (a match from 0.5 to 2 times). The model's spread matches the transistors'.
