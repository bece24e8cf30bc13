* compression: input 1 dB compression point at 6 GHz RF, 100 MHz IF, 0 dBm LO
* ----------------------------------------------------------------------------
* The trim code is forced to 32 by override. One transient steps the
* available RF power (EMF^2 / 8 / 100 ohm, differential) every 12.5 ns:
* -30 dBm as the small-signal reference, then -8, -6, -4, -3, -2 and 0 dBm.
* Each step is measured over its last 10 ns, one IF period, which settles
* within 0.01 dB of a window 5 ns later. The steps fall on whole RF periods,
* so the source amplitude changes at a zero crossing, and ifmeas.py reads
* each step's amplitude back.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=14.142m alo=0.4472 t_rf=0 t_lo=0 c_couple=10p

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF 100u

* Logic pins at rest, override to code 32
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

.include $ROOT/benches/board.spice
.include $ROOT/cells/akamix.spice
.include $ROOT/cells/sar_cal.spice

.options method=gear reltol=1e-3 xtrtol=7 klu
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(losp) v(losn) v(rfsp) v(rfsn)
stop when time = 12.5n
stop when time = 25n
stop when time = 37.5n
stop when time = 50n
stop when time = 62.5n
stop when time = 75n
tran 1p 87.5n 0 4p

* -8 dBm
alter @vrfp[sin] = [ 0 178.039m 6.0g 0 ]
alter @vrfn[sin] = [ 0 -178.039m 6.0g 0 ]
resume

* -6 dBm
alter @vrfp[sin] = [ 0 224.138m 6.0g 0 ]
alter @vrfn[sin] = [ 0 -224.138m 6.0g 0 ]
resume

* -4 dBm
alter @vrfp[sin] = [ 0 282.173m 6.0g 0 ]
alter @vrfn[sin] = [ 0 -282.173m 6.0g 0 ]
resume

* -3 dBm
alter @vrfp[sin] = [ 0 316.603m 6.0g 0 ]
alter @vrfn[sin] = [ 0 -316.603m 6.0g 0 ]
resume

* -2 dBm
alter @vrfp[sin] = [ 0 355.234m 6.0g 0 ]
alter @vrfn[sin] = [ 0 -355.234m 6.0g 0 ]
resume

* 0 dBm
alter @vrfp[sin] = [ 0 447.214m 6.0g 0 ]
alter @vrfn[sin] = [ 0 -447.214m 6.0g 0 ]
resume

let vif = v(ifp) - v(ifn)
let vlosource = v(losp) - v(losn)
let vrfsource = v(rfsp) - v(rfsn)
wrdata compression.dat vif vlosource vrfsource
.endc
.end
