# Edge sweep ran the wrong shifts

The `mux` bench first built its list of stream shifts with `compose shifts values 0 -20e-12 20e-12`. ngspice read `0 -20e-12` as one expression, so the list held two values, the nominal pass ran 20 ps early, and the third pass indexed past the end ("upper limit 2 should be 1") and repeated the late shift. The run at tt printed 128 errors at the late shift because the bench offset was still a guess of 20 ps. The shifts are now assigned element by element, and the bench prints the measured setup and hold of the streams at the flops for every pass, so a wrong shift is visible.
