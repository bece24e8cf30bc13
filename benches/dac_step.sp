* dac_step: trim code steps into if_amp, error at the next decision
* ----------------------------------------------------------------------------
* The logic drivers step the code from 31 to 32 at 10 ns (every bit flips)
* and from 32 to 48 at 20 ns (16 codes, the largest step of a search after
* its first trial), as the SAR does at a falling CLK edge. The comparator
* samples 2 ns after each step, so the error of its filtered input then,
* against the value 8 ns after the step, is the settling error of a
* decision. LO held static, comparator clock low.
* ----------------------------------------------------------------------------

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF 100u

XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias
XGM   RFP RFN VBRF QEP QEN 0 rf_gm
XQUAD LOP LON VLO QEP QEN XP XN 0 lo_quad
XCLP  XP XN VLO 0 quad_clamp
XAMP  XP XN OUTP OUTN OUTP OUTN VBT VBP VCC 0 if_amp
XDAC  D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5 HALF XP XN VBDAC 0 trim_dac
XIF   T0 T1 T2 T3 T4 T5 LOW D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5
+     HALF VDDL 0 logic_if
XCMP  OUTP OUTN LOW READY ZERO VCC VDDL 0 comparator
RLOAD OUTP OUTN 500
VLOD  LOP LON dc 0.3
RRF   RFP RFN 100
CWXP  XP 0 10f
CWXN  XN 0 10f

* Code 31, 32, 48, 75 ps edges
VLOW  LOW 0 0
VT0   T0 0 pwl(0 {vdd_logic} 10n {vdd_logic} 10.075n 0)
VT1   T1 0 pwl(0 {vdd_logic} 10n {vdd_logic} 10.075n 0)
VT2   T2 0 pwl(0 {vdd_logic} 10n {vdd_logic} 10.075n 0)
VT3   T3 0 pwl(0 {vdd_logic} 10n {vdd_logic} 10.075n 0)
VT4   T4 0 pwl(0 {vdd_logic} 10n {vdd_logic} 10.075n 0 20n 0 20.075n {vdd_logic})
VT5   T5 0 pwl(0 0 10n 0 10.075n {vdd_logic})

.options method=gear reltol=1e-4
.control
set noaskquit
tran 2p 30n 0 10p
let sampled = v(xcmp.inpf) - v(xcmp.innf)
meas tran before find sampled at = 9.9n
meas tran decision_1 find sampled at = 12n
meas tran final_1 find sampled at = 18n
meas tran decision_2 find sampled at = 22n
meas tran final_2 find sampled at = 28n
let lsb_step_mv = 1e3 * (final_1 - before)
let msb_step_mv = 1e3 * (final_2 - final_1)
let error_1 = abs(decision_1 - final_1)
let error_2 = abs(decision_2 - final_2)
let error_mv = 1e3 * max(error_1, error_2)
echo "lsb_step_mv = $&lsb_step_mv"
echo "msb_step_mv = $&msb_step_mv"
echo "error_mv = $&error_mv"
.endc
.end
