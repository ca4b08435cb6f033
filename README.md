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
      delay chain, HBT CML cells, 1 UI -> gm1 ----+   (gm1 subtracts)
  |
cml_amp  two degenerated stages
  |
sampler x4  data, clock phases 0, 90, 180, 270 degrees of 2.5 GHz (bench clocks)
sampler x1  error, phase 0, threshold from an sdac
  |
cml2cmos x5 (+1 for the clock) -> deser, 40 data and 10 error bits at 250 MHz with wclk
```

## Results

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| FIR peaking at 5 GHz, strongest code, ss | 13.79 dB | at least 12 dB | `make fir-bench` (benches/fir_ac.sp at ss) | schematic |
| FIR peaking at 5 GHz, code 0, ss | -2.65 dB | at most 0 dB | `make fir-bench` | schematic |
| FIR delay at the trim code, 27 C | 99.8 ps (code 8 at tt) | 100 ps nominal | lane bench delay trim (benches/fir_delay.sp) | schematic |
| Channel SDD21 at 5 GHz | -13.99 dB | -14 +- 0.5 dB | `make channel` | channel model |
| VCM settle into 200 nF at power-up | 49.7 to 54.6 us | before the 66 us settle count | benches/powerup.sp, five corners | schematic |
| idac DNL, every code | 0.0083 LSB | under 0.5 LSB | benches/idac_dc.sp at tt, ss_cold, ff | schematic |
| sdac DNL, trim and threshold | 0.017 LSB at most | under 0.5 LSB | benches/sdac_dc.sp at tt, ss_cold, ff | schematic |
| PRBS7 through the whole transistor lane, tt | not measured yet | 0 errors over at least 127 bits | `make lane CORNER=tt` | schematic |

The whole transistor lane has not yet completed a run: its first runs stopped on the operating
point and on transient convergence, which the bench now works round (see `doc/design_notes.rst`).
The behavioural stand-ins of `tests/cases/behavioural_blocks.py` carry 200 PRBS7 bits through the
same bench with no error, which tests the bench itself, not the circuits. When the lane runs, the
bench prints errors, bits compared, the eye at the FIR output, energy per bit, the idle ratio,
each block's supply current and the largest device voltages at its operating point.

Every figure above comes from the schematic (transistor-level netlists of the kit's devices with
estimated wire loads); nothing is extracted from a layout yet. A PRBS run of a few hundred bits
proves no low error rate: it shows that those bits were received.

## Using it

Run the transistor lane at one corner (tt, ss, ff, ss_cold or ff_hot); it leaves the FIR eye in
`build/plots/eye_CORNER.png`:

    make lane CORNER=tt

Run the tests, the build and the whole sign-off, as CI does:

    make check

`make fir-bench` runs the FIR's peaking and delay bench at ss. `make test` runs the unit tests
alone, and `make channel` checks the committed channel ladder against its scikit-rf target.

CI (`.ci/run`) installs the Python packages, runs `make check` and prints `signoff/pending`.
CI runs the lane at the five corners side by side. From its partial runs the lane bench is
estimated at about an hour a corner on 8 cores, over the 30 minute aim, so its bench limit is
80 minutes. No complete CI run has been timed yet.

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
open finding of the design review.
