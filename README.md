# copper-tap

copper-tap is the host-side receive lane of an optical module's retimer in IHP SG13G2. It takes
10 GBd NRZ from a lossy host channel, equalises it with a 2-tap transversal FIR whose one-UI delay
is a chain of HBT CML cells, samples it with four quarter-rate HBT latches and one error latch, and
hands 40-bit words at 250 MHz to its logic. The data path is npn13G2 CML at VCC = 2.5 V. Bias,
DACs and the deserialiser are sg13_lv CMOS at VDD = 1.2 V. A 5 GBd mode and the training logic
are planned and not built yet.

```
bench TX  PRBS7, 800 mVppd into 100 ohm, 50 ohm per side, 25 ps edges, 200 fF per side
  |  host channel, coupled RLGC stripline and edge connector, SDD21 -14 dB at 5 GHz
  |  100 nF AC coupling on the host board
rx_pad x2 (ESD and pad, 200 fF per side) -> rx_term (2 x 50 ohm to vcm)
  |
fir   input buffer with calibration pair
      main tap gm0 -------------------------------+-- shared load --> fir_out
      delay chain, 8 HBT CML stages, 1 UI -> gm1 -+   (gm1 subtracts)
  |
cml_amp  two degenerated stages, gain 1.4
  |
sampler x4  data, clock phases 0, 90, 180, 270 degrees of 2.5 GHz (bench clocks)
sampler x1  error, phase 0, threshold from an sdac
  |
cml2cmos x5 (+1 for the clock) -> deser, 40 data and 10 error bits at 250 MHz with wclk
```

## Results

Every figure comes from the schematic: transistor-level netlists of the kit's devices with
estimated wire loads. Nothing is extracted from a layout yet.

The lane bench (`benches/lane.py`) was run by hand at each corner on this version, the five
corners side by side, and CI ran it again on commit 5d6ca74 with the same figures. The whole lane carried PRBS7 with no error at all five corners, in four or
five compared words (160 or 200 bits), and the error sampler disagreed with the phase-0 data on
none of its 40 or 50 bits. The bits compared are those sent after the 40-bit preamble. The idle ratio is the steady idle power, from
its own run at the idle operating point, over the active power.

| Corner | Delay code | b1 | FIR main cursor | Amplifier main cursor | Lane run |
|---|---|---|---|---|---|
| tt | 6 (99.67 ps) | 49 | 92.8 mV | 128.4 mV | 0 errors in 160 bits; FIR eye 110.1 mVppd and 0.67 UI; 7.76 pJ/bit (77.6 mW); idle 7.9 % of active; 22.3 CPU-minutes |
| ss | 2 (99.16 ps) | 53 | 91.5 mV | 110.1 mV | 0 errors in 200 bits; FIR eye 98.5 mVppd and 0.64 UI; 7.49 pJ/bit; idle 6.9 %; 26.8 CPU-minutes |
| ss_cold | 2 (99.16 ps) | 47 | 88.7 mV | 127.4 mV | 0 errors in 200 bits; FIR eye 113.2 mVppd and 0.72 UI; 5.20 pJ/bit; idle 8.5 % |
| ff | 11 (100.56 ps) | 45 | 94.8 mV | 147.2 mV | 0 errors in 200 bits; FIR eye 130.8 mVppd and 0.75 UI; 7.68 pJ/bit; idle 8.9 %; 22.8 CPU-minutes |
| ff_hot | 11 (100.56 ps) | 46 | 95.2 mV | 126.3 mV | 0 errors in 200 bits; FIR eye 121.3 mVppd and 0.70 UI; 11.42 pJ/bit; idle 7.0 %; 38.5 CPU-minutes |

The CPU-minutes are `bench_cpu_minutes` of those runs, on a machine that ran the five corners
and other jobs at once. At ss_cold the idle run's op failed every setting, so the idle run now
tries gmin stepping to 10 nS first, and the idle figures come from the idle run repeated alone
at each corner with that setting; ss_cold therefore has no CPU figure. The whole lane's
operating point converged by source stepping at ff and by gmin stepping at the other corners.

At tt the error threshold's full scale at the sampler input is 266 mV. The eye of the tt run
above is `doc/plots/eye_tt.png`, which the lane bench draws (`eye_plot` in `benches/lane.py`).
The cursors are half the pulse's peak over its -1 level at the FIR output and at the sampler
input, at the b1 code whose first post-cursor is nearest zero. At ff_hot, on commit 702e15a with the clocks held p low, the
`lane_points` bench put the largest idle tail Vce at 1.142 V, signal Vce at 1.393 V, Vbc at
0.348 V and every sg13_lv terminal within 1.26 V, at the whole lane's idle operating point.

The rows prbs_10g, fir_eye_height and fir_eye_width are met here on the schematic. The
specification judges them on the extracted FIR, which waits for the FIR's layout (listed in
`signoff/pending`).

| Figure | Value | Limit | Run |
|---|---|---|---|
| FIR peaking at 5 GHz, strongest code, ss | 12.85 dB | at least 12 dB | `make fir-bench` (`benches/fir_ac.sp` at ss) |
| FIR peaking at 5 GHz, code 0, ss | -0.64 dB | at most 0 dB | `make fir-bench` |
| Eye at the FIR output by superposition, best code | 97.5 mVppd and 0.77 UI (ss), 105.6 mVppd and 0.70 UI (ss_cold) | 60 mVppd and 0.5 UI (lane row, ss) | `python3 benches/fir_pulse.py` |
| FIR delay at the trim code, 27 C | 99.5 ps (tt, code 6), 99.1 ps (ss, code 2), 100.4 ps (ff, code 11) | 100 ps | `benches/fir_delay.sp` |
| Amplifier gain | 1.40 at tt, 1.22 to 1.57 over the corners | | `benches/cml_amp_tb.sp` |
| Channel SDD21 at 5 GHz | -13.99 dB | -14 +- 0.5 dB | `make channel` (channel model) |
| VCM settle into 200 nF at power-up | 49.7 to 54.6 us | before the 66 us settle count | `benches/powerup.sp`, five corners, commit 702e15a |
| ick's largest move over idle and wake | 0.048 to 0.064 % | | `benches/bias_tb.sp`, five corners |
| Deserialiser front-register margins, clock swept +-40 ps | d2 hold 41.1 ps (ss_cold) to 84.2 ps (ff); every other stream 88 ps or more of hold and 90 ps or more of setup | 80 ps | `benches/deser_tb.sp`, five corners |
| idac DNL, every code | 0.0083 LSB | under 0.5 LSB | `benches/idac_dc.sp` at tt, ss_cold, ff |
| sdac DNL, trim and threshold | 0.051 LSB at tt | under 0.5 LSB | `benches/sdac_dc.sp` |

A PRBS run of a few hundred bits proves no low error rate: it shows that those bits were
received. The lane runs have no noise sources, because ngspice's devices are silent in a
transient.

## Using it

Run the transistor lane at one corner (tt, ss, ff, ss_cold or ff_hot); it leaves the FIR eye in
`build/plots/eye_CORNER.png`:

    make lane CORNER=tt

Run the tests, the build and the whole sign-off, as CI does:

    make check

Both commands install the Python packages they need first (`make deps`), and stop if ngspice,
`signoff` or the kit is missing. `make fir-bench` runs the FIR's peaking and delay bench at ss.
`make test` runs the unit tests alone, and `make channel` checks the committed channel ladder
against its scikit-rf target.

The lane bench (`benches/lane.py`) finds the delay code nearest 100 ps at 27 C for the corner's
process, then the delayed-tap code whose first post-cursor at the FIR output is nearest zero,
from pulse runs on the front end alone (pads, termination, bias, FIR, amplifier and the samplers'
input stages). It then runs PRBS7 through the whole transistor lane with an idle stretch, in two
transients: the lane up to the clock and data converters, with the deserialiser stood in by the
capacitance of its inputs, and then the deserialiser alone on the converters' recorded outputs.
It prints errors and bits compared, the error sampler's disagreements with the phase-0 data at
threshold code 0, the eye at the FIR output, energy per bit, each block's supply current, the
clock converter's and wclk's edges through the idle stretch, the FIR's and amplifier's main
cursors and the error threshold's full scale at the sampler input. The idle ratio comes from a
third run, which starts at the lane's operating point with en low and the clocks running,
because the tails are still turning off at the end of the 4 ns idle stretch. No run starts with `uic`: every transient starts from its own operating point.
The clocks rest balanced until they start, and the lane's operating points skip direct Newton
and try source stepping and then gmin stepping (see `doc/design_notes.rst`).

The largest device voltages at the whole lane's active and idle operating points come from a
bench of their own, which CI does not run because each of those operating points took 5 to more
than 14 minutes at tt:

    make lane-points CORNER=tt

CI (`.ci/run`) runs `make check` with an empty HOME and prints `signoff/pending`. CI runs the
lane bench at the five corners side by side, each within a 75-minute limit. On commit 5d6ca74
CI took 2595 s of wall time and gave the lane figures of the table above, and the lane bench
took 18.8 CPU-minutes at tt, 24.4 at ss, 22.1 at ff, 22.9 at ss_cold and 33.4 at ff_hot
(`bench_cpu_minutes` in CI's signoff report), against the plan's 15.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| IHP SG13G2 open PDK under `$PDK_ROOT` | devices and corners |
| Python 3.11 with NumPy, SciPy, Matplotlib, scikit-rf and pytest | lane bench, channel fit, sizing, tests |
| `signoff` | the project's sign-off |
| GNU make | the targets above |

`signoff` is the sign-off tool this project needs. Its last line is its verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Not built yet

The training logic (2:1 stage, sequencer, calibration and sign-sign LMS, PRBS checker,
registers), its Verilator and Icarus benches and its OpenROAD flow are not built yet, so the lane
runs with codes from its own stated search: the delay code nearest 100 ps at 27 C and nominal
supplies for the corner's process, and the delayed-tap code whose pulse response through channel
and FIR has its first post-cursor nearest zero (the point that sign-sign LMS on b1 settles to).
Sampler trims are left at zero. The statistical model, the return-loss and offset benches, the
FIR layout with its DRC, LVS and extraction, the datasheet and three of the four planted faults
are not built yet either. `signoff/pending` lists each of them, with every unmet row and every
open finding of the design reviews.
