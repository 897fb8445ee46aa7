Odel transconductor loop stability
.include spice/odel_opamp.spice
.include spice/odel_core.spice
.include spice/odel_bias.spice
.include spice/odel_tank.spice

.param vdd=1.8

* supply and bias
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
IBIAS VDD IBIAS 50u
XBIAS VDD 0 IBIAS EN VBN VB_LO2 VB_TOP VB_RST ENB odel_bias

* static lo levels, LO2_P and the P top gates high
VLO2P LO2_P 0 {vdd}
VLO2N LO2_N 0 {vdd-0.45}
VLOIP LOI_P 0 {vdd+0.35}
VLOIN LOI_N 0 {vdd-0.35}
VLOQP LOQ_P 0 {vdd+0.35}
VLOQN LOQ_N 0 {vdd-0.35}
VRSTA RST_A 0 {vdd-0.5}
VRSTB RST_B 0 {vdd+0.45}

* tank and load
XTANK VDD OUT_P OUT_N RF_P RF_N 0 odel_tank
RLOAD RF_P RF_N 100

* baseband at common mode through 50 ohm
VBBI BBS_I 0 0.3
RBBI BBS_I BB_I 50
VBBIB BBS_IB 0 0.3
RBBIB BBS_IB BB_IB 50
VBBQ BBS_Q 0 0.3
RBBQ BBS_Q BB_Q 50
VBBQB BBS_QB 0 0.3
RBBQB BBS_QB BB_QB 50

* op-amps, each loop broken between its output and the gm gate
XOPAMP_I VDD 0 BB_I SRC_I OPOUT_I VBN ENB odel_opamp
VPROBE_I GATE_I OPOUT_I dc 0 ac 0
IPROBE_I 0 GATE_I dc 0 ac 0
XOPAMP_IB VDD 0 BB_IB SRC_IB OPOUT_IB VBN ENB odel_opamp
VPROBE_IB GATE_IB OPOUT_IB dc 0 ac 0
IPROBE_IB 0 GATE_IB dc 0 ac 0
XOPAMP_Q VDD 0 BB_Q SRC_Q OPOUT_Q VBN ENB odel_opamp
VPROBE_Q GATE_Q OPOUT_Q dc 0 ac 0
IPROBE_Q 0 GATE_Q dc 0 ac 0
XOPAMP_QB VDD 0 BB_QB SRC_QB OPOUT_QB VBN ENB odel_opamp
VPROBE_QB GATE_QB OPOUT_QB dc 0 ac 0
IPROBE_QB 0 GATE_QB dc 0 ac 0

XCORE OUT_P OUT_N GATE_I GATE_IB GATE_Q GATE_QB SRC_I SRC_IB SRC_Q SRC_QB
+ LO2_P LO2_N LOI_P LOI_N LOQ_P LOQ_N RST_A RST_B VDD 0 odel_core

.control
set num_threads=1
let worst = 1000
let failed = 0

* Tian's method ("Striving for Small-Signal Stability"), exact with the gate
* load: one run drives the series voltage probe, one the shunt current probe
foreach loop I IB Q QB
  alter vprobe_$loop acmag = 1
  alter iprobe_$loop acmag = 0
  ac dec 40 100 20g
  let va = v(gate_$loop)
  let ia = i(vprobe_$loop)
  set first = "$curplot"

  alter vprobe_$loop acmag = 0
  alter iprobe_$loop acmag = 1
  ac dec 40 100 20g
  let vb = v(gate_$loop)
  let ib = i(vprobe_$loop)
  alter iprobe_$loop acmag = 0
  let t = -1/(1-1/(2*({$first}.ia*vb-{$first}.va*ib)+{$first}.va+ib))

  let gain = db(t)
  let phase = cph(t)*180/pi
  let logf = log10(real(frequency))
  let points = length(t)
  let dcgain = gain[0]
  let dcphase = phase[0]

  * every downward unity crossing, interpolated in log frequency
  let crossings = 0
  let pm = 1000
  let g43 = 0
  let k = 0
  while k < points - 1
    if gain[k] >= 0
      if gain[k+1] < 0
        let share = gain[k]/(gain[k]-gain[k+1])
        let ugf = 10^(logf[k]+share*(logf[k+1]-logf[k]))
        let margin = 180+phase[k]+share*(phase[k+1]-phase[k])
        if margin < pm
          let pm = margin
        end
        let crossings = crossings + 1
      end
    end
    if logf[k] <= log10(43e6)
      if logf[k+1] > log10(43e6)
        let share = (log10(43e6)-logf[k])/(logf[k+1]-logf[k])
        let g43 = gain[k]+share*(gain[k+1]-gain[k])
      end
    end
    let k = k + 1
  end

  if abs(dcphase) > 30
    echo "Error: loop $loop is not negative feedback at 100 Hz, phase $&dcphase deg"
    let failed = 1
  else
    if crossings = 0
      echo "Error: loop $loop has no unity-gain crossing, loop gain $&dcgain dB at 100 Hz"
      let failed = 1
    else
      let ugf_mhz = ugf/1e6
      echo "loop $loop pm $&pm deg ugf $&ugf_mhz MHz gain $&g43 dB at 43 MHz crossings $&crossings"
      if pm < worst
        let worst = pm
      end
    end
  end
end

if failed = 0
  echo "phase_margin_deg = $&worst"
end
.endc

.end
