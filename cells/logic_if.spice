* ============================================================================
* logic_if.spice    Trim DAC drivers
* ============================================================================

.subckt logic_if T0 T1 T2 T3 T4 T5 HALF_IN
+ D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5 HALF VDDL VSS

* Each trim bit drives a make-before-break pair. D = OR(t, late) and
* DN = NAND(t, late) are both high while the edge runs through the two
* buffers, so the DAC current always has a path. The two buf_1 set about
* 90 to 145 ps of overlap over the corners, and one buf_1 gave under 50 ps
* at fast_hot.

* Trim bit 0
XDELAY0A stage0 T0          VDDL VSS sg13g2_buf_1
XDELAY0B late0  stage0      VDDL VSS sg13g2_buf_1
XON0     D0     T0 late0  VDDL VSS sg13g2_or2_1
XOFF0    DN0    T0 late0  VDDL VSS sg13g2_nand2_1

* Trim bit 1
XDELAY1A stage1 T1          VDDL VSS sg13g2_buf_1
XDELAY1B late1  stage1      VDDL VSS sg13g2_buf_1
XON1     D1     T1 late1  VDDL VSS sg13g2_or2_1
XOFF1    DN1    T1 late1  VDDL VSS sg13g2_nand2_1

* Trim bit 2
XDELAY2A stage2 T2          VDDL VSS sg13g2_buf_1
XDELAY2B late2  stage2      VDDL VSS sg13g2_buf_1
XON2     D2     T2 late2  VDDL VSS sg13g2_or2_1
XOFF2    DN2    T2 late2  VDDL VSS sg13g2_nand2_1

* Trim bit 3
XDELAY3A stage3 T3          VDDL VSS sg13g2_buf_1
XDELAY3B late3  stage3      VDDL VSS sg13g2_buf_1
XON3     D3     T3 late3  VDDL VSS sg13g2_or2_1
XOFF3    DN3    T3 late3  VDDL VSS sg13g2_nand2_1

* Trim bit 4
XDELAY4A stage4 T4          VDDL VSS sg13g2_buf_1
XDELAY4B late4  stage4      VDDL VSS sg13g2_buf_1
XON4     D4     T4 late4  VDDL VSS sg13g2_or2_1
XOFF4    DN4    T4 late4  VDDL VSS sg13g2_nand2_1

* Trim bit 5
XDELAY5A stage5 T5          VDDL VSS sg13g2_buf_1
XDELAY5B late5  stage5      VDDL VSS sg13g2_buf_1
XON5     D5     T5 late5  VDDL VSS sg13g2_or2_1
XOFF5    DN5    T5 late5  VDDL VSS sg13g2_nand2_1

* Half-current flag
XHALF      HALF     HALF_IN       VDDL VSS sg13g2_buf_2

.ends logic_if
