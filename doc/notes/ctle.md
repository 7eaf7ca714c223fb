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
