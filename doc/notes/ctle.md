# CTLE notes

## Bare pd2nw diode stalls the transient
Cause: the kit's bare pd2nw model has a near-zero series resistance node and stops ngspice with "timestep too small" at a few hundred mV of reverse bias.
Fix: rx_pad uses the kit's sky130_fd_pr__diode_pd2nw_05v5_esd and sky130_fd_pr__diode_pw2nd_05v5_esd wrappers.

## Live data leaked through in calibration
Cause: with the tails steered away, the input pair's gate-drain overlap still let 41 to 71 mV spikes through at each data edge, with up to 2 mV left after settling at ss_hot.
Fix: half-width cross-coupled neutralisation devices cancel the overlap, which brings the spikes under 0.6 mV at every corner.

## Boost switches between the sources are off at ss_cold
Cause: the sources sit at 0.6 to 1.05 V, so an NMOS switch there has too little gate drive at ss_cold (Vth 0.79 V plus body effect).
Fix: each boost bit switches MIM segments from each source to vss.

## Gain too high for the first sizing
Cause: Rs of 460 ohm gave a 369 mV outer cursor at tt.
Fix: Rs was raised to 690 ohm and Cs scaled by 1/1.5 to keep the peaking.

## Boosts 1 to 3 over-equalize the lane's channel
Cause: the lane's pulse response at the summer outputs has a negative first post-cursor at boost 1 and above (-0.13 of the cursor at tt, -0.21 at ss_cold at boost 1), because the channel's loss rises only 5.7 dB from DC to 625 MHz while the highest boost must peak by at least 7 dB at slow corners. The unsigned tap can't cancel a negative post-cursor.
Fix: the lane runs boost 0 at every corner, where the first post-cursor is -0.05 to +0.12 of the cursor. The boost steps are wider than this channel needs, and a finer low end is open work.

## Low-frequency equalizer
The lfeq field adds a shelf below 95 MHz, where the channel's slow tail lives. Two binary sections sit in series between the Rs halves. Each is a res_high_po resistor with a MIM capacitor across it, which puts its zero near 95 MHz at tt, and an lvt NMOS across both that shorts the section when its bit is 0. Setting k = 2 lfeq1 + lfeq0 adds about k x 60.5 ohm of degeneration below the zero and lowers the DC gain by about k x 0.5 dB.

| section | bit | resistor | capacitor | bypass switch |
|---|---|---|---|---|
| xr1, xc1, xs1 | lfeq0 | 60.5 ohm, two res_high_po w = 5.73 um, l = 0.85 um in parallel | 27.8 pF, cap_mim_m3_1, 16 of 29.3 x 29.3 um | nfet_01v8_lvt, 800/0.15 um, 40 fingers |
| xr2, xc2, xs2 | lfeq1 | 121 ohm, one of the same resistor | 13.9 pF, cap_mim_m3_2, 8 of 29.3 x 29.3 um | the same |

Each section floats between the two sides, so a capacitor between its ends sets the zero. The same zero from each side to vss would need four times the MIM (R/2 a side needs 2C from each side to vss), which is why we did not use capacitors switched at the ground side as the boost does. The total is 41.7 pF. xc2 is an m3_2 device placed over xc1, so the MIM takes about 0.014 mm2. The resistors are all one res_high_po unit, the same material as Rs, so the DC step follows Rs over corners. The zero does move, because the slow corners take the kit's high resistor and MIM values and the fast corners the low ones. From the kit's corner parameters it lies near 75 MHz at ss and 124 MHz at ff, against 95 MHz at tt, which is why the shelf between 50 and 300 MHz is smallest at ss_hot.

The bypass switches sit at the sources' common mode, which scratch operating points of the ctle bench deck put at 0.49 to 0.56 V with 1.3 V of input common mode and up to 0.64 V with 1.40 V. A PMOS would be nearly off there. With its gate at vdd and 1.40 V of input common mode, the lvt switch has 0.37 V of overdrive at ss_cold and 0.47 V at ss_hot (body effect included) and measures 1.42 and 2.67 ohm. A regular nfet_01v8 of the same size measured 2.18 and 3.27 ohm at the same operating points, so the lvt device gives the resistance with less junction on the midpoint. At setting 0 both switches are on in series, which adds at most 5.3 ohm of differential degeneration to the 690 ohm of Rs, so the DC gain drops by 0.02 to 0.04 dB. The switches' gate nets come from two minimum inverters in the cell, so lfeq1 and lfeq0 are plain logic levels like boost1 and boost0.

The sources carry no DC current through the degeneration, so the section costs no headroom or supply current. The CTLE block rows are judged at lfeq 0. The lane runs the lfeq that rx_logic chooses.

### Figures
The ctle bench (schematic, `signoff sim signoff/latrel.toml ctle` at the five corners) gives the figures below. The shelf of lfeq k is the rise of the gain from 50 to 300 MHz at k less the same rise at lfeq 0. The switch on resistance is the worse switch at input common modes of 1.25 and 1.40 V.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| switch on resistance (ohm) | 1.44 | 1.42 | 2.67 | 0.79 | 1.53 |
| DC gain at lfeq 0 (dB) | -5.53 | -5.33 | -5.85 | -5.23 | -5.73 |
| DC gain at lfeq 1 (dB) | -6.09 | -5.90 | -6.40 | -5.80 | -6.27 |
| DC gain at lfeq 2 (dB) | -6.62 | -6.44 | -6.92 | -6.34 | -6.78 |
| DC gain at lfeq 3 (dB) | -7.10 | -6.93 | -7.39 | -6.83 | -7.25 |
| shelf at lfeq 1, boost 0 (dB) | 0.46 | 0.42 | 0.39 | 0.49 | 0.47 |
| shelf at lfeq 2, boost 0 (dB) | 0.88 | 0.81 | 0.76 | 0.94 | 0.90 |
| shelf at lfeq 3, boost 0 (dB) | 1.30 | 1.20 | 1.12 | 1.37 | 1.32 |
| shelf at lfeq 1, boost 3 (dB) | 0.41 | 0.33 | 0.28 | 0.51 | 0.48 |
| shelf at lfeq 2, boost 3 (dB) | 0.80 | 0.64 | 0.56 | 0.99 | 0.92 |
| shelf at lfeq 3, boost 3 (dB) | 1.18 | 0.95 | 0.82 | 1.44 | 1.35 |

The DC gains are from the CTLE input to its output at boost 0. The DC step is 0.47 to 0.57 dB. The shelf between 50 and 300 MHz is smaller than the DC step because only the real part of the section's impedance adds to Rs, and at 50 MHz that is 0.78 of its DC value. The project rows hold the three boost-0 shelves to 0.5 dB a step within 40 % (0.3 to 0.7, 0.6 to 1.4 and 0.9 to 2.1 dB). The shelves at boost 3 are printed without a row. They are smallest at the slow corners.

The CTLE block figures at lfeq 0, before the section (main at fce3095) and after it, from the same bench:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| peaking at boost 0 (dB) | 3.08 / 3.10 | 4.08 / 4.10 | 4.35 / 4.39 | 1.96 / 1.97 | 2.14 / 2.14 |
| peaking at boost 3 (dB) | 9.38 / 9.41 | 10.91 / 10.94 | 10.78 / 10.82 | 7.57 / 7.59 | 7.73 / 7.76 |
| DC gain at boost 3 (dB) | -5.506 / -5.534 | -5.304 / -5.328 | -5.815 / -5.853 | -5.208 / -5.229 | -5.696 / -5.728 |
| supply (mA) | 4.08 / 4.08 | 3.65 / 3.65 | 3.30 / 3.30 | 5.08 / 5.08 | 4.65 / 4.65 |
| tail headroom (mV) | 131.1 / 131.0 | 131.7 / 131.6 | 117.1 / 117.0 | 145.8 / 145.7 | 114.5 / 114.4 |
| compression (dB) | 0.009 / 0.009 | 0.007 / 0.006 | 0.029 / 0.028 | -0.001 / -0.001 | 0.011 / 0.010 |
| calibration residual (mV) | 0.028 / 0.028 | 0.037 / 0.035 | 0.028 / 0.054 | 0.008 / 0.012 | 0.009 / 0.010 |
| calibration edge peak (mV) | 0.43 / 0.44 | 0.31 / 0.30 | 0.47 / 0.94 | 0.35 / 0.43 | 0.20 / 0.25 |

Every CTLE row stays met. The bench now runs eight more AC analyses and two operating points, and its five corners took 91 CPU s against 82 s before. With lfeq tied low, the summer bench at tt, the kickback bench at tt and the timing bench at ss_cold and ss_hot (clock_to_tap 572.5 and 515.8 ps) pass.

## Nested lfeq sections flattened the third step
Cause: the first arrangement of the section kept it symmetric, with a 27 ohm-a-side section and its capacitor between the sides next to the midpoint, and a 54 ohm-a-side section outside it with a second capacitor across both. That is exact at settings 1 and 2 only. At setting 3 the outer capacitor also shunts the inner section, and a scratch AC deck built from the ctle bench (schematic, tt) gave shelves of 0.39, 0.75 and 0.79 dB.
Fix: the sections float in series between the Rs halves, each with its own capacitor, so every setting has the one zero. This takes 41.7 pF of MIM instead of 31 pF.

## Switch junctions double the calibration edge peak at ss_hot
Cause: in calibration the sources float up to about 1.1 V and follow each input edge. The two 800 um switches put their drain and source junctions on the Rs midpoint, and the edge peak at ss_hot rises from 0.47 to 0.94 mV. In a scratch copy of the ss_hot bench, taking the switches' junction areas out gave 0.50 mV, while shorting the sections with the switches in place gave 0.95 mV.
Not fixed: the settled residual, which the row judges, is 0.054 mV against 4 mV. Halving the switches would halve the junctions and double the added resistance at setting 0.
