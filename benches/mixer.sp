* mixer: start-up, calibration with the LO running, code sweep, 6 GHz tone
* ----------------------------------------------------------------------------
* Supplies ramp in 20 ns with the LO off, so the simulator takes coarse
* steps through the quiet bias phase, which lasts 210 ns from 90 % supply so
* that a bias slower than the 200 ns start-up limit shows. CLK starts at
* 229 ns, after that phase, and the LO at 242 ns. RST_N rises at 246 ns,
* while CLK is high, so the reset synchronizer releases the search at the
* falling edge at 251 ns and the SAR decides at the six CLK rising edges
* from 253 ns. The LO thus runs 11 ns before the first decision, as it did
* before the synchronizer moved RST_N 4 ns earlier, and is at full level
* 2 ns before RST_N. DONE rises near 277.3 ns and the landed code is
* measured from 278 ns. Three fixed codes are then forced for 3.5 ns each
* from 280 ns and released, and the RF tone starts at 290.5 ns. A mismatch
* sample stops after the code sweep.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=14.142m alo=0.4472 t_rf=290.5n t_lo=242n c_couple=10p
.param t_iref=0

* Supplies and reference
VCC   VCC  0 pwl(0 0 20n {vdd})
VDDL  VDDL 0 pwl(0 0 20n {vdd_logic})
IREF  VCC IREF pwl(0 0 {t_iref+1p} 0 {t_iref+20n} 100u)

* Calibration clock and reset, 50 ps edges through 50 ohm
VCLK  CLKS 0 pulse(0 {vdd_logic} 229n 50p 50p 1.95n 4n)
RCLK  CLKS CLK 50
VRST  RSTS 0 pwl(0 0 246n 0 246.05n {vdd_logic})
RRST  RSTS RST_N 50

* Override pins
* Codes 9, 32 and 54, which move every bit, for 3.5 ns each from 280 ns,
* then released. The sources change only at fixed times, so the deck needs
* no stop, alter or resume, one of which was once stepped over. RC gives
* 50 ps edges.
VOVE  OVES 0 pwl(0 0 280n 0 280.05n {vdd_logic} 290.5n {vdd_logic} 290.55n 0)
ROVE  OVES OVR_EN 100
COVE  OVR_EN 0 0.5p
VOV0  OVS0 0 pwl(0 0 280n 0 280.05n {vdd_logic} 283.5n {vdd_logic} 283.55n 0)
ROV0  OVS0 OVR0 100
COV0  OVR0 0 0.5p
VOV1  OVS1 0 pwl(0 0 287n 0 287.05n {vdd_logic} 290.5n {vdd_logic} 290.55n 0)
ROV1  OVS1 OVR1 100
COV1  OVR1 0 0.5p
VOV2  OVS2 0 pwl(0 0 287n 0 287.05n {vdd_logic} 290.5n {vdd_logic} 290.55n 0)
ROV2  OVS2 OVR2 100
COV2  OVR2 0 0.5p
VOV3  OVS3 0 pwl(0 0 280n 0 280.05n {vdd_logic} 283.5n {vdd_logic} 283.55n 0)
ROV3  OVS3 OVR3 100
COV3  OVR3 0 0.5p
VOV4  OVS4 0 pwl(0 0 287n 0 287.05n {vdd_logic} 290.5n {vdd_logic} 290.55n 0)
ROV4  OVS4 OVR4 100
COV4  OVR4 0 0.5p
VOV5  OVS5 0 pwl(0 0 283.5n 0 283.55n {vdd_logic} 290.5n {vdd_logic} 290.55n 0)
ROV5  OVS5 OVR5 100
COV5  OVR5 0 0.5p

* Mismatch probe
* Two identical hv NMOS outside the macro tell a mismatch sample from the
* nominal run, because only a sample draws them apart. A sample stops after
* the code sweep, since its rows take only the offsets and the step.
VPRB  PRB  0 1.2
VPRA  PRB  PRA 0
VPRC  PRB  PRC 0
XPRA  PRA  PRA 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XPRC  PRC  PRC 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* Trim and done pins drive a logic input each
CTR0  TRIM0 0 5f
CTR1  TRIM1 0 5f
CTR2  TRIM2 0 5f
CTR3  TRIM3 0 5f
CTR4  TRIM4 0 5f
CTR5  TRIM5 0 5f
CDN   DONE  0 5f

.include $ROOT/benches/board.spice
.include $ROOT/cells/akamix.spice
.include $ROOT/cells/sar_cal.spice

* Charge tolerance
* At the foot of the supply ramp the junction charges lie under the default
* chgtol of 10 fC, so the step grew to 0.4 ns within the first nanosecond,
* and fast_hot seed 6 stopped there with 'timestep too small' (failure
* note 58). 0.1 fC keeps the truncation error in control.
.options method=gear reltol=1e-3 xtrtol=7 klu chgtol=1e-16
.control
set noaskquit
set wr_singlescale
set wr_vecnames

op
let spread = abs(i(vpra) - i(vprc)) / abs(i(vpra))
echo "mismatch_spread = $&spread"
if spread > 1e-9
  echo "sample" > mixer_kind.txt
  let stop = 291e-9
else
  echo "nominal" > mixer_kind.txt
  let stop = 304e-9
end

save v(ifp) v(ifn) v(xdut.xcmp.inpf) v(xdut.xcmp.innf) i(vcc) i(vddl) v(vddl)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(done)
+ v(xdut.vlo) v(xdut.vbrf) v(xdut.xp) v(xdut.vbt) v(xdut.vbp) v(xdut.vbdac)
+ v(losp) v(losn) v(rfsp) v(rfsn)

tran 20p $&stop 0 0.5n

let vif = v(ifp) - v(ifn)
let vcmp = v(xdut.xcmp.inpf) - v(xdut.xcmp.innf)
let isupply = -(i(vcc) + i(vddl))
let vlo = v(xdut.vlo)
let vbrf = v(xdut.vbrf)
let vx = v(xdut.xp)
let vbt = v(xdut.vbt)
let vbp = v(xdut.vbp)
let vbdac = v(xdut.vbdac)
let vlosource = v(losp) - v(losn)
let vrfsource = v(rfsp) - v(rfsn)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
let trim5 = v(trim5)
let done = v(done)
wrdata mixer.dat vif vcmp isupply trim0 trim1 trim2 trim3 trim4 trim5 done vlo vbrf vx vbt vbp vbdac
+ vlosource vrfsource
.endc
.end
