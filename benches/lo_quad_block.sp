* lo_quad_block: LO feedthrough of the quad with no mismatch, 2.000 GHz LO
* ----------------------------------------------------------------------------
* rf_gm feeds the quad with no RF, so with a symmetric drawing no LO reaches
* the differential collector current. The collectors are held at the X level
* of the macro (0.75 V under VCC) and read in the sources. Any LO that
* couples into one emitter net more than the other is chopped by the quad
* into a current at twice the LO and a DC offset.
* ----------------------------------------------------------------------------

.param flo=2g alo=0.4472 t_on=1n periods=8
.csparam flo={flo} alo={alo} t_on={t_on} periods={periods}

VCC   VCC 0 {vdd}
IREF  VCC IREF 100u
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias
XGM   RFP RFN VBRF QEP QEN 0 rf_gm
XQUAD LOP LON VLO QEP QEN XP XN 0 lo_quad

* Collectors held, currents read in the sources
VXP   XH XP 0
VXN   XH XN 0
VXH   XH 0 {vdd - 0.75}

* RF ports terminated, no signal
RRFP  RFP RFCP 50
RRFN  RFN RFCN 50
CRFP  RFCP 0 10p
CRFN  RFCN 0 10p

* LO, 0 dBm, 50 ohm a side, antiphase, on after t_on
VLOP  LOSP 0 sin(0 {alo} {flo} {t_on})
VLON  LOSN 0 sin(0 {-alo} {flo} {t_on})
RLOP  LOSP LOCP 50
RLON  LOSN LOCN 50
CLOP  LOCP LOP 10p
CLON  LOCN LON 10p

.options method=gear reltol=1e-4
.control
set noaskquit
save v(losp) v(losn) v(lop) v(lon) i(vxp) i(vxn)
let t_start = t_on + 4/flo
let t_stop = t_start + periods/flo
tran 1p $&t_stop 0 2p

* LO read back at the drive and at the bases
let window_ns = 1e9 * (t_stop - t_start)
meas tran drive_pp pp v(losp) from=$&t_start to=$&t_stop
meas tran base_pp pp v(lop) from=$&t_start to=$&t_stop
let drive_emf = drive_pp / 2
echo "lo_emf_v = $&drive_emf"
if abs(drive_emf - alo) > 0.01*alo
  echo "lo_quad_block: LO drive is $&drive_emf V, not $&alo V"
  quit 1
end
if base_pp < 0.2
  echo "lo_quad_block: $&base_pp V peak-to-peak at LOP, the LO did not reach the quad"
  quit 1
end

* Differential collector current, its mean and its component at twice the LO
let idiff = 1e6 * (i(vxp) - i(vxn))
let phase = 2 * pi * 2 * flo * time
let in_phase = idiff * cos(phase)
let quadrature = idiff * sin(phase)
meas tran mean_int integ idiff from=$&t_start to=$&t_stop
meas tran cos_int integ in_phase from=$&t_start to=$&t_stop
meas tran sin_int integ quadrature from=$&t_start to=$&t_stop
let span = t_stop - t_start
let offset_ua = mean_int / span
let ripple_ua = 2 * sqrt(cos_int^2 + sin_int^2) / span
echo "window_ns = $&window_ns"
echo "offset_ua = $&offset_ua"
echo "ripple_2lo_ua = $&ripple_ua"
.endc

.include $ROOT/cells/bias.spice
.end
