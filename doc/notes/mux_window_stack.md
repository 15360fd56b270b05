# Mux output edges moved with the window

The first `qsel` combined the four window terms in one four-high NAND stack. The window whose term sat at the bottom of the stack had to discharge the three internal nodes above it, so each window reached the output at its own delay. At tt the `mux` bench measured a spread of 7.8 ps in the dm edges and 7.4 ps of dm/dmb skew, because the two outputs of one transition leave through different windows. A second stack in reverse order halved this. The combine gate is now four stacks of two fins in rotated order (n0 n1 n2 n3, n1 n2 n3 n0, and so on), so every window, and every pair of adjacent windows, sees the same stack.

The rotated stacks load the gate output with more internal nodes when it rises. With three-fin pull-ups the rising output was 6 ps slower than the falling one at tt (a window that opens against one that closes), and with one-fin stacks the error reversed. Five-fin pull-ups balance it at 0.4 ps at tt and 1.5 ps at ss, with a dm/dmb skew of 0.8, 2.3 and 0.6 ps at tt, ss and ff.
