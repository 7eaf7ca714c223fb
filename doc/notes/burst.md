# Burst counter notes

## The Markov chain's run ratio came out as NaN at low noise
Cause: the stationary distribution was first found by solving pi P = pi with sum(pi) = 1 directly. At 0.05 rms noise against a cursor of 1, the chance of leaving the no-error state is 0.75 Q(20), about 1e-89. Rounding in the solve set the error states' share to zero, and the run ratio divided zero by zero.
Fix: the error states are solved relative to the no-error state, pi_e (I - P_ee) = pi_none P_none,e, which keeps their relative sizes at any noise. A chain whose entry probability underflows to zero raises an error instead of returning a ratio.
