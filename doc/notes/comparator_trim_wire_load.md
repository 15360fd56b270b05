# Comparator trim capacitors follow the wire-load scale

Each trim capacitor of the StrongARM is sized as its binary weight less the wire load of its net, and the subtraction is written with `wire_scale`, so the sum stays exactly binary when every wire load is doubled. A drawn capacitor can't know the wire that layout will add, so the rows run with wire_scale 2 see no change in the comparator trim, where a layout with twice the wire would add 0.15 fF to the 0.35 fF least significant unit. The capacitors should be sized for the nominal wire load alone. This was found by reading the cell after the sign-off runs and is not changed yet, because it moves every trim search with doubled wires; it stands in the pending list. Read in `cells/strongarm.sp`.
