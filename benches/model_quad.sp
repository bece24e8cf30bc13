* model_quad: switching gain of the quad, Gm driven from the RF source
* ----------------------------------------------------------------------------
* The model's switching term: the IF current at the quad collectors over the
* RF current that model_front gives at the same RF frequency. RF 6 GHz at
* -30 dBm and LO 5.9 GHz at 0 dBm through the board's sources and the
* access lines, collectors held at the X level of model_if_amp.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=14.142m alo=0.4472 t_rf=0 t_lo=0 c_couple=10p t_soft=2n
.param xlevel={vdd-0.75}

VCC   VCC 0 {vdd}
IREF  VCC IREF 100u
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias

* RF, 50 ohm a side, antiphase
VRFP  RFSP 0 sin(0 {arf} {frf} {t_rf})
VRFN  RFSN 0 sin(0 {-arf} {frf} {t_rf})
RRFP  RFSP RFCP 50
RRFN  RFSN RFCN 50
CRFP  RFCP RFP {c_couple}
CRFN  RFCN RFN {c_couple}
XLRP  RFP RFPI 0 access_line length=300 cox=55.4f
XLRN  RFN RFNI 0 access_line length=300 cox=55.4f

* LO, 50 ohm a side, raised-cosine start as on the board
VLOP  LOSA 0 sin(0 {alo} {flo} {t_lo})
VLON  LOSB 0 sin(0 {-alo} {flo} {t_lo})
BLOP  LOSP 0 V = v(LOSA) * (time < {t_lo + t_soft} ? 0.5 - 0.5 * cos(pi * (time - {t_lo}) / {t_soft}) : 1)
BLON  LOSN 0 V = v(LOSB) * (time < {t_lo + t_soft} ? 0.5 - 0.5 * cos(pi * (time - {t_lo}) / {t_soft}) : 1)
RLOP  LOSP LOCP 50
RLON  LOSN LOCN 50
CLOP  LOCP LOP {c_couple}
CLON  LOCN LON {c_couple}
XLLP  LOP LOPI 0 access_line length=300 cox=55.4f
XLLN  LON LONI 0 access_line length=300 cox=55.4f

XGM   RFPI RFNI VBRF QEP QEN 0 rf_gm
XQUAD LOPI LONI VLO QEP QEN XP XN 0 lo_quad

* Collectors held at X
VX    XH 0 {xlevel}
VXP   XH XP 0
VXN   XH XN 0

.include $ROOT/cells/akamix.spice

.options method=gear reltol=1e-3 xtrtol=7 klu
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save i(vxp) i(vxn) v(rfsp) v(rfsn) v(losp) v(losn)
tran 1p 15n 0 4p
let iquad = i(vxp) - i(vxn)
let vrfsource = v(rfsp) - v(rfsn)
let vlosource = v(losp) - v(losn)
wrdata model_quad.dat iquad vrfsource vlosource
.endc
.end
