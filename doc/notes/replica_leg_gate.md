# Replica pull-up legs off with cal_en high

The first joined chain carried no current at tt: the pad of the pull-up slices sat at 0 V and the tap at 0 V. The calswitch output `gu` was the buffered `cal_en`, so the active-low pull-up gates were held high whenever the chain was enabled. `gu` is now the complement of `cal_en`. It was seen in the first operating point of the `cal` command bench at tt.
