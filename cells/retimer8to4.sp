.subckt retimer8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b s0 s1 s2 s3 vdd vss

* negative latches on the second bit of each pair
Xlatch4 d4 ck2b ck2 held4 vdd vss latch
Xlatch5 d5 ck2b ck2 held5 vdd vss latch
Xlatch6 d6 ck2b ck2 held6 vdd vss latch
Xlatch7 d7 ck2b ck2 held7 vdd vss latch

* 2:1 selectors, first bit while ck2 is low
Xsel0 d0 held4 ck2 ck2b s0 vdd vss sel2
Xsel1 d1 held5 ck2 ck2b s1 vdd vss sel2
Xsel2 d2 held6 ck2 ck2b s2 vdd vss sel2
Xsel3 d3 held7 ck2 ck2b s3 vdd vss sel2

Cw_held4 held4 vss {0.15f*cap_scale*wire_scale}
Cw_held5 held5 vss {0.15f*cap_scale*wire_scale}
Cw_held6 held6 vss {0.15f*cap_scale*wire_scale}
Cw_held7 held7 vss {0.15f*cap_scale*wire_scale}
.ends retimer8to4
