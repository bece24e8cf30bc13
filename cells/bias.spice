* ----------------------------------------------------------------------------
* bias.spice   Mirror from IREF, keep-alive reference, VLO replica
* ----------------------------------------------------------------------------
.subckt bias IREF VBRF VLO VBT VBP VBDAC VCC VSS

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* IREF stack
* IREF (100 uA) sets 0.6 V across R0, so N1 sits at Vbe + 0.6 V.
XQD1  IREF IREF N1 VSS npn13G2 Nx=1
XQD2  N1 N1 NR VSS npn13G2 Nx=1
XR0   NR VSS VSS rppd w=1u l=28.88u      ; 7 kohm, trimmed for the mirror base currents

* Keep-alive reference
* Fed from VCC, so the bias starts without IREF and holds every npn13G2
* under 1.5 V while IREF is late or absent. Each keep-alive transistor below
* shares its emitter with the IREF one, which takes over once IREF flows.
* The keep-alive level is the IREF level less 75 to 135 mV at every corner
* and crossing. A closer level lets the keep-alive half of each pair shift
* the IREF branch currents by more than 0.5%. The IREF level is 100 uA in
* rppd, so the stack runs on a Delta-Vbe current from XQKA and XQKB into
* rhigh, whose fall against rppd at bcs and with temperature offsets the
* rise of Delta-Vbe. A level built from VCC less two Vbe lay 75 to 385 mV
* under. XCKG holds KGATE down while VCC ramps. Without it the PMOS gates
* followed VCC, the stack waited some 50 ns for XQKB and the VBRF follower
* Vce reached 1.65 V at slow_cold with IREF absent.
XRKA  VCC KREF VSS rppd w=0.5u l=78u      ; 60 uA
XQKA  KREF KREF VSS VSS npn13G2 Nx=1
XQKB  KCOL KREF KEMIT VSS npn13G2 Nx=8
XRKB  KEMIT VSS VSS rppd w=1u l=15.8u     ; 20 uA, 82 mV of Delta-Vbe
XMKC  KGATE VB KCOL VSS sg13_hv_nmos w=10u l=0.5u ng=1   ; XQKB Vce under 0.9 V
XMKD  KGATE KGATE VCC VCC sg13_hv_pmos w=10u l=2u ng=1
XMKS  KEEPTOP KGATE VCC VCC sg13_hv_pmos w=30u l=2u ng=3  ; 60 uA
XCKG  KGATE VSS cap_cmim w=8u l=8u       ; 0.1 pF
XQK1  KEEPTOP KEEPTOP KEEPMID VSS npn13G2 Nx=1
XQK2  KEEPMID KEEPMID KEEPR VSS npn13G2 Nx=1
XRK0  KEEPR VSS VSS rhigh w=1u l=7.15u    ; 10 kohm

* Cascode gates
XRG1  VCC KEEPG VSS rppd w=1u l=34u       ; 0.74 VCC
XRG2  KEEPG KCAS VSS rppd w=1u l=12u      ; 0.66 VCC
XRG3  KCAS VSS VSS rppd w=1u l=88u

* ----------------------------------------------------------------------------
* VBRF follower
* ----------------------------------------------------------------------------
* Gm emitters land near 0.6 V. A diode from VCC in place of a collector
* resistor keeps the follower Vce under 1.5 V at fast_hot and lets it charge
* the RF coupling capacitors at start-up without saturating, which would
* take its base current from the reference stack.
XQVB  VBC IREF VBRF VSS npn13G2 Nx=1
XQVK  VBC KEEPTOP VBRF VSS npn13G2 Nx=1
XQVD  VCC VCC VBC VSS npn13G2 Nx=1
XCVB  VBRF VSS cap_cmim w=30u l=30u      ; 1.35 pF, RF common mode

* Follower sink and keep-alive VLO drop
* The 0.3 mA sink is split. XQSK carries 0.1 mA from the keep-alive stack
* in both states. The IREF part, 0.2 mA in XQSV, goes to the VLO replica
* through XQLK while IREF is absent, so VBRF sits one VT ln 3 higher and
* VLO 40 to 85 mV lower. That holds the Gm Vce within 55 mV of its IREF
* value although the keep-alive level is lower. XQLA limits the drop at
* fast_hot.
XQSV  VBRF N1 ESV VSS npn13G2 Nx=1
XQLK  DROP KEEPMID ESV VSS npn13G2 Nx=1
XRSV  ESV VSS VSS rppd w=2u l=28.8u
XMLK  RD KCAS DROP VSS sg13_hv_nmos w=10u l=0.5u ng=1   ; XQLK Vce under 1.5 V
XQSK  VBRF KEEPMID ESK VSS npn13G2 Nx=1
XRSK  ESK VSS VSS rppd w=2u l=50u

* ----------------------------------------------------------------------------
* Bleed reference VBP and DAC reference VBDAC
* ----------------------------------------------------------------------------
* The bleed gates couple VBP to VCC during a supply ramp and XCBP couples it
* to VSS. XCBP is sized so that the bleed current follows the quad current
* while VBRF is still rising. At 3 pF the bleed ran ahead, X rose with VCC
* and the quad Vce reached 1.62 V at slow_cold. Without XCBP the bleed came
* late and the if_amp pair reached 1.56 V. The hv cascode bounds the mirror
* Vce when VBP sits near VCC at zero current.
XQM1  MC1 N1 EM1 VSS npn13G2 Nx=1       ; 400 uA
XQMK  MC1 KEEPMID EM1 VSS npn13G2 Nx=1
XRM1  EM1 VSS VSS rppd w=2u l=14.38u     ; R0/4, trimmed for the Vbe at 400 uA
XMCM  VBP KEEPG MC1 VSS sg13_hv_nmos w=40u l=0.5u ng=4
XCBP  VBP VSS cap_cmim w=30u l=30u       ; 1.35 pF
XMP1  VBP VBP VCC VCC sg13_hv_pmos w=72u l=1u ng=4    ; 0.41 of a bleed instance
XMP3  VBDAC VBP VCC VCC sg13_hv_pmos w=2u l=1u ng=1      ; 10 uA
XMD   VBDAC VBDAC VSS VSS sg13_hv_nmos w=8u l=2u ng=8      ; eight DAC unit fingers

* ----------------------------------------------------------------------------
* Sink reference VBT
* ----------------------------------------------------------------------------
* Own PMOS mirror, so VBT and the if_amp tail do not wait for the bleed gates.
XQT   MCT N1 ET VSS npn13G2 Nx=1        ; 200 uA
XQTK  MCT KEEPMID ET VSS npn13G2 Nx=1
XRT   ET VSS VSS rppd w=2u l=26.9u
XMCT  VBTP KEEPG MCT VSS sg13_hv_nmos w=20u l=0.5u ng=2
XCBT  VBTP VSS cap_cmim w=20u l=20u      ; 0.6 pF, same ramp coupling split as XCBP
XMP4  VBTP VBTP VCC VCC sg13_hv_pmos w=40u l=1u ng=2
XMP2  VBT VBTP VCC VCC sg13_hv_pmos w=80u l=1u ng=4     ; 400 uA into the NMOS diode
XMN1  VBT VBT VSS VSS sg13_hv_nmos w=8.4u l=1u ng=2    ; 1/10 of the if_amp tail

* ----------------------------------------------------------------------------
* VLO replica
* ----------------------------------------------------------------------------
* VLO = VCC - VB + Vbe with VB at 0.54 VCC, independent of IREF.
XRV1  VCC VG VSS rppd w=1u l=7.7u        ; divider, 0.33 mA
XRV2  VG VB VSS rppd w=1u l=10.3u
XRV3  VB VSS VSS rppd w=1u l=20.8u
XQR   RC VB RE VSS npn13G2 Nx=1         ; about 1.8 mA
XRRE  RE VSS VSS rppd w=4u l=7.2u        ; 470 ohm
XMC   RD VG RC VSS sg13_hv_nmos w=200u l=0.5u ng=20 ; cascode, replica Vce under 1.45 V
XRRC  VCC RD VSS rppd w=4u l=7.227u      ; emitter resistor plus 0.4%, trimmed for VLO at tt
XRVO  RD VLO VSS rppd w=4u l=0.5u        ; isolation from the decoupling cap
XCVLO VLO VSS cap_cmim w=35u l=35u       ; 1.8 pF, LO common mode

* VLO start-up follower
* LOBASE sits two diodes over a 0.47 VCC tap, about 0.6 V over VLO, so the
* follower is off once VLO has settled and charges the LO coupling
* capacitors while VLO trails a fast supply ramp.
XRL1  VCC LOREF VSS rppd w=1u l=72u
XRL2  LOREF VSS VSS rppd w=1u l=63.8u
XRLB  VCC LOBASE VSS rppd w=1u l=80u
XQLD1 LOBASE LOBASE LOMID VSS npn13G2 Nx=1
XQLD2 LOMID LOMID LOREF VSS npn13G2 Nx=1
XQLA  VCC LOBASE VLO VSS npn13G2 Nx=8
.ends bias
