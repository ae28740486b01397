"""Kick ring-down post step"""

import os

from ladder.errors import MeasurementError
from ladder.report import print_figures, progress, run, signoff_dir, waveform
from ladder.touchstone import read_wrdata
from ladder.transient import ring_envelope, ring_ratio

SCRIPT = "post_kick"
DATA_FILE = "kick.dat"
OUTPUTS = {"q10": "out_q10", "skin": "out_skin"}
TANK = "tank"

# Windows around the pulse at 1 ns, and the span of the trend taken out
PULSE_S = (1e-9, 2e-9)
EARLY_S = (2e-9, 4e-9)
LATE_S = (9e-9, 11e-9)
SMOOTHING_S = 0.5e-9

# Least response that shows the pulse reached the output
LEAST_RESPONSE_V = 1e-3

# Early ringing under a thousandth of the response counts as that much, so
# numerical noise in a quiet early window cannot read as undamped ringing
NOISE_FRACTION = 1e-3

# A lossless tank must keep its ringing, or the integration damps it
LEAST_TANK_RATIO = 0.9


def amplifier_ringing(time, values, name):
    response = ring_envelope(time, values, *PULSE_S, SMOOTHING_S)
    if response < LEAST_RESPONSE_V:
        raise MeasurementError(
            f"{name} answers the pulse with {response * 1e3:.4g} mV, less than {LEAST_RESPONSE_V * 1e3:g} mV; "
            f"the kick did not reach the output"
        )
    ratio, early, late = ring_ratio(time, values, EARLY_S, LATE_S, SMOOTHING_S, NOISE_FRACTION * response)
    progress(SCRIPT, f"{name}: {response * 1e3:.4g} mV at the pulse, {early * 1e3:.4g} mV early, "
                     f"{late * 1e3:.4g} mV late")
    return ratio, late


def main():
    folder = signoff_dir()
    data_path = os.path.join(folder, DATA_FILE)
    names = list(OUTPUTS.values()) + [TANK]
    time, vectors = read_wrdata(data_path, names, scale_name="time")
    progress(SCRIPT, f"read {DATA_FILE}, {len(time)} points to {time[-1] * 1e9:g} ns")

    # check the integration keeps undamped ringing
    tank, _, _ = ring_ratio(time, waveform(data_path, vectors, TANK), EARLY_S, LATE_S, SMOOTHING_S)
    if tank < LEAST_TANK_RATIO:
        raise MeasurementError(
            f"the lossless tank kept {tank:.4f} of its ringing, less than {LEAST_TANK_RATIO}; "
            f"the integration damps ringing and cannot judge the amplifiers"
        )
    progress(SCRIPT, f"lossless tank keeps {tank:.4f} of its ringing")

    # compare late and early ringing of each amplifier
    ratios, late_mv = {}, {}
    for model, name in OUTPUTS.items():
        ratio, late = amplifier_ringing(time, waveform(data_path, vectors, name), name)
        ratios[model] = ratio
        late_mv[model] = late * 1e3

    # judge the worse amplifier
    worst = max(ratios, key=ratios.get)
    print_figures({
        "ring_ratio": ratios[worst],
        **{f"ring_ratio_{model}": ratio for model, ratio in ratios.items()},
        "ring_late_mv": late_mv[worst],
        "tank_ratio": tank,
    })


if __name__ == "__main__":
    run(SCRIPT, main)
