* dac_step: trim code steps into if_amp, error at the next decision
* ----------------------------------------------------------------------------
* The logic drivers step the code from 31 to 32 at 10 ns (every bit flips)
* and from 32 to 48 at 20 ns (16 codes, the largest step of a search after
* its first trial) with the comparator clock low, and the error of the
* filtered input 2 ns after each step, against the value 8 ns after it, is
* read. A second run clocks the comparator as the SAR does: the code steps
* by 16 codes 1.5 ns before a rising clock edge, and the error is read
* 2 ns after the step, when the latch's reset is released at slow_cold,
* against the same clock phase once the code has settled. The codes of the
* second run (0 and 16) keep every decision a one, so that the comparator's
* memory of its last decision stays out of the figure. LO held static.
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
XCMP  OUTP OUTN CKIN READY ZERO VCC VDDL 0 comparator
RLOAD OUTP OUTN 500
VLOD  LOP LON dc 0.3
RRF   RFP RFN 100
CWXP  XP 0 10f
CWXN  XN 0 10f

* Comparator clock, through the X1 gate and wire that drive it in the macro
.param clocked = 0
VCK   CKS 0 pulse(0 {vdd_logic*clocked} 0.5n 50p 50p 1.95n 4n)
RCK   CKS CKIN 1k
CCK   CKIN 0 10f
CRDY  READY 0 70f
CZRO  ZERO 0 70f

* Code 31, 32, 48 with the clock low; 16, 0, 16 clocked; 75 ps edges
.param lower = {vdd_logic*(1 - clocked)}
.param t_down = {10n + 1n*clocked}
.param t_up = {20n + 11n*clocked}
VLOW  LOW 0 0
VT0   T0 0 pwl(0 {lower} 10n {lower} 10.075n 0)
VT1   T1 0 pwl(0 {lower} 10n {lower} 10.075n 0)
VT2   T2 0 pwl(0 {lower} 10n {lower} 10.075n 0)
VT3   T3 0 pwl(0 {lower} 10n {lower} 10.075n 0)
VT4   T4 0 pwl(0 {vdd_logic} {t_down} {vdd_logic} {t_down+75p} 0 {t_up} 0 {t_up+75p} {vdd_logic})
VT5   T5 0 pwl(0 0 10n 0 10.075n {lower})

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
set msb_value = $&msb_step_mv

* ---- Clocked
* Steps at 11 and 31 ns, clock edges at 12.5 and 32.5 ns, read at 13 and
* 33 ns against 29 and 45 ns. The run fails if ZERO rises, if the clock
* edges or the steps are not the ones meant.
alterparam clocked = 1
reset
tran 2p 46n 0 10p
let half_logic = v(vddl)[0]/2
let sampled = v(xcmp.inpf) - v(xcmp.innf)
meas tran clocked_down find sampled at = 13n
meas tran clocked_low find sampled at = 29n
meas tran clocked_up find sampled at = 33n
meas tran clocked_high find sampled at = 45n
meas tran edge_down when v(ckin)=$&half_logic rise=4
meas tran edge_up when v(ckin)=$&half_logic rise=9
meas tran zero_peak max v(zero) from=5n to=46n
meas tran ready_peak max v(ready) from=12n to=15n
let clocked_step_mv = 1e3 * (clocked_low - clocked_high)
if (abs(edge_down - 12.53e-9) > 0.1e-9) | (abs(edge_up - 32.53e-9) > 0.1e-9)
  echo "Error: the clock edges after the steps came at $&edge_down and $&edge_up, not 1.5 ns after them"
end
if (zero_peak > v(vddl)[0]/2) | (ready_peak < v(vddl)[0]/2)
  echo "Error: the clocked run took a zero or no decision"
end
if abs(clocked_step_mv + $msb_value) > 0.35*abs($msb_value)
  echo "Error: the clocked step of $&clocked_step_mv mV is not the 16 codes meant"
end
let clocked_error_mv = 1e3 * max(abs(clocked_down - clocked_low), abs(clocked_up - clocked_high))
echo "clocked_step_mv = $&clocked_step_mv"
echo "clocked_error_mv = $&clocked_error_mv"

* Preamplifier output
* The latch sees the preamplifier's output, one pole later. Its error is
* read when the latch's reset is released in this run, which at tt and
* fast_hot comes before 13 and 33 ns, and is referred to the input by the
* step's own gain. It is logged for reference.
let amplified = v(xcmp.pap) - v(xcmp.pam)
let release_level = v(vcc)[0]/2
meas tran release_down when v(xcmp.clkh)=$&release_level rise=1 td=12.4n
meas tran release_low when v(xcmp.clkh)=$&release_level rise=1 td=28.4n
meas tran release_up when v(xcmp.clkh)=$&release_level rise=1 td=32.4n
meas tran release_high when v(xcmp.clkh)=$&release_level rise=1 td=44.4n
meas tran amplified_down find amplified at = $&release_down
meas tran amplified_low find amplified at = $&release_low
meas tran amplified_up find amplified at = $&release_up
meas tran amplified_high find amplified at = $&release_high
let step_gain = (amplified_low - amplified_high)/(clocked_low - clocked_high)
let amplified_error = max(abs(amplified_down - amplified_low), abs(amplified_up - amplified_high))
let preamp_error_mv = 1e3 * amplified_error/abs(step_gain)
echo "step_gain = $&step_gain"
echo "preamp_error_mv = $&preamp_error_mv"
.endc
.end
