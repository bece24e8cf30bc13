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

* Keep-alive stack
* Fed from VCC, so the bias starts without IREF and holds every npn13G2
* under 1.5 V while IREF is late or absent. Each keep-alive transistor below
* shares its emitter with the IREF one, which takes over once IREF flows
* because the keep-alive level sits 0.08 V (fast_hot) to 0.4 V (slow_cold)
* lower. The level rises with VCC - 2 Vbe, which keeps the VBRF follower
* at 1.43 V at fast_hot with IREF absent.
XRK1  VCC KEEPG VSS rppd w=1u l=50u       ; 12 kohm
XRK2  KEEPG KEEPTOP VSS rppd w=1u l=24.7u ; cascode gate 0.4 V over KEEPTOP
XQK1  KEEPTOP KEEPTOP KEEPMID VSS npn13G2 Nx=1
XQK2  KEEPMID KEEPMID KEEPR VSS npn13G2 Nx=1
XRK0  KEEPR VSS VSS rppd w=1u l=32u       ; 68 uA at tt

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
XQSV  VBRF N1 ESV VSS npn13G2 Nx=1      ; 0.3 mA follower sink
XQSK  VBRF KEEPMID ESV VSS npn13G2 Nx=1
XRSV  ESV VSS VSS rppd w=2u l=19.2u      ; R0/3
XCVB  VBRF VSS cap_cmim w=30u l=30u      ; 1.35 pF, RF common mode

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
