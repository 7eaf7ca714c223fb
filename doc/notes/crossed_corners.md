# Crossed corners

The locked corners pair slow transistors with low supply and high R and C, and fast transistors with high supply and
low R and C. A block that depends on that pairing would pass CI and fail on silicon that does not follow it. We ran
each block's shortest bench once at six corners that break the pairing, outside CI, on the schematics of the cells with
the summer's shorter degeneration resistor and the termination trim.

## Corners

| corner | transistors | supply (V) | temperature (°C) | R and C |
|---|---|---|---|---|
| ss_cold at 1.89 V | ss | 1.89 | -40 | high |
| ff_hot at 1.71 V | ff | 1.71 | 105 | low |
| ss_lowrc_cold | ss | 1.71 | -40 | low |
| ss_lowrc_hot | ss | 1.71 | 105 | low |
| ff_highrc_cold | ff | 1.89 | -40 | high |
| ff_highrc_hot | ff | 1.89 | 105 | high |

The first two are locked corners at the other end of the supply range:

    signoff sim signoff/latrel.toml BENCH --corner ss_cold --at vdd=1.89
    signoff sim signoff/latrel.toml BENCH --corner ff_hot --at vdd=1.71

The other four need corners that the lock lacks. They were run from a scratch configuration kept outside signoff/,
because CI runs every configuration there. It includes signoff/latrel.toml and adds the four corners of the table, so
the benches, cells and rows are the project's own.

## What was run

- bias, rx_term, ctle, summer, thr_dac, sr_latch, kickback, timing, digital and tspc_hold, one nominal run each.
- slicer with two fixed-seed mismatch samples (`--samples 2`) instead of the row's six.
- The lane, the model, the logic and the flow were not run at these corners.

The five passive and supply corners took 58 minutes on two cores (109 CPU minutes) on a machine shared with other
runs. ss_cold at 1.89 V was run first with two mismatch samples of every bench, and its ctle, summer, timing and
kickback runs were repeated without samples once the summer change had landed. The table gives those repeats.

## Results

Every row holds at every crossed corner. Figures are schematic, one run per corner, and the slicer offset is the
worse of two samples.

| row | limit | ss_cold at 1.89 V | ff_hot at 1.71 V | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| slicer_offset | ≤ 12 mV | 3.25 | 2.75 | 2.75 | 3.25 | 1.25 | 2.75 |
| tap_outer | ≥ 180 mV | 251.0 | 226.0 | 220.7 | 221.5 | 254.9 | 256.1 |
| tap_zero | ≤ 1 mV | 0.033 | 0.052 | 0.029 | 0.050 | 0.034 | 0.064 |
| tap_monotonic | ≥ 0 mV | 7.34 | 6.74 | 6.38 | 6.41 | 7.46 | 7.55 |
| clock_to_tap | ≤ 720 ps | 260.8 | 241.1 | 387.5 | 401.2 | 208.0 | 227.5 |
| ctle_peaking | ≥ 7 dB | 10.91 | 7.75 | 7.57 | 7.69 | 10.99 | 10.92 |
| ctle_cal_residual | ≤ 4 mV | 0.019 | 0.042 | 0.011 | 0.046 | 0.008 | 0.045 |
| ctle_tail_headroom | ≥ 50 mV | 120.1 | 132.8 | 100.6 | 72.8 | 177.2 | 160.1 |
| ctle_compression | ≤ 1 dB | -0.010 | 0.045 | 0.001 | 0.022 | 0.003 | 0.016 |
| term_resistance | 84 to 117 ohm | 101.2 | 99.6 | 99.3 | 99.3 | 101.3 | 98.4 |
| summer_cm | ≥ 1.2 V | 1.450 | 1.314 | 1.322 | 1.319 | 1.446 | 1.441 |
| summer_cm_high | ≤ 1.55 V | 1.452 | 1.315 | 1.325 | 1.321 | 1.448 | 1.442 |
| summer_cm_shift | ≤ 30 mV | 2.15 | 1.75 | 2.71 | 2.58 | 1.74 | 1.57 |
| summer_gain | -3 to 3 dB | 2.78 | 0.72 | 1.96 | 0.63 | 2.74 | 1.63 |
| summer_settle | ≤ 180 ps | 104.5 | 94.9 | 124.9 | 133.7 | 48.2 | 52.8 |
| thr_lsb | ≤ 4 mV | 3.81 | 3.54 | 3.40 | 3.42 | 3.95 | 3.97 |
| thr_range_pos | ≥ 420 mV | 484.2 | 449.7 | 431.3 | 434.7 | 501.2 | 503.9 |
| thr_range_neg | ≥ 420 mV | 488.1 | 453.3 | 434.7 | 438.2 | 505.2 | 507.9 |
| thr_inl | ≤ 1 LSB | 0.047 | 0.044 | 0.051 | 0.054 | 0.044 | 0.045 |
| thr_monotonic | ≥ 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| strongarm_decision | ≤ 250 ps | 69.8 | 73.4 | 82.0 | 98.9 | 49.9 | 62.8 |
| latch_later | ≤ 230 ps | 139.8 | 123.4 | 174.5 | 167.6 | 105.4 | 107.0 |
| bias_tracking | -8 to 8 % | 5.94 | -6.05 | -5.38 | -5.74 | 5.43 | 5.49 |
| bias_startup | ≥ 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| demux_words | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tspc_hold | ≥ 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| kickback_decision | ≥ 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The rows with the least room:

- summer_gain is 2.78 dB at ss_cold at 1.89 V and 2.74 dB at ff_highrc_cold, 0.22 and 0.26 dB inside the +3 dB limit.
  High R and low temperature raise it, and so does the supply through the bias current.
- thr_lsb is 3.97 mV at ff_highrc_hot against 4 mV, and thr_range_pos is 431 mV at ss_lowrc_cold against 420 mV. The
  bias makes the DAC's I*R follow the supply, so both move with vdd and the crossings add little to the locked corners.
- ctle_tail_headroom falls to 72.8 mV at ss_lowrc_hot, against 114.5 mV or more at the locked corners. Low R raises the
  bias current and with it the CTLE's tail current, and slow devices at 105 °C need more gate drive for it, so the
  tail's Vds shrinks.
- ctle_peaking is 7.57 to 7.69 dB with slow transistors and low R and C, against 10.8 dB or more at the locked slow
  corners. The row names the slow corners and holds there, but the CTLE's zero follows R and C rather than the
  transistors, so the highest boost keeps only 0.57 dB above 7 dB here.

## Mismatch runs of the timing and sr_latch benches

In the first ss_cold run at 1.89 V, `--samples 2` also drew mismatch samples for benches whose rows have none. Both
samples of the sr_latch bench and of the timing bench stopped with a missed decision. These benches apply 20 and 8 mV
of overdrive against thresholds at code 0 with no trim, and the untrimmed slicer offset of a sample is 5 to 20 mV, so
the decision goes the other way. This is outside what those benches measure and is not a crossed-corner failure. The
nominal runs at the same corner pass.
