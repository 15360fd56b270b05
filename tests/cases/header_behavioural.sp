* corner header for the behavioural lane harness test, typical values
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0 vref_scale=1.0 rcal_scale=1.0
.option seed=1
