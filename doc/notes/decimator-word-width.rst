Decimator word width
====================

What failed
-----------

The plan gives the decimator 21-bit internal words. A frame whose 228 decisions are all one (or
all zero) gives S1 = 80 and T3 = 529396, so D = 10878 x 80 + 529396 = 1399636, which a signed
21-bit word (up to 1048575) wraps. The clipped DOUT of such a frame would then come out with the
wrong sign. A saturated loop can give such a bitstream when the input lies far outside the
±0.6 V range, so the wrap is not only theoretical.

Cause
-----

The budget counted the weight of the 80 input clocks and the largest T3 of an in-range input, not
the extreme bitstream.

Fix
---

The third integrator keeps 22 bits (T3 alone needs 21 signed), and D is formed in a 22-bit
register. The scaling to 14 bits uses an exact reciprocal product instead of a divider: for
0 <= X <= 870240, with X = D + 435120, floor((8192 X + 217560) / 435120) equals
(161722615 X + 2^32) >> 33, which was checked for every X in that range. D outside it clips
before the product is used. The logic bench's edge cases at ±0.6 V and its random frames check
DOUT against a reference written from the decoder's equations.
