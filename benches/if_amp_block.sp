* if_amp_block: output stage transimpedance, drawn or schematic
* ----------------------------------------------------------------------------
* The quad is replaced by its DC collector currents and a differential AC
* current drawn from X. The outputs drive the IF access lines and the next
* stage's input, as in the macro.
* ----------------------------------------------------------------------------

.param iquad=3.5m

VCC   VCC 0 {vdd}
IREF  VCC IREF 100u
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias

* Quad collector currents, 1 A AC differential
IQP   XQP 0 dc {iquad} ac 0.5
IQN   XQN 0 dc {iquad} ac 0.5 180
VQP   XP XQP 0
VQN   XN XQN 0

XAMP  XP XN IFPI IFNI IFPI IFNI VBT VBP VCC 0 if_amp

* IF lines and next stage
XLIP  IFPI IFP 0 access_line length=200 cox=37.2f
XLIN  IFNI IFN 0 access_line length=200 cox=37.2f
RIF   IFP IFN 500
CIFP  IFP 0 0.5p
CIFN  IFN 0 0.5p

.control
set noaskquit
op
let x_v = (v(xp) + v(xn)) / 2
let out_v = (v(ifp) + v(ifn)) / 2
echo "x_v = $&x_v"
echo "out_cm_v = $&out_v"

ac lin 10 100meg 1g
let drive = abs(i(vqp) - i(vqn))
let drive_a = drive[0]
if abs(drive_a - 1) > 0.01
  echo "if_amp_block: differential drive is $&drive_a A, not 1 A"
  quit 1
end
let zt = abs(v(ifp) - v(ifn))
let zt_100m_ohm = zt[0]
let zt_1g_ohm = zt[9]
let zt_1g_db = 20 * log10(zt_1g_ohm / zt_100m_ohm)
echo "zt_100m_ohm = $&zt_100m_ohm"
echo "zt_1g_ohm = $&zt_1g_ohm"
echo "zt_1g_db = $&zt_1g_db"
.endc

.include $ROOT/cells/bias.spice
.include $ROOT/cells/akamix.spice
.end
