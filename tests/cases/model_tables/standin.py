#!/usr/bin/env python3
"""Stand-in model tables for the logic bench

Writes one table a corner and rate in this folder. The numbers are made up to look like the
lane's, and tables that the statistical model generates replace these files under the same names.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = ("# copper-tap model table: the project's own stand-in, made-up but plausible numbers,\n"
          "# written by tests/cases/model_tables/standin.py until the model generates this file\n")

# channel pulse at the pad, h-1 to h4 in mV, for a 100 ps and a 200 ps UI
PAD_PULSE = {"full": [20.0, 163.0, 74.0, 32.0, 18.0, 9.0],
             "half": [9.0, 262.0, 58.0, 16.0, 7.0, 3.0]}
UI_PS = {"full": 100, "half": 200}

# The delayed copy reaches the later cursors narrower than the main path, so b1 moves h2 and
# beyond by this share of what it takes from h1.
LATE_SHARE = 0.3

# corner: main cursor against tt, b1 code that nulls h1 at full rate, noise, trim LSB,
# threshold LSB, trips of samplers 0 to 4 at trim code 0 and the cal trips that differ
CORNERS = {
    "tt":      (1.00, 49, 1.00, 1.49, 8.58, [0.8, -1.9, 2.6, -0.4, 1.3], {1: -1.6, 4: 1.7}),
    "ss":      (0.85, 53, 1.20, 1.53, 8.90, [1.4, -2.3, 3.1, -0.9, 2.0], {1: -2.0, 4: 2.5}),
    "ff":      (1.15, 45, 0.90, 1.42, 7.67, [0.3, -1.2, 1.9, 0.2, 0.6], {1: -0.9}),
    "ss_cold": (0.99, 47, 0.95, 1.55, 8.80, [1.1, -2.8, 2.2, -1.3, 1.8], {4: 2.3}),
    "ff_hot":  (0.98, 46, 1.10, 1.45, 8.00, [0.5, -1.5, 2.9, 0.4, 0.9], {1: -1.1, 4: 1.4}),
}
TT_MAIN_CURSOR_MV = 128.4


def cursors(rate, gain, null_code, code):
    """Cursors h-1 to h4 at the sampler input for one b1 code"""
    pad = PAD_PULSE[rate]
    full = PAD_PULSE["full"]
    weight_per_code = full[2] / full[1] / null_code
    weight = weight_per_code * code
    values = []
    for index in range(len(pad)):
        if rate == "full":
            delayed = pad[index - 1] if index > 0 else 0.0
        else:
            # half a UI of delay at 5 GBd: the copy lands between two cursors
            delayed = 0.5 * (pad[index] + (pad[index - 1] if index > 0 else 0.0))
        share = 1.0 if index <= 2 else LATE_SHARE
        values.append(gain * (pad[index] - weight * share * delayed))
    return values


def table(corner, rate):
    main, null_code, noise, trim_lsb, threshold_lsb, trips, cal_trips = CORNERS[corner]
    full = PAD_PULSE["full"]
    gain = main * TT_MAIN_CURSOR_MV / (full[1] - full[2] / full[1] * full[0])
    lines = [HEADER,
             f"corner {corner}\n", f"rate {rate}\n", f"ui_ps {UI_PS[rate]}\n",
             f"noise_mv {noise:.2f}\n", "cursor_first -1\n", f"cursors {len(full)}\n"]
    for code in range(64):
        values = " ".join(f"{value:.3f}" for value in cursors(rate, gain, null_code, code))
        lines.append(f"b1 {code} {values}\n")
    for sampler, trip in enumerate(trips):
        lines.append(f"trip {sampler} {trip:.2f} {trim_lsb:.3f}\n")
    for sampler, trip in sorted(cal_trips.items()):
        lines.append(f"cal_trip {sampler} {trip:.2f}\n")
    lines.append(f"threshold_lsb {threshold_lsb:.2f}\n")
    return "".join(lines)


def main():
    for corner in CORNERS:
        for rate in UI_PS:
            path = HERE / f"{corner}_{rate}.txt"
            path.write_text(table(corner, rate))
            print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
