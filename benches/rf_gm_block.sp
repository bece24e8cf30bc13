* rf_gm_block: rf_gm transconductance on its own, drawn or schematic
* ----------------------------------------------------------------------------
* The collectors are held at the quad emitter level of the full circuit
* (1.65 V at tt). The RF drive comes through coupling capacitors so that
* the bias cell sets the DC as in the macro.
* ----------------------------------------------------------------------------

VCC   VCC 0 {vdd}
IREF  VCC IREF 100u
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias
XGM   RFP RFN VBRF OUTP OUTN 0 rf_gm

* Collectors held, currents read in the sources
VOP   QC OUTP 0
VON   QC OUTN 0
VQC   QC 0 1.65

* Differential drive
VINP  INP 0 dc 0 ac 0.5
VINN  INN 0 dc 0 ac -0.5
CINP  INP RFP 10p
CINN  INN RFN 10p

.control
set noaskquit
op
let tail_ma = 1000 * (i(vop) + i(von))
echo "tail_ma = $&tail_ma"

ac lin 3 2g 10g
let vin = v(rfp) - v(rfn)
let iout = i(vop) - i(von)
let gm = abs(iout / vin) * 1000
let gm_2g = gm[0]
let gm_10g = gm[2]
let vin_2g = abs(vin[0])
if vin_2g < 0.9
  echo "rf_gm_block: drive at the RF pins is $&vin_2g V, not 1 V"
  quit 1
end
echo "gm_2g_ms = $&gm_2g"
echo "gm_10g_ms = $&gm_10g"
.endc

.include $ROOT/cells/bias.spice
.end
