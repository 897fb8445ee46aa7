Odel modulator, single sideband at the 100 ohm load
.include spice/odel.spice
.include trim/frozen.spice
.param supply_start = {vdd} bb_peak = 0.15
.include benches/stimulus.spice

XDUT VDD 0 BB_IP BB_IN BB_QP BB_QN LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 RF_P RF_N odel
RLOAD RF_P RF_N 100

* divider start state, master latch output high
.ic v(xdut.xlo.xdiv.m_p)={vdd} v(xdut.xlo.xdiv.m_n)={vdd - 0.4}

* stack headroom on shadow devices
* Each shadow sees its core device's terminal voltages through unity-gain sources
* and loads nothing, so its BSIM saturation voltage is that of the core device on
* the schematic and on the extracted core alike. Sizes follow odel_core.
* The @m probes below name only these shadows, never a device inside odel_core,
* whose devices extraction renumbers.
.subckt shadow D G S w=1 l=0.15 nf=1
ED DS 0 D 0 1
EG GS 0 G 0 1
ES SS 0 S 0 1
XM DS GS SS 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf}
.ends shadow
XSH_GM_I xdut.xrf.xcore.cs_i xdut.xrf.gate_ip xdut.xrf.src_ip shadow w=120 l=0.25 nf=24
XSH_MA_I xdut.xrf.xcore.ta_i xdut.lo2_p xdut.xrf.xcore.cs_i shadow w=30 l=0.15 nf=6
XSH_MB_I xdut.xrf.xcore.tb_i xdut.lo2_n xdut.xrf.xcore.cs_i shadow w=30 l=0.15 nf=6
XSH_T1_I xdut.xrf.out_p xdut.loi_p xdut.xrf.xcore.ta_i shadow w=30 l=0.15 nf=6
XSH_T2_I xdut.xrf.out_n xdut.loi_n xdut.xrf.xcore.ta_i shadow w=30 l=0.15 nf=6
XSH_T3_I xdut.xrf.out_p xdut.loq_p xdut.xrf.xcore.tb_i shadow w=30 l=0.15 nf=6
XSH_T4_I xdut.xrf.out_n xdut.loq_n xdut.xrf.xcore.tb_i shadow w=30 l=0.15 nf=6
XSH_GM_IB xdut.xrf.xcore.cs_ib xdut.xrf.gate_in xdut.xrf.src_in shadow w=120 l=0.25 nf=24
XSH_MA_IB xdut.xrf.xcore.ta_ib xdut.lo2_p xdut.xrf.xcore.cs_ib shadow w=30 l=0.15 nf=6
XSH_MB_IB xdut.xrf.xcore.tb_ib xdut.lo2_n xdut.xrf.xcore.cs_ib shadow w=30 l=0.15 nf=6
XSH_T1_IB xdut.xrf.out_n xdut.loi_p xdut.xrf.xcore.ta_ib shadow w=30 l=0.15 nf=6
XSH_T2_IB xdut.xrf.out_p xdut.loi_n xdut.xrf.xcore.ta_ib shadow w=30 l=0.15 nf=6
XSH_T3_IB xdut.xrf.out_n xdut.loq_p xdut.xrf.xcore.tb_ib shadow w=30 l=0.15 nf=6
XSH_T4_IB xdut.xrf.out_p xdut.loq_n xdut.xrf.xcore.tb_ib shadow w=30 l=0.15 nf=6
XSH_GM_Q xdut.xrf.xcore.cs_q xdut.xrf.gate_qp xdut.xrf.src_qp shadow w=120 l=0.25 nf=24
XSH_MA_Q xdut.xrf.xcore.ta_q xdut.lo2_p xdut.xrf.xcore.cs_q shadow w=30 l=0.15 nf=6
XSH_MB_Q xdut.xrf.xcore.tb_q xdut.lo2_n xdut.xrf.xcore.cs_q shadow w=30 l=0.15 nf=6
XSH_T1_Q xdut.xrf.out_p xdut.loi_p xdut.xrf.xcore.ta_q shadow w=30 l=0.15 nf=6
XSH_T2_Q xdut.xrf.out_n xdut.loi_n xdut.xrf.xcore.ta_q shadow w=30 l=0.15 nf=6
XSH_T3_Q xdut.xrf.out_n xdut.loq_p xdut.xrf.xcore.tb_q shadow w=30 l=0.15 nf=6
XSH_T4_Q xdut.xrf.out_p xdut.loq_n xdut.xrf.xcore.tb_q shadow w=30 l=0.15 nf=6
XSH_GM_QB xdut.xrf.xcore.cs_qb xdut.xrf.gate_qn xdut.xrf.src_qn shadow w=120 l=0.25 nf=24
XSH_MA_QB xdut.xrf.xcore.ta_qb xdut.lo2_p xdut.xrf.xcore.cs_qb shadow w=30 l=0.15 nf=6
XSH_MB_QB xdut.xrf.xcore.tb_qb xdut.lo2_n xdut.xrf.xcore.cs_qb shadow w=30 l=0.15 nf=6
XSH_T1_QB xdut.xrf.out_n xdut.loi_p xdut.xrf.xcore.ta_qb shadow w=30 l=0.15 nf=6
XSH_T2_QB xdut.xrf.out_p xdut.loi_n xdut.xrf.xcore.ta_qb shadow w=30 l=0.15 nf=6
XSH_T3_QB xdut.xrf.out_p xdut.loq_p xdut.xrf.xcore.tb_qb shadow w=30 l=0.15 nf=6
XSH_T4_QB xdut.xrf.out_n xdut.loq_n xdut.xrf.xcore.tb_qb shadow w=30 l=0.15 nf=6

.save v(RF_P) v(RF_N) v(VDD) i(VSUP)
+ v(xdut.lo2_p) v(xdut.lo2_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)

.option method=gear
.control
foreach device gm_i ma_i mb_i t1_i t2_i t3_i t4_i gm_ib ma_ib mb_ib t1_ib t2_ib t3_ib t4_ib gm_q ma_q mb_q t1_q t2_q t3_q t4_q gm_qb ma_qb mb_qb t1_qb t2_qb t3_qb t4_qb
 save @m.xsh_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsh_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsh_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[id]
end
tran 2p 94.9301n 25n 10p
let vload = v(rf_p) - v(rf_n)
let vsup = v(vdd)
let isup = -i(vsup)
let lo2_p = v(xdut.lo2_p)
let lo2_n = v(xdut.lo2_n)
let loi_p = v(xdut.loi_p)
let loi_n = v(xdut.loi_n)
let loq_p = v(xdut.loq_p)
let loq_n = v(xdut.loq_n)
* margin of each device while it carries more than a fifth of its peak current
let headroom = 10
foreach device gm_i ma_i mb_i t1_i t2_i t3_i t4_i gm_ib ma_ib mb_ib t1_ib t2_ib t3_ib t4_ib gm_q ma_q mb_q t1_q t2_q t3_q t4_q gm_qb ma_qb mb_qb t1_qb t2_qb t3_qb t4_qb
 let id = @m.xsh_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[id]
 let margin = @m.xsh_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xsh_{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
 let worst = vecmin(margin)
 echo "stack $device margin $&worst V"
 if worst < headroom
  let headroom = worst
 end
end
let headroom_mv = 1000 * headroom
echo "headroom_mv = $&headroom_mv"
linearize vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n
set wr_singlescale
set wr_vecnames
wrdata modulator.dat vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n
.endc
.end
