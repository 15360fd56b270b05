# Comparator decision read before it was made at ss

An input staircase read `out` 0.35 ns after each rising clock edge. At ss a decision on a few millivolts took longer than that, so each strobe reported the previous decision and the comparator seemed to have 15 mV of hysteresis. The bench now reads `out` just before the next rising edge, and the input pair and tail were widened (24 and 48 fins) so that the evaluation phase is shorter. In the `cal` bench a decision that has not resolved 280 ps after the edge is an error, not a result. It was seen at ss on the comparator alone.
