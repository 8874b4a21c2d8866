# pi_slice decoder: XOR and XNOR outputs swapped

Symptom: at code 0 the first operating point showed b_3 = 1 and the I sign negative, so the
current sat on the wrong pair.

Cause: an AOI22 gate computing not(a*b + a'*b') is an XOR; its output had been named as the
XNOR (and the other gate the other way round), for the four weight bits and for the I sign.

Fix: outputs renamed (b_j = xor(c_j, c_4), bb_j its complement; sim = xor(c_5, c_4), sip its
complement); checked by the code-0 operating point (all 16 units on I+) and the code sweep.

# pi_slice decoder: Q sign reversed, phase ran backwards

Symptom: the first tt code sweep (pi_sweep, both halves) was monotonic but the phase fell with
the code (60.8 ps at code 0, 0.8 ps at code 31, 63.3 ps at code 63).

Cause: the Q+ and Q- enables were NORed with the wrong polarity of c_5, so quadrant 0 went
from +I towards -Q (earlier) instead of +Q.

Fix: Q+ enable = nor(bb_j, c_5), Q- enable = nor(bb_j, cb_5); the sweep was rerun.
