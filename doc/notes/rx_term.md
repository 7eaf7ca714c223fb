# Termination notes

## Below its band at ff_cold
The termination bench gives 99.3 ohm at tt, 116.1 ohm at ss_hot and 83.7 ohm at ff_cold. The band is 84 to 117 ohm,
so ff_cold is 0.3 % low.

Cause: the band was estimated from the kit's body and head tolerances of res_high_po, and the temperature
coefficient of the resistor adds to them at the ends of the range. The untrimmed spread, 83.7 to 116.1 ohm, is
almost as wide as the band. Centring the segments would leave about 0.2 % at each end, which extraction or
mismatch would take away.

Not fixed yet. The fix is a termination trim, switched segments on each side set by a field in rx_logic, which is
not built yet. The row stays on the pending list until then.
