# Bias design notes

## Output currents 1.6 % low at tt
Cause: PMOS channel-length modulation (master Vsd 1.1 V against 0.75 to 1.0 V at the outputs) and a 2.6 mV systematic offset of the loop amplifier.
Fix: the core resistor was shortened from 12 to 11.75 um, which puts tt on nominal.

## No room for an NMOS-pair loop amplifier
Cause: pfet_01v8 |Vth| is near 1 V, so an NMOS pair at a 0.8 V reference left the PMOS load without headroom.
Fix: the reference is vdd/6 and the amplifier uses a PMOS pair with its well tied to the tail, which raises the tail's Vsd at ss_cold from 0.21 to 0.27 V.

## Tracking depends on resistor geometry
Cause: narrow res_high_po (w = 0.69 um) drifts up to 2.2 % against the summer load over corners, w = 1 um up to 1 %.
Fix: the core resistor uses w = 2 um units, within 0.5 % of the loads.

## Comment after a device line read as a node
Cause: a `*` in mid-line is not a comment in ngspice.
Fix: inline comments use `$`.
