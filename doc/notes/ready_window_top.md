# Ready window passed a vref tied to vdd at ss

The sequencer's VDRV ready check compared VDRV against a window of vdd/2 to 7·vdd/8. With vref tied to vdd and the calibration load on (replica chain and idle dummy load, 5.6 mA), the pass device is in dropout at ss and VDRV reaches only 560 mV, below the 582 mV top, so the check passed and calibration would have run with VDRV 24% high. The regulator bench had checked vref at vdd with no load, where VDRV is 661 mV. The top tap of the ready-check divider in `calswitch` was moved from 7·vdd/16 to 13·vdd/32 (38, 10 and 16 kohm), so the window top is 13·vdd/16, 540 mV at ss. A healthy VDRV at its highest, with vref 1% high and the budget of 60 mV for 3 sigma of regulator offset (515 mV, by arithmetic, not a simulation), stays 26 mV below the top at 0.665 V. The regulator bench now prints `vdrv_vref_vdd_cal_mv` under a 100-ohm load, and the logic bench has the case `vref_at_vdd_loaded_ss`. Shown by `signoff sim signoff/mimet.toml regulator --corner ss` (schematic).
