# StrongARM trim steps backwards at mid-scale on the crossed corners

The `comparator` bench at the crossed corners of `make crossed` (schematic, commit c262730) found the trip point of code 64 above that of code 63 at three of the four crossings. The step from 63 to 64 was -0.94 mV at ff, 0.665 V and 105 C, -0.31 mV at ff with resistors and capacitors high, and -0.06 mV at ss with them low, against an average step of 1.70 to 1.77 mV over codes 48 to 80. At tt the same step is +0.25 mV, and at ss and -5 C it is +1.00 mV. Every part of a trim bit scales with 2^i, so the sizing of the bits is not the cause, and the cause was not traced further. The offset trim lands next to this step (codes 61 to 63 at the locked corners), so a search there can settle on the wrong side of it, about 1 mV from zero. The `cal` bench at the same four crossings (commit c262730) still ended its offset trim at codes 61 to 64 with every leg inside 49.3 to 50.7 ohm, so the step has not yet moved a leg, but an offset from mismatch can place the trim on it. The cell was not changed. The next step is to read the trip point at codes 31, 32, 63 and 64 and at each single bit at ff, 0.665 V and 105 C, to find which bit's weight is off, and any fix must keep the step from 63 to 64 positive at every locked and crossed corner.
