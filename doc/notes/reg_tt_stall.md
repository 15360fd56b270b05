# Regulator and driver transient stalls at tt

Under signoff the tt run of `reg` with wire_scale 1 (codes 43 and 47 from the trim search) was still in its transient when the 30-minute limit stopped it, after about 4.5 minutes of trim search and 25 CPU minutes of transient. The run with wire_scale 2 at the same corner, started at the same time with the same codes, finished its transient in 10.5 minutes, and a run outside signoff with codes 43 and 46 and a longer deck took 18.6 minutes. The deck that signoff wrote was run again alone and was stopped after 40 CPU minutes without an end. The operating point converges in seconds, so the time goes into the transient, most likely into time steps far below 1 ps somewhere along it, but where has not been found. No fix is in place, so the tt row of `reg.settle_ns` has no value. Shown by `reg` at tt.

The same deck ran to its end in 5 CPU minutes with the time-step ceiling raised from 1 ps to 2 ps, with KLU and the same operating point (9798 time points), while the 1 ps deck was still running. The bench now uses 2 ps, as the lane does.

With the 14 post slices of each side folded into one instance (every post bit is on in this bench), the same deck at tt with codes 43 and 47 ended in 53 CPU s, and at ss with codes 104 and 99 in 67 CPU s against 633 s for the whole driver, with VDRV within 0.1 µV of the whole driver's run. Whether the stall was only the cost of the whole driver's time steps or a numerical trap that the smaller deck avoids was not found. Shown by the `reg` deck run alone outside signoff.

The slow transient is not gone. With the new trim network and the folded driver, `reg` at ss under signoff (codes 95 and 87) spent 300 s in its transient with `wire_scale` 1 and 55 s with `wire_scale` 2, for 11729 and 9799 written time points. At tt with `wire_scale` 1 the whole bench took 120 CPU s with forced codes. The cause of the slow runs has not been found. Shown by `signoff sim signoff/mimet.toml reg` at ss and tt.

An unshunted operating point made one more slow run. At commit ae9a3fe the deck at ff with doubled wires found its operating point without node shunts, 3.0 uV below VDRV's idle level, and its transient took 173.6 CPU s for 10621 time points (132.1 s when run again alone), while the decks at tt and ff failed their unshunted operating point and ran with 1 Tohm shunts in about 50 s. The same ff deck with 1 Tohm shunts took 50.3 s for 9798 points run alone, with every figure after the exit the same to its printed digits. The deck now has 1 Tohm shunts from the start. Whether an unshunted operating point also caused the earlier stalls at tt and ss was not checked. Shown by `signoff sim signoff/mimet.toml reg --corner ff --at wire_scale=2` and its deck run again alone with the shunts, schematic.
