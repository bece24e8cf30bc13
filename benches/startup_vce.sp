* startup_vce: highest npn13G2 Vce from a supply ramp, IREF on time, late and absent
* ----------------------------------------------------------------------------

.param tramp=20n
.csparam ramp = {tramp}
.csparam vcc_target = {vdd}
.csparam vddl_target = {vdd_logic}

VCC   VCC 0 pwl(0 0 {tramp} {vdd})
VDDL  VDDL 0 pwl(0 0 {tramp} {vdd_logic})
IREF  VCC IREF pwl(0 0 {tramp} 100u)

* ----------------------------------------------------------------------------
* Core, net names as in akamix
* ----------------------------------------------------------------------------
* RF and LO pins carry the largest coupling capacitors allowed, so that VBRF
* and VLO charge as slowly as they can. Code 32 on the DAC.
.subckt startup_core IREF VCC VDDL VSS
XGM   RFPI RFNI VBRF QEP QEN VSS rf_gm
XQUAD LOPI LONI VLO QEP QEN XP XN VSS lo_quad
XCLP  XP XN VLO VSS quad_clamp
XAMP  XP XN IFPI IFNI IFPI IFNI VBT VBP VCC VSS if_amp
XBIAS IREF VBRF VLO VBT VBP VBDAC VCC VSS bias
XDAC  VSS VSS VSS VSS VSS VDDL VDDL VDDL VDDL VDDL VDDL VSS VSS XP XN VBDAC VSS trim_dac
RLOAD IFPI IFNI 500
CRP   RFPI VSS 10p
CRN   RFNI VSS 10p
CLP   LOPI VSS 10p
CLN   LONI VSS 10p
.ends startup_core

XDUT  IREF VCC VDDL 0 startup_core

.options method=gear reltol=1e-3 klu
.control
set noaskquit
save all @iref[current]

* Steps scale with the ramp, 0.2 ns for the 20 ns ramp. Slow ramps keep
* 2 ns at most, because a larger step stopped the late IREF edge at
* slow_cold with 'timestep too small' in a Gm npn. IREF comes 280 ns after
* the ramp in the late case, 300 ns for the 20 ns ramp.
let step = ramp / 100
if step > 2n
  let step = 2n
end
let stop = ramp + 580n
let late_start = ramp + 280n
let late_end = late_start + 20n
let settle_from = 0.9 * ramp
set case_names = ( ramp late_iref no_iref )

let run = 1
while run <= 3
  if run = 2
    alter @iref[pwl] = [ 0 0 $&late_start 0 $&late_end 100u ]
  end
  if run = 3
    alter @iref[pwl] = [ 0 0 $&stop 0 ]
  end
  tran $&step $&stop 0 $&step
  set case = $case_names[$&run]

  * stimulus read back
  let vcc_end = v(vcc)[length(time) - 1]
  let vddl_end = v(vddl)[length(time) - 1]
  let iref_now = @iref[current]
  let iref_end = iref_now[length(time) - 1]
  if abs(vcc_end - vcc_target) > 1m
    echo "startup_vce: $case run ended with VCC at $&vcc_end V, not $&vcc_target V"
    quit 1
  end
  if abs(vddl_end - vddl_target) > 1m
    echo "startup_vce: $case run ended with VDDL at $&vddl_end V, not $&vddl_target V"
    quit 1
  end
  if run = 1
    if abs(iref_end - 100u) > 0.1u
      echo "startup_vce: IREF ended at $&iref_end A, not 100 uA"
      quit 1
    end
  end
  if run = 2
    let before = time lt late_start
    let leak = vecmax(abs(iref_now) * before)
    if leak > 1n
      echo "startup_vce: IREF carried $&leak A before its late start"
      quit 1
    end
    if abs(iref_end - 100u) > 0.1u
      echo "startup_vce: late IREF ended at $&iref_end A, not 100 uA"
      quit 1
    end
  end
  if run = 3
    let leak = vecmax(abs(iref_now))
    if leak > 1n
      echo "startup_vce: absent IREF carried $&leak A"
      quit 1
    end
  end

  * highest Vce of every group over the whole run
  .include $ROOT/benches/vce_groups.spice
  let worst = 0
  let worst_group = 0
  let group = 1
  while group <= vce_groups
    let peak = vecmax(vce$&group)
    if peak > worst
      let worst = peak
      let worst_group = group
    end
    let group = group + 1
  end
  if worst_group = 0
    echo "startup_vce: no Vce group was read in the $case run"
    quit 1
  end
  let trace = vce$&worst_group
  let index = 0
  let worst_time = 0
  while index < length(time)
    if trace[index] >= worst
      let worst_time = time[index]
    end
    let index = index + 1
  end
  let worst_ns = worst_time * 1e9
  echo "vce_{$case}_v = $&worst"
  echo "vce_{$case}_group = $&worst_group"
  echo "vce_{$case}_time_ns = $&worst_ns"
  let pick = worst_group
  echo "vce_{$case}: $vce_names[$&pick] at $&worst_ns ns"

  * bias settling after the supplies reach 90%, IREF on time
  if run = 1
    let latest = 0
    foreach node vbrf vlo vbt vbp vbdac
      let wave = v(xdut.$node)
      let final = mean(wave[length(time) - 20, length(time) - 1])
      let outside = abs(wave - final) gt 0.01 * abs(final)
      let index = length(time) - 1
      let found = 0
      while index > 0
        if found = 0
          if outside[index] > 0
            let found = 1
            if time[index] > latest
              let latest = time[index]
            end
          end
        end
        let index = index - 1
      end
    end
    let settle_ns = (latest - settle_from) * 1e9
    if latest < settle_from
      let settle_ns = 0
    end
    echo "bias_settle_ns = $&settle_ns"
  end

  let run = run + 1
end
.endc
.end
