* model_front: RF source to the quad collectors, quad held in one state
* ----------------------------------------------------------------------------
* The model's front term: the termination, the access line, the Gm pair and
* the quad emitters as one transadmittance from half the RF source EMF to
* the differential collector current. The LO pins are held 0.3 V apart so
* that the quad passes each emitter current to one collector, and the
* collectors are held at the X level of the output stage.
* ----------------------------------------------------------------------------

.param xlevel={vdd-0.75}

VCC   VCC 0 {vdd}
IREF  VCC IREF 100u
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias

* RF source, 50 ohm a side, 1 V differential EMF
VRFP  RFSP 0 dc 0 ac 0.5
VRFN  RFSN 0 dc 0 ac 0.5 180
RRFP  RFSP RFCP 50
RRFN  RFSN RFCN 50
CRFP  RFCP RFP 10p
CRFN  RFCN RFN 10p
XLRP  RFP RFPI 0 access_line length=300 cox=55.4f
XLRN  RFN RFNI 0 access_line length=300 cox=55.4f

XGM   RFPI RFNI VBRF QEP QEN 0 rf_gm
XQUAD LOPI LONI VLO QEP QEN XP XN 0 lo_quad
VLOD  LOPI LONI dc 0.3

* Collectors held at X
VX    XH 0 {xlevel}
VXP   XH XP 0
VXN   XH XN 0

.include $ROOT/cells/akamix.spice

.control
set noaskquit
op
let quad_p_ua = 1e6 * i(vxp)
let quad_n_ua = 1e6 * i(vxn)
let lo_held_v = v(lopi) - v(loni)
echo "quad_p_ua = $&quad_p_ua"
echo "quad_n_ua = $&quad_n_ua"
echo "lo_held_v = $&lo_held_v"

ac lin 5 2g 10g
let emf = v(rfsp) - v(rfsn)
let front = abs((i(vxp) - i(vxn)) / (emf / 2))
let emf_2g = abs(emf[0])
let front_2g_ms = 1e3 * front[0]
let front_4g_ms = 1e3 * front[1]
let front_6g_ms = 1e3 * front[2]
let front_8g_ms = 1e3 * front[3]
let front_10g_ms = 1e3 * front[4]
echo "emf_v = $&emf_2g"
echo "front_2g_ms = $&front_2g_ms"
echo "front_4g_ms = $&front_4g_ms"
echo "front_6g_ms = $&front_6g_ms"
echo "front_8g_ms = $&front_8g_ms"
echo "front_10g_ms = $&front_10g_ms"
.endc
.end
