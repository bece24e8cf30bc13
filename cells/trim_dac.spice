* ------------------------------------------------------------------------------
* trim_dac.spice
* Six-bit offset-trim current DAC, offset-binary sink
* ------------------------------------------------------------------------------

.subckt trim_dac D0 D1 D2 D3 D4 D5 DN0 DN1 DN2 DN3 DN4 DN5 HALF OUTP OUTN VBDAC VSS

* ---- Steering switches -------------------------------------------------------

* Each switch is one unit device repeated with m= once per unit, so every tail
* carries the same parasitics per unit and the tail recovery after the 31 to 32
* step cancels between the MSB and the lower bits. One fingered switch per bit
* would settle about twice as slowly.

Xsteerp0    OUTP D0   tail0    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1    ; shared drain, tail 0.33 V at slow_cold
Xsteern0    OUTN DN0  tail0    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1    ; shared drain, tail 0.33 V at slow_cold
Xsteerp1    OUTP D1   tail1    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=2    ; shared drain, tail 0.33 V at slow_cold
Xsteern1    OUTN DN1  tail1    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=2    ; shared drain, tail 0.33 V at slow_cold
Xsteerp2    OUTP D2   tail2    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=4    ; shared drain, tail 0.33 V at slow_cold
Xsteern2    OUTN DN2  tail2    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=4    ; shared drain, tail 0.33 V at slow_cold
Xsteerp3    OUTP D3   tail3    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=8    ; shared drain, tail 0.33 V at slow_cold
Xsteern3    OUTN DN3  tail3    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=8    ; shared drain, tail 0.33 V at slow_cold
Xsteerp4    OUTP D4   tail4    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=16   ; shared drain, tail 0.33 V at slow_cold
Xsteern4    OUTN DN4  tail4    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=16   ; shared drain, tail 0.33 V at slow_cold
Xsteerp5    OUTP D5   tail5    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=32   ; shared drain, tail 0.33 V at slow_cold
Xsteern5    OUTN DN5  tail5    VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=32   ; shared drain, tail 0.33 V at slow_cold
Xsteerhalf  OUTN HALF tailhalf VSS sg13_hv_nmos w=1u l=0.45u ng=2 m=1    ; same unit switch as the bits

* ---- Unit current sources ----------------------------------------------------

* The unit finger is w=1.06u l=2u. At 1.3 uA it runs 0.25 V above
* threshold, which puts the knee near 0.25 V and gives about 4% sigma per
* unit. Each bit is one device of 2^k unit fingers, so its mismatch scales
* with its area and the finger geometry matches the unit.
*
* The fingers are 6% wider than the reference fingers in the bias, so that
* the step keeps its 0.984 mV floor at fast_hot with three sigmas of its
* spread over the seeds. With equal fingers the step there was 1.003 mV
* with a 0.011 mV sigma over ten seeds. 3% wider gave 1.022 mV, but on the
* draw of the CI run on commit 0965ba2 the sigma was 0.019 mV and the
* lowest seed 1.005 mV, under two sigmas of room. The slow_cold step of
* about 1.27 mV still leaves the residual inside its budget.

Xsource0    tail0    VBDAC VSS VSS sg13_hv_nmos w=1.06u l=2u ng=1    ; 1 unit
Xsource1    tail1    VBDAC VSS VSS sg13_hv_nmos w=2.12u l=2u ng=2    ; 2 units
Xsource2    tail2    VBDAC VSS VSS sg13_hv_nmos w=4.24u l=2u ng=4    ; 4 units
Xsource3    tail3    VBDAC VSS VSS sg13_hv_nmos w=8.48u l=2u ng=8    ; 8 units
Xsource4    tail4    VBDAC VSS VSS sg13_hv_nmos w=16.96u l=2u ng=16   ; 16 units
Xsource5    tail5    VBDAC VSS VSS sg13_hv_nmos w=33.92u l=2u ng=32   ; 32 units
Xsourcehalf tailhalf VBDAC VSS VSS sg13_hv_nmos w=1.06u l=2u ng=1    ; half LSB, OUTN only

.ends trim_dac
