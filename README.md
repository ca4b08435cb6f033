# copper-tap

copper-tap is the host-side receive lane of an optical module's retimer in IHP SG13G2. It takes
10 GBd NRZ from a lossy host channel, equalises it with a 2-tap transversal FIR whose one-UI delay
is a chain of HBT CML cells, samples it with four quarter-rate HBT latches and one error latch, and
hands 40-bit words at 250 MHz to its training logic. The data path is npn13G2 CML at VCC = 2.5 V.
Bias, DACs and the deserialiser are sg13_lv CMOS at VDD = 1.2 V. The logic trains the delayed tap,
the error threshold and the five sampler trims, and runs a 5 GBd mode, which the statistical model
covers and the transistor lane does not run yet.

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
  |
lane_logic (rtl/)  2:1 stage to 80 bits at 125 MHz, PRBS7 checker, registers, sequencer:
                   settle, offset calibration, sign-sign LMS on b1, calibration again, lock
```

## Using it

Run the transistor lane at one corner (tt, ss, ff, ss_cold or ff_hot). It leaves the FIR eye in
`build/plots/eye_CORNER.png` and ends cleanly once the lane ran, printing each row's verdict:

    make lane CORNER=tt

Run the build, the tests and the whole sign-off, as CI does:

    make check

Both commands install the Python packages they need first (`make deps`), and stop if ngspice,
`signoff`, Verilator, Icarus Verilog, Yosys, g++ or the kit is missing. The other targets run one
bench at one corner (`CORNER=tt` by default):

| Target | Bench |
|---|---|
| `make model CORNER=tt RATE=full` (or `half`) | block runs and the statistical model; eyes at the FIR output and the sampler, bathtub plot |
| `make logic` | Verilator bench of the logic on the model tables, Icarus reset test, training trace |
| `make rl` | differential return loss at the pad, 50 MHz to 5 GHz |
| `make offset` | residual offset after calibration, seeds 1 to 20 at CORNER |
| `make sign` | signed trip points of the threshold and trim DACs |
| `make fir-bench` | FIR peaking and delay for every code (ss by default) |
| `make op-ends` | the whole lane's operating point with every code at its low and at its high end, at the five corners or at CORNER |
| `make lane-wake` | the lane through an idle and a wake stretch; fails unless wclk ran throughout |
| `make lane-points` | device voltages at the whole lane's active and idle operating points |
| `make crossed` | block benches at the crossed corners of `benches/crossed.toml`, outside CI |
| `make test` | the unit tests alone |
| `make channel` | the committed channel ladder against its scikit-rf target |

At each corner the lane bench makes the model's block runs through the corner's netlist, writes
the full-rate model table and trains the logic on it with `build/logic/train`, which `make build`
builds from the RTL with Verilator. The transistor lane then runs PRBS7 on the logic's codes, in
two transients: the lane up to the clock and data converters, and then the deserialiser on the
converters' recorded outputs. Every lane run solves its operating point with the trims and the
threshold at code 0 and steps them to the trained codes 100 ps into the transient. The bench
prints errors and bits compared, the error sampler's agreement with the phase-0 data at the
trained threshold, each sampler's trip point with the codes used, the eye at the FIR output
against the model's eye over the same bits, energy per bit, each block's supply current, and the
CPU time of each of its parts. The idle ratio comes from steady runs at the idle operating point.
No run starts with `uic`.

CI (`.ci/run`) runs `make check` with an empty HOME, prints each command bench's CPU-minutes,
their sum and the whole check's CPU time, and then prints `signoff/pending`.

## Results

Every figure comes from the schematic: transistor-level netlists of the kit's devices with
estimated wire loads. Nothing is extracted from a layout yet, and the rows that the
specification judges on the extracted FIR wait for its layout (listed in `signoff/pending`).

### The lane on the logic's codes

`signoff sim signoff/lane.toml lane --corner CORNER`, one or two corners at a time beside other
jobs, on commits 93bc868 (tt), 71c4cbc (ss), 2bec6eb (ff) and 763ef12 (ss_cold, ff_hot). Each run
compared 160 PRBS7 bits, and the error sampler disagreed with the phase-0 data on none of its 40.
A run this short proves no low error rate. The model's eye is the model's PRBS7 eye at the FIR
output over the same bits.

The dly column is the delay trim code, which is chosen as the code whose FIR delay is nearest
100 ps (one UI) at 27 C and nominal supplies and is found once for each part by timing all 16
codes there, as the lane bench does for each process. The FIR delay is the time from the 50 %
point of the main tap's step (b1 = 0) to the 50 % point of the delayed tap's share of the same
step (the output at b1 = 63 less the output at b1 = 0), each at its last midpoint crossing, as
`benches/fir_delay.sp` measures it. You must write the part's code after every reset and before
the settle count ends, so that calibration and training run at it. The register's reset code 8 is
not a trim. A slow part left at code 8 trains b1 to its end code 63, and its FIR eye is then
narrower than the 0.5 UI that the specification asks.

| Corner | dly | b1 | Threshold | Trims | Errors | FIR eye | Model's eye | eye_model_error_pct | pJ/bit | Idle | CPU-minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 49 | 14 | 0, 0, 0, 0, 0 | 0 in 160 | 108.6 mVppd, 0.67 UI | 114.0 mVppd | 5.04 | 7.84 | 7.79 % | 10.12 |
| ss | 2 | 55 | 11 | 0, 0, 0, 0, 0 | 0 in 160 | 92.3 mVppd, 0.59 UI | 98.2 mVppd | 6.47 | 7.56 | 6.97 % | 9.06 |
| ff | 11 | 45 | 20 | 0, 0, 0, 0, 0 | 0 in 160 | 129.5 mVppd, 0.73 UI | 135.9 mVppd | 4.96 | 7.78 | 9.02 % | 7.78 |
| ss_cold | 2 | 47 | 19 | 0, 0, 0, 0, 0 | 0 in 160 | 111.9 mVppd, 0.72 UI | 122.1 mVppd | 9.20 | 5.26 | 8.65 % | 10.51 |
| ff_hot | 11 | 48 | 11 | 0, 0, 0, 0, 1 | 0 in 160 | 115.4 mVppd, 0.69 UI | 116.9 mVppd | 1.24 | 11.52 | 7.07 % | 12.45 |

The trims are trained on the model's trip points, which come from the corner's nominal netlist,
so they sit at or next to zero. The lane runs have no noise sources, because ngspice's devices
are silent in a transient. The lane bench is over its 10 CPU-minutes at tt, ss_cold and ff_hot
(`plan:lane:cpu_budget`).

### The model and the logic

`make model` (the model on block runs of the schematic, `doc/model.rst`) gives the FIR eye at
5 GBd (row half_rate_eye) as 205 to 212 mVppd over the five corners, and the FIR eye at 10 GBd as
75 to 113 mVppd at an estimated error rate of 1e-12, with 3.0 to 3.6 mV rms of sampler noise
and 1 ps rms of assumed jitter. Wake from idle took 451 to 477 ns in its wake run. `make logic`
on the model's tables gives 0 failures in 180 checks, flags the calibration that can't succeed,
and leaves no unknown output after reset (`doc/logic.rst`).

### Blocks

| Figure | Value | Limit | Run |
|---|---|---|---|
| FIR peaking at 5 GHz, strongest code, ss | 12.85 dB | at least 12 dB | `make fir-bench` (`benches/fir_ac.sp` at ss) |
| FIR peaking at 5 GHz, code 0, ss | -0.64 dB | at most 0 dB | `make fir-bench` |
| FIR delay at the trim code, 27 C | 99.5 ps (tt, code 6), 99.1 ps (ss, code 2), 100.4 ps (ff, code 11) | 100 ps | `benches/fir_delay.sp` |
| Return loss, 50 MHz to 5 GHz | 12.85 dB (ss) to 15.02 dB (ff) | at least 10 dB | `make rl`, five corners, before the bias block's start-up was mended |
| Amplifier gain | 1.40 at tt, 1.22 to 1.57 over the corners | | `benches/cml_amp_tb.sp` |
| Channel SDD21 at 5 GHz | -13.99 dB | -14 +- 0.5 dB | `make channel` (channel model) |
| VCM settle into 200 nF at power-up | 49.3 to 54.5 us | within the 65.5 us settle count | `benches/powerup.sp`, five corners, commit be662e5 |
| ick's largest move over idle and wake | 0.049 to 0.065 % | | `benches/bias_tb.sp`, five corners |
| Trip at the sampler input, codes -31 and +31, tt | threshold -263.35 and +263.35 mV, trim -69.26 and +69.26 mV | a positive code raises the trip | `make sign`, commit 6ea3062 |
| Deserialiser front-register margins, clock swept +-40 ps | d2 hold 105.6 to 121.9 ps; every stream 87.6 ps or more | 80 ps | `benches/deser_tb.sp`, five corners and four crossed corners |
| idac DNL, every code | 0.0083 LSB | under 0.5 LSB | `benches/idac_dc.sp` at tt, ss_cold, ff |
| sdac trim DNL | 0.049 LSB at tt, 0.115 LSB at ff_hot | under 0.5 LSB | `benches/sdac_dc.sp` |
| Whole lane's op, every code at either end | converged at the five corners | | `make op-ends` |
| Residual offset at the sampler input after calibration, worst of 20 seeds a corner | 7.83 mV (ss, sample 9) | at most 8 mV | CI on commit 8e85523, 100 runs |
| Trim step and full scale at the sampler input, tt | 2.02 mV, +-127.3 mV | | `benches/sdac_dc.sp`, commit 6ea3062 |

The crossed corners (ss at -40 C, ff at 105 C at low supplies, and passives against
transistors) are in `doc/design_notes.rst`, "Crossed corners". Their misses are listed in
`signoff/pending` under `crossed:`.

## CPU time

`make check` must stay within 200 CPU-minutes, so that CI finishes within 120 minutes on a
two-core machine. CI prints each command bench's `bench_cpu_minutes` and the whole check's CPU
time. On commit 8e85523, on a clean clone with eight cores, CI took 1883 s of wall time and 134.1
CPU-minutes in all: the lane bench 8.1 (tt), 5.8 (ss), 11.0 (ff), 9.3 (ss_cold) and 9.5
(ff_hot), the model bench 1.6 to 5.7 a corner (13.3 in all), the offset bench's 100 runs 0.2 to
1.7 each (57.9 in all), the logic bench 0.1, and the tests, builds, deck benches, faults and
signoff itself the other 19.1. Every row measured there was met on the schematic except the
OpenROAD flow's rows, which are not built yet; the worst offset of the 100 runs was 7.83 mV (ss,
sample 9), and the three planted faults were caught. The lane at ff and the model at ff are over
their 10 and 3 CPU-minutes, and most offset runs over their 30 CPU-seconds (listed in
`signoff/pending`).

On commit d3fbac2, with the same circuits and benches, CI on a clean clone with eight cores took
4091 s of wall time and 336.6 CPU-minutes, over the 200. The lane bench took 19.8 to 32.1 a
corner, the offset bench's runs 138.8 in all and the model bench 23.4. In that run several
operating points needed further settings, and the front end's pulse run at b1 = 32 at ff took 29
times the Newton iterations of the one at tt (row `plan:check:cpu_budget`).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| IHP SG13G2 open PDK under `$PDK_ROOT` | devices and corners |
| Python 3.11 with NumPy, SciPy, Matplotlib, scikit-rf and pytest | lane bench, model, channel fit, sizing, tests |
| Verilator 5.046 and g++ | the logic's bench and the training harness |
| Icarus Verilog 13 | the logic's reset test |
| Yosys with read_slang | synthesis check of the RTL in the tests |
| `signoff` | the project's sign-off |
| GNU make | the targets above |

`signoff` is the sign-off tool this project needs. Its last line is its verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Not built yet

The FIR's layout with its DRC, LVS and extraction, the lane on the extracted FIR, the logic's
OpenROAD flow and the datasheet are not built yet. `signoff/pending` lists each of them, with
every unmet row and every open finding of the design reviews (`doc/design_review.rst`).
