Odel modulator, single sideband at the 100 ohm load
.include spice/odel.spice
.include trim/frozen.spice
.param supply_start = {vdd} bb_peak = 0.15
.include benches/stimulus.spice

XDUT VDD 0 BB_IP BB_IN BB_QP BB_QN LO_P LO_N IBIAS EN TRIM0 TRIM1 TRIM2 RF_P RF_N odel
RLOAD RF_P RF_N 100

* divider start state, master latch output high
.ic v(xdut.xlo.xdiv.m_p)={vdd} v(xdut.xlo.xdiv.m_n)={vdd - 0.4}

.save v(RF_P) v(RF_N) v(VDD) i(VSUP)
+ v(xdut.lo2_p) v(xdut.lo2_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
+ v(xdut.xrf.out_p) v(xdut.xrf.xcore.ta_i) v(xdut.xrf.xcore.cs_i) v(xdut.xrf.src_ip)

* stack headroom, quarter I, schematic probes
.save @m.xdut.xrf.xcore.xmgm_i.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrf.xcore.xmgm_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xrf.xcore.xmgm_i.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xrf.xcore.xma_i.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrf.xcore.xma_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xrf.xcore.xma_i.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xrf.xcore.xmb_i.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrf.xcore.xmb_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xrf.xcore.xmb_i.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xrf.xcore.xt1_i.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrf.xcore.xt1_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xrf.xcore.xt1_i.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xrf.xcore.xt2_i.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrf.xcore.xt2_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xrf.xcore.xt2_i.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xrf.xcore.xt3_i.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrf.xcore.xt3_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xrf.xcore.xt3_i.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xrf.xcore.xt4_i.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrf.xcore.xt4_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xrf.xcore.xt4_i.msky130_fd_pr__nfet_01v8_lvt[id]

.option method=gear
.control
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
let id = @m.xdut.xrf.xcore.xmgm_i.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = @m.xdut.xrf.xcore.xmgm_i.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrf.xcore.xmgm_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
let m_xmgm_i = vecmin(margin)
let id = @m.xdut.xrf.xcore.xma_i.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = @m.xdut.xrf.xcore.xma_i.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrf.xcore.xma_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
let m_xma_i = vecmin(margin)
let id = @m.xdut.xrf.xcore.xmb_i.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = @m.xdut.xrf.xcore.xmb_i.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrf.xcore.xmb_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
let m_xmb_i = vecmin(margin)
let id = @m.xdut.xrf.xcore.xt1_i.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = @m.xdut.xrf.xcore.xt1_i.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrf.xcore.xt1_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
let m_xt1_i = vecmin(margin)
let id = @m.xdut.xrf.xcore.xt2_i.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = @m.xdut.xrf.xcore.xt2_i.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrf.xcore.xt2_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
let m_xt2_i = vecmin(margin)
let id = @m.xdut.xrf.xcore.xt3_i.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = @m.xdut.xrf.xcore.xt3_i.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrf.xcore.xt3_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
let m_xt3_i = vecmin(margin)
let id = @m.xdut.xrf.xcore.xt4_i.msky130_fd_pr__nfet_01v8_lvt[id]
let margin = @m.xdut.xrf.xcore.xt4_i.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrf.xcore.xt4_i.msky130_fd_pr__nfet_01v8_lvt[vdsat] + 10 * (id lt 0.2 * vecmax(id))
let m_xt4_i = vecmin(margin)
let headroom = m_xmgm_i
if m_xma_i < headroom
 let headroom = m_xma_i
end
if m_xmb_i < headroom
 let headroom = m_xmb_i
end
if m_xt1_i < headroom
 let headroom = m_xt1_i
end
if m_xt2_i < headroom
 let headroom = m_xt2_i
end
if m_xt3_i < headroom
 let headroom = m_xt3_i
end
if m_xt4_i < headroom
 let headroom = m_xt4_i
end
echo "stack xmgm_i margin $&m_xmgm_i V"
echo "stack xma_i margin $&m_xma_i V"
echo "stack xmb_i margin $&m_xmb_i V"
echo "stack xt1_i margin $&m_xt1_i V"
echo "stack xt2_i margin $&m_xt2_i V"
echo "stack xt3_i margin $&m_xt3_i V"
echo "stack xt4_i margin $&m_xt4_i V"
let lo_out_p = vecmin(v(xdut.xrf.out_p))
let hi_out_p = vecmax(v(xdut.xrf.out_p))
echo "node out_p from $&lo_out_p to $&hi_out_p V"
let lo_ta_i = vecmin(v(xdut.xrf.xcore.ta_i))
let hi_ta_i = vecmax(v(xdut.xrf.xcore.ta_i))
echo "node ta_i from $&lo_ta_i to $&hi_ta_i V"
let lo_cs_i = vecmin(v(xdut.xrf.xcore.cs_i))
let hi_cs_i = vecmax(v(xdut.xrf.xcore.cs_i))
echo "node cs_i from $&lo_cs_i to $&hi_cs_i V"
let lo_src_ip = vecmin(v(xdut.xrf.src_ip))
let hi_src_ip = vecmax(v(xdut.xrf.src_ip))
echo "node src_ip from $&lo_src_ip to $&hi_src_ip V"
let lo_lo2_p = vecmin(v(xdut.lo2_p))
let hi_lo2_p = vecmax(v(xdut.lo2_p))
echo "node lo2_p from $&lo_lo2_p to $&hi_lo2_p V"
let lo_loi_p = vecmin(v(xdut.loi_p))
let hi_loi_p = vecmax(v(xdut.loi_p))
echo "node loi_p from $&lo_loi_p to $&hi_loi_p V"
let headroom_mv = 1000 * headroom
echo "headroom_mv = $&headroom_mv"
linearize vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n
set wr_singlescale
set wr_vecnames
wrdata modulator.dat vload vsup isup lo2_p lo2_n loi_p loi_n loq_p loq_n
.endc
.end
