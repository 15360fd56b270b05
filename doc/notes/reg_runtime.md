# Regulator and driver bench ran too long

The first version of `mimet/reg.py` held 10 ns of idle and 17.9 ns of pattern after the exit, so that the 127-bit window for the final value started after the 10 ns judged against the limit. With the 1 ps step this took 18.6 CPU minutes at tt with fixed codes. The trim search adds about 5 minutes, so ss with wires doubled would have been close to the 30-minute limit of the bench. The idle is now 6 ns (still over ten loop time constants with the dummy load on), and the run ends 12 ns after the exit. The final window overlaps the judged time, and VDRV must stay inside the band for the last nanosecond at least. A corner with fixed codes now takes about 10 CPU minutes. Shown by `reg` at tt, run outside signoff with `--codes 43 46`.
