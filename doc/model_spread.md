# Model spread against transistor samples

This record is written by `scripts/model_spread.py`, run by `make model-spread`. It compares the model's distribution of S21 at 12 GHz at slow_hot (the yield bench, `signoff sim signoff/pearl_ladder.toml yield --corner slow_hot`) with the 30 transistor samples of the sp bench on the extracted core (`signoff sim signoff/pearl_ladder.toml sp --corner slow_hot --samples 30`). It runs outside CI.

| S21 at 12 GHz | Model, 2000 samples | Transistors, 30 samples |
|---|---|---|
| Mean | 5.789 dB | 5.757 dB |
| Sigma | 0.065 dB | 0.066 dB |
| Least | 5.565 dB | 5.640 dB |

The means differ by +0.033 dB (a match within 0.2 dB), and the model's sigma is 0.98 times the transistors' (a match from 0.5 to 2 times). The model's spread matches the transistors'.
