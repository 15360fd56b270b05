# Comparator offset falls from trim 63 to 64 at ff

The chain model's offset search at ff measured the StrongARM's input-referred offset at +3.15 mV for trim 63 and +1.58 mV for trim 64, a fall of 1.56 mV where every other step rises by about 1.8 mV. At tt the same step rises by only 0.04 mV and at ss by 0.30 mV, so the most significant trim bit weighs less than the six lower bits together once the capacitors are sized for the nominal wire load, as in the earlier note on trim monotonicity. The offset search first failed at ff because it assumed a rising offset. It now keeps the fall in the model. The StrongARM's trim gates were changed afterwards, and the step from 63 to 64 then rose by 1.80 mV at ff. It was seen in `signoff sim signoff/mimet.toml cal --corner ff` (schematic, comparator deck with tap and divider sources, second strobe of two).
