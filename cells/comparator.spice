* ----------------------------------------------------------------------------
* comparator.spice
* Preamplified StrongARM calibration comparator, 1.2 V decision strobes
* ----------------------------------------------------------------------------

.subckt comparator INP INN CLK READY ZERO VCC VDDL VSS

* ---- Input filter ----------------------------------------------------------

* The preamplifier's gates are the filter capacitor, about 1 pF a side in
* both clock phases, so the time constant no longer changes when the latch
* fires. The preamplifier adds a second pole of 0.12 to 0.15 ns. Their
* mismatch no longer matters, since the preamplifier draws no pulse of
* common-mode current through them.
XRFP    INP   INPF  VSS  rppd         w=6u    l=5u                ; 0.23 kohm with the heads
XRFN    INN   INNF  VSS  rppd         w=6u    l=5u                ; matches XRFP

* ---- Preamplifier bias -----------------------------------------------------

* The tail is mirrored from a current set by rppd across VCC - Vgs, so the
* load drop I*R follows the loads' sheet resistance and stays at 0.63 to
* 0.77 V over the corners. The tap a quarter down the reference resistor
* biases the cascodes 0.55 to 0.6 V below VCC.
XRREF1  VCC   VCAS  VSS  rppd         w=0.5u  l=48u               ; 25 kohm
XRREF2  VCAS  VBN   VSS  rppd         w=0.5u  l=48u   b=2         ; 75 kohm in three runs, 22 uA at tt
XMPD    VBN   VBN   VSS  VSS  sg13_hv_nmos w=2u    l=1u    ng=1
XMPT    PTAIL VBN   VSS  VSS  sg13_hv_nmos w=32u   l=1u    ng=16   ; 16x, 0.36 mA at tt

* ---- Preamplifier ----------------------------------------------------------

* Gain 7.7 to 9.6 over the corners. The pair is sized for its own offset,
* and divides the latch's by the gain, so the latch is sized for speed.
* At 0.75 um its length mismatch counted as much as its Vt mismatch.
* The cascodes keep the pair's drain and gate-drain capacitance off the
* outputs and the latch's kickback off the filter.
XMPP    PCM   INPF  PTAIL VSS sg13_hv_nmos w=240u  l=1u    ng=24   ; 240 um2, 0.45 mV Vt sigma
XMPN    PCP   INNF  PTAIL VSS sg13_hv_nmos w=240u  l=1u    ng=24   ; matches XMPP
XMCP    PAM   VCAS  PCM  VSS  sg13_hv_nmos w=20u   l=0.45u ng=2
XMCN    PAP   VCAS  PCP  VSS  sg13_hv_nmos w=20u   l=0.45u ng=2
XRLP    VCC   PAM   VSS  rppd         w=2u    l=30u               ; 4 kohm, 0.3% mismatch
XRLN    VCC   PAP   VSS  rppd         w=2u    l=30u               ; matches XRLP

* ---- Clock buffers ---------------------------------------------------------

XCLKINV CLKB  CLK   VDDL VSS  sg13g2_inv_2                        ; light load on the logic clock
XCLKBUF CLKL  CLKB  VDDL VSS  sg13g2_inv_4                        ; drives 44 um of hv gate

* ---- Clock up-shifter ------------------------------------------------------

* Each pull-down is about ten times its pull-up, so the 1.2 V side wins at
* a 1.14 V gate. XMSHN2 sets the reset edge. At 6 um SH fell slowly against
* the 1.4 um pull-up, the reset came 1.2 ns after CLK fell with ss MOS at
* 85 C, and the latch repeated its last decision.
XMSHN1  SHB   CLKL  VSS  VSS  sg13_hv_nmos w=16u   l=0.45u ng=2
XMSHN2  SH    CLKB  VSS  VSS  sg13_hv_nmos w=12u   l=0.45u ng=2
XMSHP1  SHB   SH    VCC  VCC  sg13_hv_pmos w=1.4u  l=0.45u ng=1
XMSHP2  SH    SHB   VCC  VCC  sg13_hv_pmos w=1.4u  l=0.45u ng=1    ; matches XMSHP1

* CLKH must rise as soon as SHB starts to fall, so its driver is skewed to
* a high threshold. The reset edge comes 0.7 to 1.0 ns after CLK falls.
XMCKN   CLKH  SHB   VSS  VSS  sg13_hv_nmos w=1.5u  l=0.45u ng=1    ; reset edge only, a quarter of XMCKP
XMCKP   CLKH  SHB   VCC  VCC  sg13_hv_pmos w=6u    l=0.45u ng=2    ; drives 12 um of reset gate

* ---- StrongARM latch -------------------------------------------------------

* The pair sees the preamplifier's outputs at 2.5 to 2.7 V, where it runs
* at a high overdrive, so a current mismatch counts for more than a Vt
* mismatch. At 0.45 um a 3 nm length mismatch of one device alone moved
* the offset by 1.7 mV at fast_hot, and it still moves it by 0.47 mV.
XMTAIL  TAIL  CLKL  VSS  VSS  sg13_hv_nmos w=28u   l=0.45u ng=2    ; sets the 1.5 ns strobe at ss and 85 C
XMINP   XP    PAP   TAIL VSS  sg13_hv_nmos w=20u   l=0.8u  ng=4
XMINN   XN    PAM   TAIL VSS  sg13_hv_nmos w=20u   l=0.8u  ng=4    ; matches XMINP

* Both outputs fall together before they split. The PMOS hold that common
* level at 1.59 V or more (tt, ss and fast_hot), at least 0.2 V above the
* threshold of the decision inverters, so that a decision close to
* balance never raises both strobes. With 6 um by 0.6 um and the tail
* above, the level fell to 1.36 V at tt and ZERO pulsed on searches.
XMLNP   OUTM  OUTP  XP   VSS  sg13_hv_nmos w=8u    l=0.6u  ng=2
XMLNN   OUTP  OUTM  XN   VSS  sg13_hv_nmos w=8u    l=0.6u  ng=2    ; matches XMLNP
XMLPP   OUTM  OUTP  VCC  VCC  sg13_hv_pmos w=8u    l=0.45u ng=2
XMLPN   OUTP  OUTM  VCC  VCC  sg13_hv_pmos w=8u    l=0.45u ng=2    ; matches XMLPP

* ---- Reset and equalizer ---------------------------------------------------

* Both sides must be back at VCC well before the next evaluation, or the
* last decision is remembered. Wider reset devices inject more channel
* charge at release, so they are no wider than that needs.
XMRSOP  OUTM  CLKH  VCC  VCC  sg13_hv_pmos w=2u    l=0.45u ng=1    ; charges OUTM within the reset phase
XMRSON  OUTP  CLKH  VCC  VCC  sg13_hv_pmos w=2u    l=0.45u ng=1    ; matches XMRSOP
XMRSXP  XP    CLKH  VCC  VCC  sg13_hv_pmos w=4u    l=0.45u ng=1    ; XP, TAIL and the pair channel
XMRSXN  XN    CLKH  VCC  VCC  sg13_hv_pmos w=4u    l=0.45u ng=1    ; matches XMRSXP

* XP and XN start the reset from the previous decision on different paths.
* Shorting them while they recharge keeps the kickback into the
* preamplifier's outputs common mode. An odd finger count keeps its drain
* and source alike, because an even one loads XP and XN unequally and gave
* several mV of offset.
XMEQX   XP    SHB   XN   VSS  sg13_hv_nmos w=10u   l=0.45u ng=1

* ---- Decision inverters ----------------------------------------------------

* Threshold 1.30 to 1.45 V, so only the losing side is passed on
XMDPN   DECP  OUTM  VSS  VSS  sg13_hv_nmos w=1.5u  l=0.45u ng=1
XMDPP   DECP  OUTM  VCC  VCC  sg13_hv_pmos w=2u    l=0.45u ng=1
XMDNN   DECN  OUTP  VSS  VSS  sg13_hv_nmos w=1.5u  l=0.45u ng=1    ; matches XMDPN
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
