* offset_terms: if_amp output offset and its terms, one mismatch sample
* ----------------------------------------------------------------------------
* Operating points of the biased core with the LO held at +0.3 V and then
* -0.3 V, code 32 and the half-unit sink off. A switching LO spends half its
* time in each state, so the offset is the mean of the two. Ammeters between
* the blocks give the quad currents, and each term is referred to the
* differential IF output through the measured transimpedance. The remainder
* holds the if_amp pair, RF, RB and the followers. The quad duty-cycle term
* needs the LO running and is left to the mixer bench.
* ----------------------------------------------------------------------------

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF 100u

XBIAS IREF VBRF VLO VBT VBP VBDAC VCC 0 bias
XGM   RFP RFN VBRF QEP QEN 0 rf_gm
XQUAD LOP LON VLO QEP QEN QXP QXN 0 lo_quad
XCLP  XP XN VLO 0 quad_clamp
VQP   XP QXP 0
VQN   XN QXN 0
XAMP  XP XN OUTP OUTN OUTP OUTN VBT VBP VCC 0 if_amp
XDAC  0 0 0 0 0 VDDL VDDL VDDL VDDL VDDL VDDL 0 0 XP XN VBDAC 0 trim_dac   ; code 32
RLOAD OUTP OUTN 500
VLOD  LOP LON dc 0.3
RRF   RFP RFN 100
ITEST XP 0 dc 0

.control
set noaskquit
op
let total = v(outp) - v(outn)
let quad = i(vqp) - i(vqn)
let bleed_n = @n.xamp.xmbn1.nsg13_hv_pmos[ids] + @n.xamp.xmbn2.nsg13_hv_pmos[ids] + @n.xamp.xmbn3.nsg13_hv_pmos[ids] + @n.xamp.xmbn4.nsg13_hv_pmos[ids]
let bleed_p = @n.xamp.xmbp1.nsg13_hv_pmos[ids] + @n.xamp.xmbp2.nsg13_hv_pmos[ids] + @n.xamp.xmbp3.nsg13_hv_pmos[ids] + @n.xamp.xmbp4.nsg13_hv_pmos[ids]
let bleed = bleed_n - bleed_p

alter vlod dc = -0.3
op
let total = (op1.total + v(outp) - v(outn)) / 2
let quad = (op1.quad + i(vqp) - i(vqn)) / 2

* transimpedance from a 10 uA sink at X+
alter itest dc = 10u
op
let zt = -(v(outp) - v(outn) - (2 * op2.total - op1.total)) / 10u

let offset_mv = 1e3 * op2.total
let quad_term_mv = -1e3 * zt * op2.quad
let bleed_term_mv = 1e3 * zt * op1.bleed
let rest_term_mv = offset_mv - quad_term_mv - bleed_term_mv
let zt_ohm = zt
echo "offset_mv = $&offset_mv"
echo "quad_term_mv = $&quad_term_mv"
echo "bleed_term_mv = $&bleed_term_mv"
echo "rest_term_mv = $&rest_term_mv"
echo "zt_ohm = $&zt_ohm"
.endc
.end
