# Trim search fails at ss on the 8-code rule

At ss the `cal` bench stops in the pull-up search: the straight and swapped halves end at codes 97 and 111, against the rule that halves more than 8 codes apart are a failure (99 and 108 with every wire load doubled, in the `drv` bench). The average, 104, lies where the leg is close to 50 ohm, so only the spread rule trips. At ss the pull-up needs a code near 100, where one code moves the leg by about 0.12 ohm and the tap by only 0.11 mV, against 0.30 mV at tt. Eight codes then allow 0.45 mV of comparator offset after its trim, while the trim, with a 1.7 mV step read in both input orders, leaves up to about 0.8 mV. The cause is the leg trim's step, which shrinks as the code rises because every finger adds the same conductance, together with the comparator trim's resolution.

No fix is in place. Two are open: a leg trim whose step stays near 0.3 ohm over the whole range (resistance-weighted fingers instead of conductance-weighted ones), or a comparator step under 0.9 mV, which would narrow its range to about ±60 mV against the ±128 mV that covers the input pair's offset. The rows that need codes at ss (lane, drv and reg at ss, and the chain rows) stand in the pending list until one of them is built. Shown by `cal` and `drv` at ss.
