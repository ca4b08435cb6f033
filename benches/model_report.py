#!/usr/bin/env python3
"""Eyes of one rate from a model bench run"""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)
SHOWN = [("eye_height_mv", "FIR output eye height at 1e-12, worst of the delay spread", "mVppd"),
         ("eye_width_ui", "FIR output eye width at 1e-12", "UI"),
         ("prbs_eye_height_mv", "FIR output eye over 127 PRBS7 bits, no noise", "mVppd"),
         ("sampler_eye_height_mv", "sampler input eye height at 1e-12", "mVppd"),
         ("sampler_eye_width_ui", "sampler input eye width at 1e-12", "UI"),
         ("log10_ber_estimate", "log10 of the estimated error rate at the sampling instant", ""),
         ("b1_code", "b1 code from the LMS rule", "")]
STATED = [("noise_fir_mv", "noise at the FIR output, rms", "mV"),
          ("noise_sampler_mv", "noise at the sampler input, input-referred, rms", "mV"),
          ("jitter_ps", "sampling jitter, rms, assumed", "ps"),
          ("delay_spread_ps", "delay cell spread over mismatch seeds, rms", "ps")]


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the bench's command.log")
    parser.add_argument("--sim", help="signoff sim's own output, checked for a failed command")
    parser.add_argument("--rate", choices=["full", "half"], default="full")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    # the run must have completed
    log = Path(args.log)
    if not log.exists():
        sys.exit(f"model_report: no bench log {log}; the model bench did not run")
    if args.sim and "exited with" in Path(args.sim).read_text():
        sys.exit(f"model_report: the model bench failed; see {log}")
    values = figures(log.read_text())
    needed = ["bench_cpu_minutes"] + [f"{args.rate}_{name}" for name, _, _ in SHOWN] + [name for name, _, _ in STATED]
    missing = [name for name in needed if name not in values]
    if missing:
        sys.exit(f"model_report: {log} lacks {', '.join(missing)}; the run did not complete")

    # print the rate's eyes and what the model assumed
    print(f"model at {args.corner}, rate {args.rate} ({'10' if args.rate == 'full' else '5'} GBd), from {log}")
    for name, words, unit in SHOWN:
        print(f"  {words}: {values[f'{args.rate}_{name}']:.4g} {unit}".rstrip())
    for name, words, unit in STATED:
        print(f"  {words}: {values[name]:.4g} {unit}")
    print(f"  bench CPU: {values['bench_cpu_minutes']:.2f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
