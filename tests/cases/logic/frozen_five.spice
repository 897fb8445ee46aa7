.param vdd_nominal = 1.8
.param trim_code = 5
