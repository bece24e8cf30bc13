* headroom: highest npn13G2 collector-emitter voltage, LO 0 dBm, RF -8 dBm
* ----------------------------------------------------------------------------
* Biased macro, code 32 by override, RF at -8 dBm and LO at 0 dBm, both in
* total. Two runs: a 6 GHz RF with a 5.9 GHz LO, then the bottom of the band,
* a 2 GHz RF with a 2.1 GHz LO, whose RF + LO sum at 4.1 GHz lies in the
* output stage's band. The worst of the two is reported. The Vce groups are
* shared with the start-up testbench.
* ----------------------------------------------------------------------------

.param frf=6.0g flo=5.9g arf=0.1784 alo=0.4472 t_rf=0 t_lo=0 c_couple=10p
.param frf_low=2.0g flo_low=2.1g
.csparam tone_rf = {frf}
.csparam tone_lo = {flo}
.csparam tone_rf_low = {frf_low}
.csparam tone_lo_low = {flo_low}
.csparam rf_emf = {arf}
.csparam lo_emf = {alo}
.csparam rf_delay = {t_rf}
.csparam lo_delay = {t_lo}

* IREF cases
* iref_ua sets the final IREF. With iref_late_ns above zero, IREF starts at
* 1 nA and rises over iref_edge_ns from that time, while the LO runs. An
* absent IREF is taken as 1 nA, because with none the operating point
* failed at cold_high.
.param iref_ua=100 iref_late_ns=0 iref_edge_ns=10 iref_absent_ua=0.001
.csparam iref_target = {iref_ua * 1e-6}
.csparam iref_absent = {iref_absent_ua * 1e-6}
.csparam late = {iref_late_ns * 1e-9}
.csparam edge = {iref_edge_ns * 1e-9}

VCC   VCC 0 {vdd}
VDDL  VDDL 0 {vdd_logic}
IREF  VCC IREF pwl(0 {iref_late_ns > 0 ? iref_absent_ua * 1e-6 : iref_ua * 1e-6}
+     {max(iref_late_ns, 1) * 1e-9} {iref_late_ns > 0 ? iref_absent_ua * 1e-6 : iref_ua * 1e-6}
+     {(max(iref_late_ns, 1) + iref_edge_ns) * 1e-9} {iref_ua * 1e-6})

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
save v(vcc) v(iref) @iref[current] v(rfsp) v(rfsn) v(losp) v(losn) v(xdut.qep) v(xdut.qen) v(xdut.xp) v(xdut.xn) v(xdut.vbrf) v(xdut.vlo) v(xdut.ifpi) v(xdut.ifni) v(xdut.xgm.ep1) v(xdut.xgm.ep2) v(xdut.xgm.ep3) v(xdut.xgm.ep4) v(xdut.xgm.ep5) v(xdut.xgm.ep6) v(xdut.xgm.ep7) v(xdut.xgm.ep8) v(xdut.xgm.en1) v(xdut.xgm.en2) v(xdut.xgm.en3) v(xdut.xgm.en4) v(xdut.xgm.en5) v(xdut.xgm.en6) v(xdut.xgm.en7) v(xdut.xgm.en8) v(xdut.xamp.cn) v(xdut.xamp.cp) v(xdut.xamp.fc) v(xdut.xamp.tail) v(xdut.xbias.n1) v(xdut.xbias.nr) v(xdut.xbias.vbc) v(xdut.xbias.esv) v(xdut.xbias.esk) v(xdut.xbias.drop) v(xdut.xbias.mc1) v(xdut.xbias.em1) v(xdut.xbias.mct) v(xdut.xbias.et) v(xdut.xbias.rc) v(xdut.xbias.re) v(xdut.xbias.keeptop) v(xdut.xbias.keepmid) v(xdut.xbias.keepr) v(xdut.xbias.kref) v(xdut.xbias.kcol) v(xdut.xbias.kemit) v(xdut.xbias.lobase) v(xdut.xbias.lomid) v(xdut.xbias.loref)

* Run length
* The late case runs 5 ns past the end of the IREF edge, where its Vce
* peaks.
let stop = 15n
set case = max
if late > 0
  let stop = late + edge + 5n
  set case = late_iref
else
  if iref_target <= iref_absent
    set case = no_iref
  end
end
set tone_names = ( mid low )
let worst_all = 0
let worst_all_group = 0
let worst_all_ns = 0
let worst_all_tone = 0

let run = 1
while run <= 2
  let rf_hz = tone_rf
  let lo_hz = tone_lo
  if run = 2
    let rf_hz = tone_rf_low
    let lo_hz = tone_lo_low
    alter @vrfp[sin] = [ 0 $&rf_emf $&rf_hz $&rf_delay ]
    alter @vrfn[sin] = [ 0 -$&rf_emf $&rf_hz $&rf_delay ]
    alter @vlop[sin] = [ 0 $&lo_emf $&lo_hz $&lo_delay ]
    alter @vlon[sin] = [ 0 -$&lo_emf $&lo_hz $&lo_delay ]
  end
  set tone = $tone_names[$&run]
  tran 1p $&stop 0 6p

  * stimulus read back: IREF, and each tone's frequency over ten periods
  * and its differential EMF over the window, which shows both sides and
  * their antiphase
  let iref_now = @iref[current]
  let iref_end = iref_now[length(time) - 1]
  if abs(iref_end - iref_target) > 0.1u
    echo "headroom: IREF ended at $&iref_end A, not $&iref_target A"
    quit 1
  end
  if late > 0
    let before = time lt late
    let leak = vecmax(abs(iref_now - iref_absent) * before)
    if leak > 0.1n
      echo "headroom: IREF moved by $&leak A from $&iref_absent A before its late start"
      quit 1
    end
  else
    let spread = vecmax(abs(iref_now - iref_target))
    if spread > 0.1n
      echo "headroom: IREF moved by $&spread A from $&iref_target A"
      quit 1
    end
  end
  meas tran rf_first when v(rfsp)=0 rise=1 td=5n
  meas tran rf_last when v(rfsp)=0 rise=11 td=5n
  meas tran lo_first when v(losp)=0 rise=1 td=5n
  meas tran lo_last when v(losp)=0 rise=11 td=5n
  let in_window = time ge 5n
  let rf_diff = (v(rfsp) - v(rfsn)) * in_window
  let lo_diff = (v(losp) - v(losn)) * in_window
  let rf_pp = vecmax(rf_diff) - vecmin(rf_diff)
  let lo_pp = vecmax(lo_diff) - vecmin(lo_diff)
  let rf_ran = 10 / (rf_last - rf_first)
  let lo_ran = 10 / (lo_last - lo_first)
  if abs(rf_ran / rf_hz - 1) > 0.01
    echo "headroom: the $tone RF ran at $&rf_ran Hz, not $&rf_hz Hz"
    quit 1
  end
  if abs(lo_ran / lo_hz - 1) > 0.01
    echo "headroom: the $tone LO ran at $&lo_ran Hz, not $&lo_hz Hz"
    quit 1
  end
  if abs(rf_pp / (4 * rf_emf) - 1) > 0.01
    echo "headroom: the $tone RF EMF was $&rf_pp V differential peak to peak, not four times $&rf_emf V"
    quit 1
  end
  if abs(lo_pp / (4 * lo_emf) - 1) > 0.01
    echo "headroom: the $tone LO EMF was $&lo_pp V differential peak to peak, not four times $&lo_emf V"
    quit 1
  end
  let rf_ghz = rf_ran / 1e9
  let lo_ghz = lo_ran / 1e9
  echo "rf_{$tone}_ghz = $&rf_ghz"
  echo "lo_{$tone}_ghz = $&lo_ghz"

  .include $ROOT/benches/vce_groups.spice

  * worst group and the time of its peak, after 5 ns of settling
  let window = time ge 5n
  let worst = 0
  let worst_group = 0
  let group = 1
  while group <= vce_groups
    let peak = vecmax(vce$&group * window)
    if peak > worst
      let worst = peak
      let worst_group = group
    end
    let group = group + 1
  end
  if worst_group = 0
    echo "headroom: no Vce group was read in the $tone run"
    quit 1
  end
  let trace = vce$&worst_group * window
  let index = 0
  let worst_time = 0
  while index < length(time)
    if trace[index] >= worst
      let worst_time = time[index]
    end
    let index = index + 1
  end
  let worst_ns = worst_time * 1e9
  echo "vce_{$case}_{$tone}_v = $&worst"
  let pick = worst_group
  echo "vce_{$case}_{$tone}: $vce_names[$&pick] at $&worst_ns ns"
  if worst > worst_all
    let worst_all = worst
    let worst_all_group = worst_group
    let worst_all_ns = worst_ns
    let worst_all_tone = run
  end
  let run = run + 1
end

echo "vce_{$case}_v = $&worst_all"
echo "vce_{$case}_group = $&worst_all_group"
echo "vce_{$case}_time_ns = $&worst_all_ns"
let pick = worst_all_group
let which = worst_all_tone
echo "vce_{$case}: $vce_names[$&pick] at $&worst_all_ns ns, $tone_names[$&which] tones"
.endc
.end
