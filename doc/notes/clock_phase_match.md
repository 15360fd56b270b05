# Clock phase paths out of balance

In the first `clkbuf` the ck270 path was built with the smaller ck2 sizing, and every 4 GHz path fell 2.2 ps later than it rose. The `clock` and `mux` benches at tt showed ck270 1.5 ps late, and because each window closes on a falling phase and the next opens on a rising one, adjacent windows overlapped by 2 to 3.5 ps. That overlap showed up as 7 ps of dm/dmb skew. Every phase path now has the same gate (six-fin pull-down stack, four-fin pull-ups) and driver (nine n fins, ten p fins), and the ck2 pair was resized to match them on its lighter retimer load. The phase skew over both edges is now 0.1 ps at tt and 0.4 ps at ss.
