Odel start-up, supply ramped from zero with LO and bias running
.include spice/odel.spice
.include trim/frozen.spice
.param supply_start = 0 bb_peak = 0
.include benches/stimulus.spice

XDUT VDD 0 BB_IP BB_IN BB_QP BB_QN LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 RF_P RF_N odel
RLOAD RF_P RF_N 100

* divider start state, a small offset on the master latch
.ic v(xdut.xlo.xdiv.m_p)=0.01 v(xdut.xlo.xdiv.m_n)=0

.save v(VDD) v(xdut.lo2_p) v(xdut.lo2_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
+ v(xdut.xrf.src_ip) v(xdut.xrf.src_in) v(xdut.xrf.src_qp) v(xdut.xrf.src_qn)

.option method=gear
.option klu
.control
tran 2p 130n 0 10p
let vsup = v(vdd)
let lo2_p = v(xdut.lo2_p)
let lo2_n = v(xdut.lo2_n)
let loi_p = v(xdut.loi_p)
let loi_n = v(xdut.loi_n)
let loq_p = v(xdut.loq_p)
let loq_n = v(xdut.loq_n)
let src_ip = v(xdut.xrf.src_ip)
let src_in = v(xdut.xrf.src_in)
let src_qp = v(xdut.xrf.src_qp)
let src_qn = v(xdut.xrf.src_qn)
linearize vsup lo2_p lo2_n loi_p loi_n loq_p loq_n src_ip src_in src_qp src_qn
set wr_singlescale
set wr_vecnames
wrdata startup.dat vsup lo2_p lo2_n loi_p loi_n loq_p loq_n src_ip src_in src_qp src_qn
.endc
.end
