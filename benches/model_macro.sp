* model_macro: the whole macro at 6 GHz and three forced codes
* ----------------------------------------------------------------------------
* The transistors' figures that the model is held to. The LO runs from the
* start. Codes 9 and 54 are forced by override for 8 and 6 ns with the RF
* port at rest, then code 32 with a 6 GHz tone at -30 dBm from 14 ns, whose
* 100 MHz IF is read over one period from 17 ns. RST_N stays low, so the
* half-unit sink is on, as in model_if_amp.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=14.142m alo=0.4472 t_rf=14n t_lo=0 c_couple=10p

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF 100u

* Logic pins at rest, override on
VLOW  LOW 0 0
VHIGH HIGH 0 {vdd_logic}
RCLK  CLK LOW 1k
RRST  RST_N LOW 1k
ROVE  OVR_EN HIGH 1k

* Codes 9, 54 and 32, 50 ps edges through RC
VOV0  OVS0 0 pwl(0 {vdd_logic} 8n {vdd_logic} 8.05n 0)
ROV0  OVS0 OVR0 100
COV0  OVR0 0 0.5p
VOV1  OVS1 0 pwl(0 0 8n 0 8.05n {vdd_logic} 14n {vdd_logic} 14.05n 0)
ROV1  OVS1 OVR1 100
COV1  OVR1 0 0.5p
VOV2  OVS2 0 pwl(0 0 8n 0 8.05n {vdd_logic} 14n {vdd_logic} 14.05n 0)
ROV2  OVS2 OVR2 100
COV2  OVR2 0 0.5p
VOV3  OVS3 0 pwl(0 {vdd_logic} 8n {vdd_logic} 8.05n 0)
ROV3  OVS3 OVR3 100
COV3  OVR3 0 0.5p
VOV4  OVS4 0 pwl(0 0 8n 0 8.05n {vdd_logic} 14n {vdd_logic} 14.05n 0)
ROV4  OVS4 OVR4 100
COV4  OVR4 0 0.5p
VOV5  OVS5 0 pwl(0 0 8n 0 8.05n {vdd_logic})
ROV5  OVS5 OVR5 100
COV5  OVR5 0 0.5p

* Trim pins drive a logic input each
CTR0  TRIM0 0 5f
CTR1  TRIM1 0 5f
CTR2  TRIM2 0 5f
CTR3  TRIM3 0 5f
CTR4  TRIM4 0 5f
CTR5  TRIM5 0 5f

.include $ROOT/benches/board.spice
.include $ROOT/cells/akamix.spice

.options method=gear reltol=1e-3 xtrtol=7 klu
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(losp) v(losn) v(rfsp) v(rfsn) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(trim4) v(trim5)
tran 1p 27n 0 4p
let vif = v(ifp) - v(ifn)
let vlosource = v(losp) - v(losn)
let vrfsource = v(rfsp) - v(rfsn)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
wrdata model_macro.dat vif vlosource vrfsource trim0 trim1 trim2 trim3 trim4 trim5
.endc
.end
