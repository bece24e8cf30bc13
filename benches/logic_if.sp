logic_if: trim driver overlap, half flag delay and supply current
* ============================================================================
* logic_if.sp    Trim driver overlap, delay and current
* ============================================================================

.param cload_switch = 10f
.param tedge        = 75p

* Supplies
* The logic supply is fed through 1 ohm. From an ideal source the run stopped
* on 'timestep too small' in the source's current at the first trim edge.
VL    vddl_s 0 {vdd_logic}
RL    vddl_s VDDL 1

* Analog supply. The block does not use it, but signoff refuses a deck
* without {vdd} at corners that set it.
VCC   VCC    0 {vdd}

* Trim code, stepped every 4 ns like the search
* Codes 000000 101010 010101 111111 000000 100000 010000 011000 010100
* 010110 010111 000000, one per cycle from 2 ns
.func at(n) {2n + 4n*n}
VT5   t5_s 0 PWL(0 0 {at(1)} 0 {at(1)+tedge} {vdd_logic} {at(2)} {vdd_logic} {at(2)+tedge} 0
+ {at(3)} 0 {at(3)+tedge} {vdd_logic} {at(4)} {vdd_logic} {at(4)+tedge} 0
+ {at(5)} 0 {at(5)+tedge} {vdd_logic} {at(6)} {vdd_logic} {at(6)+tedge} 0)
VT4   t4_s 0 PWL(0 0 {at(2)} 0 {at(2)+tedge} {vdd_logic} {at(4)} {vdd_logic} {at(4)+tedge} 0
+ {at(6)} 0 {at(6)+tedge} {vdd_logic} {at(11)} {vdd_logic} {at(11)+tedge} 0)
VT3   t3_s 0 PWL(0 0 {at(1)} 0 {at(1)+tedge} {vdd_logic} {at(2)} {vdd_logic} {at(2)+tedge} 0
+ {at(3)} 0 {at(3)+tedge} {vdd_logic} {at(4)} {vdd_logic} {at(4)+tedge} 0
+ {at(7)} 0 {at(7)+tedge} {vdd_logic} {at(8)} {vdd_logic} {at(8)+tedge} 0)
VT2   t2_s 0 PWL(0 0 {at(2)} 0 {at(2)+tedge} {vdd_logic} {at(4)} {vdd_logic} {at(4)+tedge} 0
+ {at(8)} 0 {at(8)+tedge} {vdd_logic} {at(11)} {vdd_logic} {at(11)+tedge} 0)
VT1   t1_s 0 PWL(0 0 {at(1)} 0 {at(1)+tedge} {vdd_logic} {at(2)} {vdd_logic} {at(2)+tedge} 0
+ {at(3)} 0 {at(3)+tedge} {vdd_logic} {at(4)} {vdd_logic} {at(4)+tedge} 0
+ {at(9)} 0 {at(9)+tedge} {vdd_logic} {at(11)} {vdd_logic} {at(11)+tedge} 0)
VT0   t0_s 0 PWL(0 0 {at(2)} 0 {at(2)+tedge} {vdd_logic} {at(4)} {vdd_logic} {at(4)+tedge} 0
+ {at(10)} 0 {at(10)+tedge} {vdd_logic} {at(11)} {vdd_logic} {at(11)+tedge} 0)
RT5   t5_s   T5 100
RT4   t4_s   T4 100
RT3   t3_s   T3 100
RT2   t2_s   T2 100
RT1   t1_s   T1 100
RT0   t0_s   T0 100

* Half-current flag
VHF   half_s 0 PWL(0 {vdd_logic} {at(11)} {vdd_logic} {at(11)+tedge} 0)
RHF   half_s HALF_IN 100

* Device under test
XDUT  T0 T1 T2 T3 T4 T5 HALF_IN
+ D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5 HALF VDDL 0 logic_if

* Loads
* DAC switch gates
CD0   D0  0 {cload_switch}
CD1   D1  0 {cload_switch}
CD2   D2  0 {cload_switch}
CD3   D3  0 {cload_switch}
CD4   D4  0 {cload_switch}
CD5   D5  0 {cload_switch}
CDN0  DN0 0 {cload_switch}
CDN1  DN1 0 {cload_switch}
CDN2  DN2 0 {cload_switch}
CDN3  DN3 0 {cload_switch}
CDN4  DN4 0 {cload_switch}
CDN5  DN5 0 {cload_switch}
CHF   HALF    0 {cload_switch}

.options method=gear reltol=1e-4
.tran 5p 50n

.control
run

* Overlap of D and DN at each of the first two rises and falls of every bit
let overlap_min = 1
let overlap_max = 0
foreach bit 0 1 2 3 4 5
  foreach edge 1 2
    meas tran on_rise  when v(d$bit)=0.6  rise=$edge
    meas tran off_fall when v(dn$bit)=0.6 fall=$edge
    meas tran off_rise when v(dn$bit)=0.6 rise=$edge
    meas tran on_fall  when v(d$bit)=0.6  fall=$edge
    let overlap_rise = off_fall - on_rise
    let overlap_fall = on_fall - off_rise
    if overlap_rise > overlap_max
      let overlap_max = overlap_rise
    end
    if overlap_fall > overlap_max
      let overlap_max = overlap_fall
    end
    if overlap_rise < overlap_min
      let overlap_min = overlap_rise
    end
    if overlap_fall < overlap_min
      let overlap_min = overlap_fall
    end
  end
end
let overlap_min_ps = overlap_min*1e12
let overlap_max_ps = overlap_max*1e12

* Half flag buffer
meas tran half_in_fall  when v(half_in)=0.6 fall=1
meas tran half_out_fall when v(half)=0.6    fall=1
let half_delay_ps = (half_out_fall - half_in_fall)*1e12

* Supply current of the search pattern
meas tran charge_search integ i(vl) from=2n  to=46n
let current_ua = -charge_search/44n*1e6

echo "overlap_min_ps = $&overlap_min_ps"
echo "overlap_max_ps = $&overlap_max_ps"
echo "half_delay_ps = $&half_delay_ps"
echo "current_ua = $&current_ua"
.endc

.end
