Odel tank and tap with a known current
.include spice/odel_tank.spice
.include spice/odel_core.spice

VSUP VDD 0 {vdd}
XTANK VDD OUT_P OUT_N RF_P RF_N 0 odel_tank
RLOAD RF_P RF_N 100

* core drains as the tank's capacitive load, gm devices off
XCORE OUT_P OUT_N 0 0 0 0 SRC SRC SRC SRC LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD 0 odel_core
VLO2P LO2_P 0 {vdd - 0.25}
VLO2N LO2_N 0 {vdd - 0.85}
VLOIP LOI_P 0 {vdd + 0.1}
VLOIN LOI_N 0 {vdd - 0.6}
VLOQP LOQ_P 0 {vdd + 0.1}
VLOQN LOQ_N 0 {vdd - 0.6}
VRSTA RST_A 0 {vdd - 0.5}
VRSTB RST_B 0 {vdd + 0.2}

* 0.76 mA peak current difference, the wanted tone of the budget
IDP OUT_P 0 dc 0 ac 0.38m
IDN OUT_N 0 dc 0 ac 0.38m 180

.control
ac lin 101 865.2e6 965.2e6
let vl = v(rf_p) - v(rf_n)
let pdbm = 10 * log10(mag(vl)^2 / 2 / 100 / 1e-3)
meas ac pout_dbm find pdbm at=915.2e6
meas ac fpeak max_at pdbm
.endc
.end
