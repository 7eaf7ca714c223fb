# Lane notes

## One decision error at ff_cold
The lane at ff_cold (lane bench, schematic, 350 bits simulated) gave 2 symbol errors of 127. Every other corner
gave none. The two decoded errors come from one wrong decision, as the 1+D mod 4 decoder is expected to make of
it. The even half read symbol 94, sent at level 1, as level 0.

Cause: far-end crosstalk. Before the clock edge the summer output sat at -66 mV, 22 mV above the -88.5 mV
threshold of slicer 0. Within 150 ps from 100 ps before the edge both summers fell alike, the even one by 25 mV and the odd one by
21 mV, so the step came through the CTLE and was not kickback. A linear superposition of the crosstalk pulse responses of
both aggressors (channel to summer output, boost 0, ff_cold) on the bench's aggressor data gives -21 mV from
aggressor B at the edge and -30 mV 50 ps later. Aggressor A gives under 1 mV. With the aggressors quiet the same
superposition leaves the victim flat over that window. The slicer therefore decided on a sample pushed below its
threshold by one edge of aggressor B, whose 600 ps skew puts its crosstalk peak on the even sampling instant at
this corner.

The fast corners are the weakest. Low termination and low capacitance give less signal and less boost, so the
outer cursor is 134 mV at ff_cold against 193 mV at ss_cold, while the crosstalk is about as large.

Tried: extra capacitance of 200 and 400 fF a side on the CTLE outputs to filter the crosstalk, judged by linear
superposition of simulated pulse responses at five corners on the lane's own symbols. It removes as much eye
from the victim as from the crosstalk, and at ff_cold the smallest eye at the best phase fell from 34 mV to
33 and 30 mV. It was not adopted.

Not fixed yet. The worst aggressor skew, the boost and the sampling phase are the model's to choose at each
corner, and the lane is then run at that skew. Until then prbs_every_corner stays on the pending list with this
cause.
