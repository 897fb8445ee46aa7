odel lo chain bench: lobuf and div2 on a stand-in commutator load

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/odel_bias.spice
.include ../spice/odel_lobuf.spice
.include ../spice/odel_div2.spice

.param supply=1.8
.param code=3
.param period=546.3287p
.temp 27
.option klu

* supplies and bias
VDD VDD 0 {supply}
VLO VDD VDD_LO 0
IBIAS VDD IBIAS 50u
VEN EN 0 {supply}

* master lo, each side through 50 ohm, starting on its rising crossing
VLOP LO_SRC_P 0 PWL(0 0 50p 0.3 {period/2-50p} 0.3 {period/2+50p} -0.3 {period-50p} -0.3 {period} 0) r=0
VLON LO_SRC_N 0 PWL(0 0 50p -0.3 {period/2-50p} -0.3 {period/2+50p} 0.3 {period-50p} 0.3 {period} 0) r=0
RLOP LO_SRC_P LO_P 50
RLON LO_SRC_N LO_N 50

* trim code
VT0 TRIM0 0 {supply*(code-2*floor(code/2))}
VT1 TRIM1 0 {supply*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2 0 {supply*floor(code/4)}

XBIAS VDD 0 IBIAS EN VBN VB_LO2 odel_bias
XLO VDD_LO 0 LO_P LO_N VBN VB_LO2 CK_P CK_N LO2_P LO2_N odel_lobuf
XDIV VDD_LO 0 CK_P CK_N VBN TRIM0 TRIM1 TRIM2 LOI_P LOI_N LOQ_P LOQ_N odel_div2

* stand-in commutator load, four switch gates and wire on each net
.subckt gate_load NET VDD SRC
XM1 VDD NET S1 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XM2 VDD NET S2 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XM3 VDD NET S3 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XM4 VDD NET S4 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
R1 S1 SRC 1k
R2 S2 SRC 1k
R3 S3 SRC 1k
R4 S4 SRC 1k
CWIRE NET 0 50f $ wire load
.ends gate_load

VTOP TOP_SRC 0 1.0
VMID MID_SRC 0 0.75
XLDIP LOI_P VDD TOP_SRC gate_load
XLDIN LOI_N VDD TOP_SRC gate_load
XLDQP LOQ_P VDD TOP_SRC gate_load
XLDQN LOQ_N VDD TOP_SRC gate_load
XLD2P LO2_P VDD MID_SRC gate_load
XLD2N LO2_N VDD MID_SRC gate_load

* divider start state
.ic v(xdiv.m_p)={supply} v(xdiv.m_n)={supply-0.45}

.save v(lo2_p) v(lo2_n) v(loi_p) v(loi_n) v(loq_p) v(loq_n) i(vlo)

.control
set num_threads=1
tran 1p 95n 0 8p

let lo2d = v(lo2_p) - v(lo2_n)
let loid = v(loi_p) - v(loi_n)
let loqd = v(loq_p) - v(loq_n)
let count = 32

* lo2 period and duty cycle
meas tran lo2_first when lo2d=0 rise=1 td=26n
meas tran lo2_last when lo2d=0 rise=$&count td=26n
let lo2_period = (lo2_last - lo2_first)/(count - 1)

* top-gate crossings against the lo2 crossings
let k = 1
let high_sum = 0
let td_i_sum = 0
let td_q_sum = 0
let td_i_min = 1
let td_i_max = -1
let td_q_min = 1
let td_q_max = -1
while k <= count
  meas tran tr when lo2d=0 rise=$&k td=26n
  meas tran tf when lo2d=0 fall=1 from=$&tr
  let high_sum = high_sum + tf - tr
  let search_i = tf - lo2_period/4
  let search_q = tr - lo2_period/4
  meas tran ti when loid=0 cross=1 from=$&search_i
  meas tran tq when loqd=0 cross=1 from=$&search_q
  let td_i = ti - tf
  let td_q = tq - tr
  let td_i_sum = td_i_sum + td_i
  let td_q_sum = td_q_sum + td_q
  if td_i < td_i_min
    let td_i_min = td_i
  end
  if td_i > td_i_max
    let td_i_max = td_i
  end
  if td_q < td_q_min
    let td_q_min = td_q
  end
  if td_q > td_q_max
    let td_q_max = td_q
  end
  let k = k + 1
end
let lo2_duty = 100*high_sum/count/lo2_period
let td_i_avg = td_i_sum/count
let td_q_avg = td_q_sum/count
let margin_i = td_i_min
if lo2_period*(1 - lo2_duty/100) - td_i_max < margin_i
  let margin_i = lo2_period*(1 - lo2_duty/100) - td_i_max
end
let margin_q = td_q_min
if lo2_period*lo2_duty/100 - td_q_max < margin_q
  let margin_q = lo2_period*lo2_duty/100 - td_q_max
end

* swings
meas tran lo2_max max lo2d from=26n to=95n
meas tran lo2_min min lo2d from=26n to=95n
meas tran loi_max max loid from=26n to=95n
meas tran loi_min min loid from=26n to=95n
meas tran loq_max max loqd from=26n to=95n
meas tran loq_min min loqd from=26n to=95n
meas tran lo2_p_max max v(lo2_p) from=26n to=95n
meas tran lo2_p_min min v(lo2_p) from=26n to=95n
meas tran loi_p_max max v(loi_p) from=26n to=95n
meas tran loi_p_min min v(loi_p) from=26n to=95n
meas tran loq_p_max max v(loq_p) from=26n to=95n
meas tran loq_p_min min v(loq_p) from=26n to=95n
let lo2_swing = (lo2_p_max - lo2_p_min)/2
let loi_swing = (loi_p_max - loi_p_min)/2
let loq_swing = (loq_p_max - loq_p_min)/2

* differential 20-80 % edges, each around one crossing
let lo2_20 = lo2_min + 0.2*(lo2_max - lo2_min)
let lo2_80 = lo2_min + 0.8*(lo2_max - lo2_min)
let loi_20 = loi_min + 0.2*(loi_max - loi_min)
let loi_80 = loi_min + 0.8*(loi_max - loi_min)
let loq_20 = loq_min + 0.2*(loq_max - loq_min)
let loq_80 = loq_min + 0.8*(loq_max - loq_min)
meas tran t_lo2_rise when lo2d=0 rise=2 td=26n
meas tran t_lo2_fall when lo2d=0 fall=2 td=26n
meas tran t_loi_rise when loid=0 rise=2 td=26n
meas tran t_loi_fall when loid=0 fall=2 td=26n
meas tran t_loq_rise when loqd=0 rise=2 td=26n
meas tran t_loq_fall when loqd=0 fall=2 td=26n
let w_lo2_rise = t_lo2_rise - 100p
let w_lo2_fall = t_lo2_fall - 100p
let w_loi_rise = t_loi_rise - 100p
let w_loi_fall = t_loi_fall - 100p
let w_loq_rise = t_loq_rise - 100p
let w_loq_fall = t_loq_fall - 100p
meas tran lo2_rise_edge trig lo2d val=$&lo2_20 rise=1 td=$&w_lo2_rise targ lo2d val=$&lo2_80 rise=1 td=$&w_lo2_rise
meas tran lo2_fall_edge trig lo2d val=$&lo2_80 fall=1 td=$&w_lo2_fall targ lo2d val=$&lo2_20 fall=1 td=$&w_lo2_fall
meas tran loi_rise_edge trig loid val=$&loi_20 rise=1 td=$&w_loi_rise targ loid val=$&loi_80 rise=1 td=$&w_loi_rise
meas tran loi_fall_edge trig loid val=$&loi_80 fall=1 td=$&w_loi_fall targ loid val=$&loi_20 fall=1 td=$&w_loi_fall
meas tran loq_rise_edge trig loqd val=$&loq_20 rise=1 td=$&w_loq_rise targ loqd val=$&loq_80 rise=1 td=$&w_loq_rise
meas tran loq_fall_edge trig loqd val=$&loq_80 fall=1 td=$&w_loq_fall targ loqd val=$&loq_20 fall=1 td=$&w_loq_fall

* quadrature: the q crossing follows the i crossing by half a master-lo period
meas tran t_i_first when loid=0 cross=1 td=26n
meas tran t_q_next when loqd=0 cross=1 from=$&t_i_first
let iq_spacing = t_q_next - t_i_first

* supply current of lobuf and div2 over 128 master-lo periods
meas tran idd avg i(vlo) from=25n to=94.9321n
let supply_current = idd

echo "figures"
print lo2_period lo2_duty
print td_i_avg td_i_min td_i_max td_q_avg td_q_min td_q_max margin_i margin_q iq_spacing
print lo2_rise_edge lo2_fall_edge loi_rise_edge loi_fall_edge loq_rise_edge loq_fall_edge
print lo2_swing loi_swing loq_swing
print supply_current
rusage time
.endc

.end
