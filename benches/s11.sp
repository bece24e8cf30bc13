* s11: RF port reflection, differential mode, 50 ohm a side
* ----------------------------------------------------------------------------
* One 100 ohm differential port across the RF pins and a 500 ohm port as
* the IF load. LO pins terminated in 50 ohm a side at rest, trim code
* forced to 32.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=0 alo=0 t_rf=0 t_lo=0 c_couple=10p

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF 100u

VLOW  LOW 0 0
VHIGH HIGH 0 {vdd_logic}
RCLK  CLK LOW 1k
RRST  RST_N LOW 1k
ROVE  OVR_EN HIGH 1k
ROV0  OVR0 LOW 1k
ROV1  OVR1 LOW 1k
ROV2  OVR2 LOW 1k
ROV3  OVR3 LOW 1k
ROV4  OVR4 LOW 1k
ROV5  OVR5 HIGH 1k

XDUT  RFP RFN LOP LON IFP IFN IREF CLK RST_N DONE
+     TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OVR_EN OVR0 OVR1 OVR2 OVR3 OVR4 OVR5
+     VCC VDDL 0 akamix

* Port through the coupling capacitors
VPORT RFCP RFCN dc 0 ac 1 portnum 1 z0 100
CRFP  RFCP RFP {c_couple}
CRFN  RFCN RFN {c_couple}
RDCP  RFCP 0 1meg
RDCN  RFCN 0 1meg

* LO terminated, IF loaded
RLOP  LOP LOC 50
RLON  LON LOC 50
CLOC  LOC 0 10p
VPIF  IFP IFN dc 0 ac 0 portnum 2 z0 500
CIFP  IFP 0 0.5p
CIFN  IFN 0 0.5p

.include $ROOT/cells/akamix.spice
.include $ROOT/cells/sar_cal.spice

.control
set noaskquit
sp lin 81 2g 10g
let s11_db = db(s_1_1)
let worst = vecmax(s11_db)
let at_10g = s11_db[80]
echo "s11_max_db = $&worst"
echo "s11_10g_db = $&at_10g"

* Curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata s11.dat s11_db
.endc
.end
