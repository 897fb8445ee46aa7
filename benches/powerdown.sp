Odel power-down, supply current with EN low and the LO running
.include spice/odel.spice
.include trim/frozen.spice
.param supply_start = {vdd} bb_peak = 0.15
.include benches/stimulus.spice

XDUT VDD 0 BB_IP BB_IN BB_QP BB_QN LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 RF_P RF_N odel
RLOAD RF_P RF_N 100
.ic v(xdut.xlo.xdiv.m_p)={vdd} v(xdut.xlo.xdiv.m_n)={vdd - 0.4}

.save i(VSUP)
.option method=gear
.option klu
.control
alter ven dc = 0
tran 2p 40n 0 10p
* a failed operating point leaves nodes mid-rail, so the first 20 ns are not read
meas tran supply_avg avg i(vsup) from=20n to=40n
let pd_current_ua = -1e6 * supply_avg
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
