* stability: if_amp differential loop gain by Tian's method
* ----------------------------------------------------------------------------
* Loop broken at the probes in series with each feedback resistor. X is
* loaded by the biased quad, the bleed and the trim DAC, the outputs by
* the IF line and the next stage.
* ----------------------------------------------------------------------------

VCC   VCC 0 {vdd}
IREF  VCC IREF 100u

XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias
XGM   RFP RFN VBRF QEP QEN 0 rf_gm
XQUAD LOP LON VLO QEP QEN XP XN 0 lo_quad
XCLP  XP XN VLO 0 quad_clamp
XAMP  XP XN OUTP OUTN FBP FBN VBT VBP VCC 0 if_amp
XDAC  0 0 0 0 0 VDDL VDDL VDDL VDDL VDDL VDDL 0 0 XP XN VBDAC 0 trim_dac   ; code 32
VDDL  VDDL 0 {vdd_logic}

* Sources at rest
RRP   RFP 0 1G
RRN   RFN 0 1G
RLP   LOP LON 100

* Load
XLP   OUTP IFP 0 access_line length=200
XLN   OUTN IFN 0 access_line length=200
RLOAD IFP IFN 500
CLP   IFP 0 0.5p
CLN   IFN 0 0.5p
CWP   XP 0 10f
CWN   XN 0 10f

* Loop probes, in series with each feedback resistor
VLPN  OUTN FBN 0
VLPP  OUTP FBP 0

* Current injection
IINP  0 OUTP dc 0 ac 0
IINN  0 OUTN dc 0 ac 0

.control
set noaskquit
op

* voltage injection, differential
alter @vlpn[acmag] = 1
alter @vlpp[acmag] = -1
ac dec 40 1e6 100e9
let va = v(outn)
let vb = v(fbn)
let ib = i(vlpn)

* current injection, differential
alter @vlpn[acmag] = 0
alter @vlpp[acmag] = 0
alter @iinn[acmag] = 1
alter @iinp[acmag] = -1
ac dec 40 1e6 100e9
let ic = i(vlpn)

* Middlebrook's combination of the two injections
let tv = -ac1.va / ac1.vb
let ti = (1 - ic) / ic
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let freq = real(frequency)
let count = length(loop_db)
let index = 1
let found = 0
while index < count
  if found = 0
    if loop_db[index] <= 0
      let fraction = loop_db[index-1] / (loop_db[index-1] - loop_db[index])
      let crossover_hz = freq[index-1] + fraction * (freq[index] - freq[index-1])
      let phase_at_crossover = loop_deg[index-1] + fraction * (loop_deg[index] - loop_deg[index-1])
      let found = 1
    end
  end
  let index = index + 1
end
if found = 0
  echo "stability: loop gain never crosses 0 dB"
  quit 1
end
let dc_gain = loop_db[0]
let margin = 180 + phase_at_crossover
echo "loop_gain_db = $&dc_gain"
echo "crossover_ghz = $&crossover_hz"
echo "phase_margin_deg = $&margin"
.endc

.include $ROOT/cells/akamix.spice
.end
