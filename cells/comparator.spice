* ----------------------------------------------------------------------------
* comparator.spice
* StrongARM calibration comparator, 1.2 V decision strobes
* ----------------------------------------------------------------------------

.subckt comparator INP INN CLK READY ZERO VCC VDDL VSS

* ---- Input filter ----------------------------------------------------------

* The evaluation edge pulls some 0.2 mA of common-mode current through
* each resistor while the latch decides, so a resistor mismatch turns into
* offset. Drawn 6 um wide instead of 1 um, they cut that term about 2.5
* times at fast_hot.
*
* With the clock low the input pair still adds about 140 fF a side, so the
* capacitor is 0.24 pF and the time constant in reset stays at 0.28 ns,
* which the trim step needs to settle within the reset phase.
XRFP    INP   INPF  VSS  rppd         w=6u    l=16.8u             ; 0.74 kohm with the heads
XRFN    INN   INNF  VSS  rppd         w=6u    l=16.8u             ; matches XRFP
XCFP    INPF  VSS        cap_cmim     w=12.6u l=12.6u             ; 0.24 pF, 0.38 pF with the gates in reset
XCFN    INNF  VSS        cap_cmim     w=12.6u l=12.6u             ; matches XCFP

* ---- Clock buffers ---------------------------------------------------------

XCLKINV CLKB  CLK   VDDL VSS  sg13g2_inv_2                        ; light load on the logic clock
XCLKBUF CLKL  CLKB  VDDL VSS  sg13g2_inv_4                        ; drives 22 um of hv gate

* ---- Clock up-shifter ------------------------------------------------------

XMSHN1  SHB   CLKL  VSS  VSS  sg13_hv_nmos w=8u    l=0.45u ng=2    ; 4x the pull-up at 1.14 V gate
XMSHN2  SH    CLKB  VSS  VSS  sg13_hv_nmos w=6u    l=0.45u ng=2    ; reset edge, less critical
XMSHP1  SHB   SH    VCC  VCC  sg13_hv_pmos w=0.7u  l=0.45u ng=1    ; weak so the 1.2 V side wins, wide enough for the reset edge
XMSHP2  SH    SHB   VCC  VCC  sg13_hv_pmos w=0.7u  l=0.45u ng=1    ; matches XMSHP1

* SHB rises through XMSHP1 alone, so its width sets the reset edge. At
* 0.5 um the reset came 1.14 ns after CLK fell with ss MOS at 27 C, the
* latch was still 0.15 V out of balance at the next evaluation, and it
* repeated its last decision. 0.7 um brings the edge about 0.18 ns earlier
* and cuts what the last decision leaves at the filter from 1.4 to 0.9 mV
* at fast_hot; 1 um slows the evaluation edge and raises the offset sigma
* at fast_hot to 1.8 mV.
*
* CLKH must rise as soon as SHB starts to fall, so its driver is skewed to
* a high threshold. The reset edge comes 0.8 to 1.0 ns after CLK falls.
XMCKN   CLKH  SHB   VSS  VSS  sg13_hv_nmos w=1.5u  l=0.45u ng=1    ; reset edge only, a quarter of XMCKP
XMCKP   CLKH  SHB   VCC  VCC  sg13_hv_pmos w=6u    l=0.45u ng=2    ; drives 12 um of reset gate

* ---- StrongARM latch -------------------------------------------------------

* The tail follows the 1.2 V clock, so it turns on about 0.2 ns before the
* resets release. The input channels form while XP and XN are still held,
* which keeps those nodes close to VCC.
*
* The pair runs at a low overdrive, so it integrates a gain of about 8
* before the latch NMOS turn on. The tail is sized for that gain at
* fast_hot, where the overdrive is highest, and a 1.8 ns decision at
* slow_cold.
XMTAIL  TAIL  CLKL  VSS  VSS  sg13_hv_nmos w=14u   l=0.45u ng=2    ; sets the fast_hot overdrive
XMINP   XP    INPF  TAIL VSS  sg13_hv_nmos w=80u   l=1.5u  ng=8    ; 120 um2, 0.64 mV Vt sigma
XMINN   XN    INNF  TAIL VSS  sg13_hv_nmos w=80u   l=1.5u  ng=8    ; matches XMINP

XMLNP   OUTM  OUTP  XP   VSS  sg13_hv_nmos w=12u   l=0.6u  ng=2    ; 7.2 um2, 2.6 mV Vt sigma
XMLNN   OUTP  OUTM  XN   VSS  sg13_hv_nmos w=12u   l=0.6u  ng=2    ; matches XMLNP
XMLPP   OUTM  OUTP  VCC  VCC  sg13_hv_pmos w=6u    l=0.6u  ng=2    ; 3.6 um2, long against dL mismatch
XMLPN   OUTP  OUTM  VCC  VCC  sg13_hv_pmos w=6u    l=0.6u  ng=2    ; matches XMLPP

* ---- Reset and equalizer ---------------------------------------------------

* The reset phase lasts 1.0 to 1.2 ns after the late reset edge. Both sides
* must be back at VCC well before the next evaluation, or the last decision
* is remembered. Wider reset devices inject more channel charge at release,
* so they are no wider than that needs.
XMRSOP  OUTM  CLKH  VCC  VCC  sg13_hv_pmos w=2u    l=0.45u ng=1    ; charges OUTM within the reset phase
XMRSON  OUTP  CLKH  VCC  VCC  sg13_hv_pmos w=2u    l=0.45u ng=1    ; matches XMRSOP
XMRSXP  XP    CLKH  VCC  VCC  sg13_hv_pmos w=4u    l=0.45u ng=1    ; XP, TAIL and the pair channel
XMRSXN  XN    CLKH  VCC  VCC  sg13_hv_pmos w=4u    l=0.45u ng=1    ; matches XMRSXP

* XP and XN start the reset from the previous decision on different paths.
* Shorting them while they recharge keeps the kickback into the filter
* common mode, so the last decision moves the next threshold by less than
* 0.2 mV. An odd finger count keeps its drain and source alike, because an
* even one loads XP and XN unequally and gave several mV of offset.
XMEQX   XP    SHB   XN   VSS  sg13_hv_nmos w=10u   l=0.45u ng=1    ; 4 um left 0.75 mV at fast_hot

* ---- Output inverters ------------------------------------------------------

* Both outputs fall together to about 1.7 V before they split. The
* inverters switch below that dip, so only the losing side is passed on.
XMDPN   DECP  OUTM  VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1    ; 1:4 puts the threshold near 1.5 V
XMDPP   DECP  OUTM  VCC  VCC  sg13_hv_pmos w=2u    l=0.45u ng=1    ; fast rise into the pull-down gate
XMDNN   DECN  OUTP  VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1    ; matches XMDPN
XMDNP   DECN  OUTP  VCC  VCC  sg13_hv_pmos w=2u    l=0.45u ng=1    ; matches XMDPP

* ---- Decision strobes ------------------------------------------------------

* Each hv pull-down brings a decision to the 1.2 V side, where an inverter
* drives the calibration logic. READY rises on either decision and ZERO
* with it on a zero. Both return to zero when the latch resets, so the
* logic clocks on their rising edges only. The pull-ups stay on and only
* draw current while a strobe is high.
XMRDYP  READYB DECP VSS  VSS  sg13_hv_nmos w=2u    l=0.45u ng=1    ; overrides the pull-up within 20 ps
XMRDYN  READYB DECN VSS  VSS  sg13_hv_nmos w=2u    l=0.45u ng=1    ; matches XMRDYP
XMRDYU  READYB VSS  VDDL VDDL sg13_lv_pmos w=0.5u  l=0.13u ng=1    ; a fifth of one pull-down, ends the strobe in 0.1 ns
XMRDYON READY READYB VSS VSS  sg13_lv_nmos w=5u    l=0.13u ng=2    ; drives 70 fF of logic and wire
XMRDYOP READY READYB VDDL VDDL sg13_lv_pmos w=10u  l=0.13u ng=2    ; drives 70 fF of logic and wire

* XMZRDM keeps DECP's load equal to DECN's, so that the latch stays
* balanced.
XMZRN   ZEROB  DECN VSS  VSS  sg13_hv_nmos w=2u    l=0.45u ng=1    ; matches XMRDYN
XMZRDM  VSS    DECP VSS  VSS  sg13_hv_nmos w=2u    l=0.45u ng=1    ; dummy, gate load only
XMZRU   ZEROB  VSS  VDDL VDDL sg13_lv_pmos w=0.5u  l=0.13u ng=1    ; matches XMRDYU
XMZRON  ZERO   ZEROB VSS VSS  sg13_lv_nmos w=5u    l=0.13u ng=2    ; matches XMRDYON
XMZROP  ZERO   ZEROB VDDL VDDL sg13_lv_pmos w=10u  l=0.13u ng=2    ; matches XMRDYOP

.ends comparator
