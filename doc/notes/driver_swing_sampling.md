# Launched swing was read on the gate kick

The first transient read the settled levels 3.8 UI after the pad crossing and printed 0.469 Vppd, while the settled levels and the dc operating points gave 0.450 Vppd. At that instant the next edge's gate kick, about 50 mV differential, had already started. The levels are now read 3.5 UI after the crossing, and both readings agree at 0.450 Vppd. Shown by `slice` at tt.
