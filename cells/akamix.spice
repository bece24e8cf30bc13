* ----------------------------------------------------------------------------
* akamix.spice   Top level: blocks, access lines and wire loads
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Access line, one pi section
* ----------------------------------------------------------------------------
* A Metal3 line over the substrate as the pi section of Section II.B of
* "Substrate Effects in Wideband SiGe HBT Mixer Circuits" (Table I: 367 um,
* 10 um wide, Rsub = 251.6 ohm). Half of cox, in series with twice Rsub, sits
* at each end. These are wiring models, not drawn devices, so plain elements
* are used. cox is the drawn line's capacitance to the substrate as make
* line-caps extracts it (Magic, kit rules, layout/core.py draws the lines).
* L takes the ground of a strip over lossy silicon at the back of the
* substrate, 710 um as in Section II.C of the same paper. That gives 0.47 nH
* for the Table I line, which measured 0.38 nH.
.subckt access_line A B VSS length=300 width=10 cox={0.1847f*length}   ; rf_line, 55.4 fF over 300 um
RS   A M    {0.088*length/width}                        ; Metal3 88 mohm/sq, typical, kit Magic rules ihp-sg13g2-extract.tech
LS   M B    {2e-7*ln(8*710/width+width/2840)*length*1u}  ; mu0/(2 pi) ln(8h/w + w/4h) a metre, h = 710 um
CA   A SA   {cox/2}
RA   SA VSS {2*251.6*367/length}                        ; Table I Rsub scaled as 1/length
CB   B SB   {cox/2}
RB   SB VSS {2*251.6*367/length}
.ends access_line

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.subckt akamix RFP RFN LOP LON IFP IFN IREF CLK RST_N DONE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OVR_EN OVR0 OVR1 OVR2 OVR3 OVR4 OVR5
+ VCC VDDL VSS

* Access lines
XLRP  RFP RFPI VSS access_line length=300 cox=55.4f   ; rf_line RFP, make line-caps
XLRN  RFN RFNI VSS access_line length=300 cox=55.4f   ; rf_line RFN
XLLP  LOP LOPI VSS access_line length=300 cox=55.4f   ; lo_line LOP
XLLN  LON LONI VSS access_line length=300 cox=55.4f   ; lo_line LON
XLIP  IFPI IFP VSS access_line length=200 cox=37.2f   ; if_line IFP
XLIN  IFNI IFN VSS access_line length=200 cox=37.2f   ; if_line IFN

* Signal path
XGM   RFPI RFNI VBRF QEP QEN VSS rf_gm
XQUAD LOPI LONI VLO QEP QEN XP XN VSS lo_quad
XCLP  XP XN VLO VSS quad_clamp
XAMP  XP XN IFPI IFNI IFPI IFNI VBT VBP VCC VSS if_amp
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC VSS bias

* Calibration
XDAC  D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5 HALF XP XN VBDAC VSS trim_dac
XCMP  IFPI IFNI CLKL READY ZERO VCC VDDL VSS comparator
XIF   T0 T1 T2 T3 T4 T5 HALFL D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5
+     HALF VDDL VSS logic_if
XSAR  CLK RST_N READY ZERO OVR_EN OVR0 OVR1 OVR2 OVR3 OVR4 OVR5 CLKL T0 T1 T2 T3 T4 T5
+     HALFL DONE VDDL VSS sar_cal

* Trim code out
XTB0  TRIM0 T0 VDDL VSS sg13g2_buf_1
XTB1  TRIM1 T1 VDDL VSS sg13g2_buf_1
XTB2  TRIM2 T2 VDDL VSS sg13g2_buf_1
XTB3  TRIM3 T3 VDDL VSS sg13g2_buf_1
XTB4  TRIM4 T4 VDDL VSS sg13g2_buf_1
XTB5  TRIM5 T5 VDDL VSS sg13g2_buf_1

* Wire loads, estimated from the floorplan
CWXP  XP  VSS 10f      ; DAC and clamp taps on X; quad to if_amp is drawn
CWXN  XN  VSS 10f
CWOP  IFPI VSS 10f     ; stub to the comparator; outputs and IF line are drawn
CWON  IFNI VSS 10f
CWD0  D0 VSS 3f
CWD1  D1 VSS 3f
CWD2  D2 VSS 3f
CWD3  D3 VSS 3f
CWD4  D4 VSS 3f
CWD5  D5 VSS 3f
CWCK  CLKL VSS 10f     ; comparator clock wire
CWRDY READY VSS 70f    ; strobe wire and the logic's 60 fF of pins, which the gate models lack
CWZRO ZERO VSS 70f

* Supply decoupling
XCDV  VCC VSS cap_cmim w=60u l=60u     ; 5.4 pF
XCDL  VDDL VSS cap_cmim w=30u l=30u    ; 1.35 pF
.ends akamix
