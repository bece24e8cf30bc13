* model_if_amp: output stage transimpedance and the trim step
* ----------------------------------------------------------------------------
* The model's transimpedance term and its offset terms. The quad is replaced
* by the DC collector currents that model_front finds (iquad_p, iquad_n) and
* a differential AC current drawn from X. X carries the DAC, the clamp and
* the wire loads of the macro, and the output drives the IF access line,
* the next stage's input and the comparator with its clock low. The code is
* set on the driver inputs with the half-unit sink on, as in the macro with
* RST_N low.
* ----------------------------------------------------------------------------

.param iquad_p=3.5m
.param iquad_n=3.5m

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF 100u
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias

* Quad collector currents, 1 A AC differential
IQP   XQP 0 dc {iquad_p} ac 0.5
IQN   XQN 0 dc {iquad_n} ac 0.5 180
VQP   XP XQP 0
VQN   XN XQN 0

XCLP  XP XN VLO 0 quad_clamp
XAMP  XP XN IFPI IFNI IFPI IFNI VBT VBP VCC 0 if_amp
XDAC  D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5 HALF XP XN VBDAC 0 trim_dac
XIF   T0 T1 T2 T3 T4 T5 HIGH D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5
+     HALF VDDL 0 logic_if
XCMP  IFPI IFNI LOW READY ZERO VCC VDDL 0 comparator
XLIP  IFPI IFP 0 access_line length=200 cox=37.2f
XLIN  IFNI IFN 0 access_line length=200 cox=37.2f
RIF   IFP IFN 500
CIFP  IFP 0 0.5p
CIFN  IFN 0 0.5p

* Wire loads as in the macro
CWXP  XP  0 10f
CWXN  XN  0 10f
CWOP  IFPI 0 10f
CWON  IFNI 0 10f

* Code 32
VLOW  LOW 0 0
VHIGH HIGH 0 {vdd_logic}
VT0   T0 0 0
VT1   T1 0 0
VT2   T2 0 0
VT3   T3 0 0
VT4   T4 0 0
VT5   T5 0 {vdd_logic}

.include $ROOT/cells/akamix.spice

.control
set noaskquit
op
let high = v(high)
set logic_high = "$&high"
let x_v = (v(xp) + v(xn)) / 2
let offset_32_mv = 1e3 * (v(ifp) - v(ifn))
let half_v = v(half)
echo "x_v = $&x_v"
echo "offset_32_mv = $&offset_32_mv"
let d0_32 = v(d0)
let d1_32 = v(d1)
let d2_32 = v(d2)
let d3_32 = v(d3)
let d4_32 = v(d4)
let d5_32 = v(d5)
echo "pins_32 = $&d0_32 $&d1_32 $&d2_32 $&d3_32 $&d4_32 $&d5_32"
echo "half_v = $&half_v"

ac lin 10 100meg 1g
let zt = abs(v(ifp) - v(ifn))
let drive = abs(i(vqp) - i(vqn))
let drive_a = drive[0]
let zt_100m_ohm = zt[0]
let zt_1g_ohm = zt[9]
echo "drive_a = $&drive_a"
echo "zt_100m_ohm = $&zt_100m_ohm"
echo "zt_1g_ohm = $&zt_1g_ohm"

* Code 9
alter vt5 0
alter vt3 $logic_high
alter vt0 $logic_high
op
let offset_9_mv = 1e3 * (v(ifp) - v(ifn))
echo "offset_9_mv = $&offset_9_mv"
let d0_9 = v(d0)
let d1_9 = v(d1)
let d2_9 = v(d2)
let d3_9 = v(d3)
let d4_9 = v(d4)
let d5_9 = v(d5)
echo "pins_9 = $&d0_9 $&d1_9 $&d2_9 $&d3_9 $&d4_9 $&d5_9"

* Code 54
alter vt0 0
alter vt3 0
alter vt1 $logic_high
alter vt2 $logic_high
alter vt4 $logic_high
alter vt5 $logic_high
op
let offset_54_mv = 1e3 * (v(ifp) - v(ifn))
echo "offset_54_mv = $&offset_54_mv"
let d0_54 = v(d0)
let d1_54 = v(d1)
let d2_54 = v(d2)
let d3_54 = v(d3)
let d4_54 = v(d4)
let d5_54 = v(d5)
echo "pins_54 = $&d0_54 $&d1_54 $&d2_54 $&d3_54 $&d4_54 $&d5_54"
.endc
.end
