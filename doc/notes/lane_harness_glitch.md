# Behavioural harness read unknown states

The behavioural stand-in for tx_slice, used to test the lane harness, first made its digital zero as the AND of ck2 and its own complement. Each ck2 edge then left a one-step pulse on that net, which drove the set and reset pins of every latch and flop together and made their outputs unknown, so the harness counted 38 errors in 127 bits. The zero now comes from an analog-to-digital bridge on vss, and the harness reads no error. The test that plants two swapped streams still counts them. Shown by the harness test.
