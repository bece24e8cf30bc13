* noise: double-sideband noise figure at 6 GHz, estimate from .noise
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the figure is an estimate from .noise with the quad held in
* each of its two switching states. A DC current into LOP and out of LON
* sets the LO pins about 0.45 V apart, the peak of the 0 dBm LO, first one
* way and then the other. The current source adds no noise and is open for
* AC, so the LO port keeps its 50 ohm source and coupling capacitors.
*
* In each state two AC runs give the transfer to the IF output from the
* differential RF source EMF (te) and from a differential current injected
* at the quad collectors X (tx), and .noise gives the output noise density
* of every device at the IF and at n LO + IF. ifmeas.py noise takes the
* quad as a hard switch, a square wave that converts the bands n LO +- IF
* (odd n) with the gain 2/(n pi):
*
*   N_rf = sum of 2 (2/(n pi))^2 front(n LO + IF) / tx(n LO + IF)^2, n = 1 to 7
*   N_if = back(IF) / tx(IF)^2
*   F    = (N_rf + N_if) / (2 (2/pi)^2 source(LO + IF) / tx(LO + IF)^2)
*
* The front is the RF source, the RF lines, rf_gm and the bias, whose noise
* is converted with the signal, and the back is everything after the quad.
* Each band n LO + IF stands for both of its sidebands, and the source is
* referred to 290 K. The two states are averaged. The estimate reads low by
* the noise the quad and the LO port add while the quad switches, which no
* static state has, and by the bands above 7 LO. The bias, counted in both
* bands, reads high by a negligible amount. The 500 ohm load belongs to the
* next stage and is left out. Devices whose noise reads negative are left
* out and their total is printed.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=0 alo=0 t_rf=0 t_lo=0 c_couple=10p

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

* Quad state, LOP high
ILO   LON LOP dc 4.472m

* Test current at X, read back through VINJ
IINJ  XDUT.XN INJ dc 0 ac 0
VINJ  INJ XDUT.XP dc 0

.include $ROOT/benches/board.spice
.include $ROOT/cells/akamix.spice
.include $ROOT/cells/sar_cal.spice

* No klu in this deck: KLU breaks .noise.
.control
set noaskquit
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
set grid = ( lin 8 100meg 41.4g )

foreach state a b
  op
  let lo_level = v(lop) - v(lon)
  set op_plot = $curplot

  * transfer from the RF source EMF
  alter @vrfp[acmag] = 1
  alter @vrfn[acmag] = -1
  ac $grid
  let te = mag(v(ifp) - v(ifn))
  let emf = mag(v(rfsp) - v(rfsn))
  set emf_plot = $curplot
  alter @vrfp[acmag] = 0
  alter @vrfn[acmag] = 0

  * transfer from a current at X
  alter @iinj[acmag] = 1
  ac $grid
  let tx = mag(v(ifp) - v(ifn))
  let injected = mag(i(vinj))
  let te = {$emf_plot}.te
  let emf = {$emf_plot}.emf
  let lo_level = tx * 0 + {$op_plot}.lo_level
  wrdata transfer_{$state}.dat te tx emf injected lo_level
  alter @iinj[acmag] = 0

  * device noise
  noise v(ifp,ifn) vrfp $grid 1
  setplot previous
  write noise_{$state}.raw

  let flipped = -@ilo[dc]
  alter @ilo[dc] = $&flipped
end
.endc
.end
