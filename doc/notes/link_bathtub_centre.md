# Bathtub drawn around its closed part

The bathtub of bench `model` at ss in the CI run of commit 8823cc7 showed a rate near 1e-1 across the middle of the plot and rates below 1e-16 to both sides. The curve was rolled so that its lowest point sat at the middle, and with rates below 1e-16 cut to the floor, the lowest point was the first phase of the open stretch rather than its middle, so the plot put the open stretch's left edge at zero and wrapped its closed part into view. The curve is now rolled to the middle of its opening at 1e-12, or to the statistical eye's best phase where it has no such opening, and the axis says so. The same terms (`terms.json` of that run) then give an opening from -0.39 to +0.38 UI around zero. Test `test_bathtub_is_centred_on_its_opening` trains on a clean step whose rate reaches the floor over most of the UI and requires the floor run to sit within two grid steps of symmetric about the middle.
