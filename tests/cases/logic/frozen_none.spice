.param vdd_nominal = 1.8
