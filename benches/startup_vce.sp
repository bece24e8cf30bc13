* startup_vce: highest npn13G2 Vce from the supply ramp, with IREF on time and late
* ----------------------------------------------------------------------------
* The biased core ramps VCC in 20 ns. In the first run IREF ramps with VCC,
* in the second it stays off until 300 ns. Groups as in the headroom
* testbench: 1-8 rf_gm, 9-12 lo_quad, 13-14 if_amp pair, 15-16 followers,
* 17-23 bias, 24-31 rf_gm XQP5-8 and XQN5-8.
* ----------------------------------------------------------------------------

VCC   VCC 0 pwl(0 0 20n {vdd})
VDDL  VDDL 0 pwl(0 0 20n {vdd_logic})
IREF  VCC IREF pwl(0 0 20n 100u)

XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias
XGM   RFP RFN VBRF QEP QEN 0 rf_gm
XQUAD LOP LON VLO QEP QEN XP XN 0 lo_quad
XAMP  XP XN OUTP OUTN OUTP OUTN VBT VBP VCC 0 if_amp
XDAC  0 0 0 0 0 VDDL VDDL VDDL VDDL VDDL VDDL 0 0 XP XN VBDAC 0 trim_dac   ; code 32
RLOAD OUTP OUTN 500
CRP   RFP 0 10p
CRN   RFN 0 10p
CLP   LOP 0 10p
CLN   LON 0 10p

.options method=gear reltol=1e-3
.control
set noaskquit
tran 0.2n 600n 0 0.2n
let vce1 = v(qep) - v(xgm.ep1)
let vce2 = v(qep) - v(xgm.ep2)
let vce3 = v(qep) - v(xgm.ep3)
let vce4 = v(qep) - v(xgm.ep4)
let vce5 = v(qen) - v(xgm.en1)
let vce6 = v(qen) - v(xgm.en2)
let vce7 = v(qen) - v(xgm.en3)
let vce8 = v(qen) - v(xgm.en4)
let vce9 = v(xp) - v(qep)
let vce10 = v(xp) - v(qen)
let vce11 = v(xn) - v(qep)
let vce12 = v(xn) - v(qen)
let vce13 = v(xamp.cn) - v(xamp.tail)
let vce14 = v(xamp.cp) - v(xamp.tail)
let vce15 = v(xamp.fc) - v(outn)
let vce16 = v(xamp.fc) - v(outp)
let vce17 = v(iref) - v(xbias.n1)
let vce18 = v(xbias.n1) - v(xbias.nr)
let vce19 = v(xbias.vbc) - v(vbrf)
let vce20 = v(vbrf) - v(xbias.esv)
let vce21 = v(xbias.mc1) - v(xbias.em1)
let vce22 = v(xbias.rc) - v(xbias.re)
let vce23 = v(vcc) - v(xbias.vbc)
let vce24 = v(qep) - v(xgm.ep5)
let vce25 = v(qep) - v(xgm.ep6)
let vce26 = v(qep) - v(xgm.ep7)
let vce27 = v(qep) - v(xgm.ep8)
let vce28 = v(qen) - v(xgm.en5)
let vce29 = v(qen) - v(xgm.en6)
let vce30 = v(qen) - v(xgm.en7)
let vce31 = v(qen) - v(xgm.en8)
let worst = 0
let group = 1
while group <= 31
  let peak = vecmax(vce$&group)
  if peak > worst
    let worst = peak
    let worst_group = group
  end
  let group = group + 1
end
set ramp_worst = "$&worst"
set ramp_group = "$&worst_group"

alter @iref[pwl] = [ 0 0 300n 0 320n 100u ]
tran 0.2n 600n 0 0.2n
let vce1 = v(qep) - v(xgm.ep1)
let vce2 = v(qep) - v(xgm.ep2)
let vce3 = v(qep) - v(xgm.ep3)
let vce4 = v(qep) - v(xgm.ep4)
let vce5 = v(qen) - v(xgm.en1)
let vce6 = v(qen) - v(xgm.en2)
let vce7 = v(qen) - v(xgm.en3)
let vce8 = v(qen) - v(xgm.en4)
let vce9 = v(xp) - v(qep)
let vce10 = v(xp) - v(qen)
let vce11 = v(xn) - v(qep)
let vce12 = v(xn) - v(qen)
let vce13 = v(xamp.cn) - v(xamp.tail)
let vce14 = v(xamp.cp) - v(xamp.tail)
let vce15 = v(xamp.fc) - v(outn)
let vce16 = v(xamp.fc) - v(outp)
let vce17 = v(iref) - v(xbias.n1)
let vce18 = v(xbias.n1) - v(xbias.nr)
let vce19 = v(xbias.vbc) - v(vbrf)
let vce20 = v(vbrf) - v(xbias.esv)
let vce21 = v(xbias.mc1) - v(xbias.em1)
let vce22 = v(xbias.rc) - v(xbias.re)
let vce23 = v(vcc) - v(xbias.vbc)
let vce24 = v(qep) - v(xgm.ep5)
let vce25 = v(qep) - v(xgm.ep6)
let vce26 = v(qep) - v(xgm.ep7)
let vce27 = v(qep) - v(xgm.ep8)
let vce28 = v(qen) - v(xgm.en5)
let vce29 = v(qen) - v(xgm.en6)
let vce30 = v(qen) - v(xgm.en7)
let vce31 = v(qen) - v(xgm.en8)
let worst = 0
let group = 1
while group <= 31
  let peak = vecmax(vce$&group)
  if peak > worst
    let worst = peak
    let worst_group = group
  end
  let group = group + 1
end
echo "vce_ramp_v = $ramp_worst"
echo "vce_ramp_group = $ramp_group"
echo "vce_late_iref_v = $&worst"
echo "vce_late_iref_group = $&worst_group"
.endc
.end
