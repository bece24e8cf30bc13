* ----------------------------------------------------------------------------
* if_amp.spice   Shunt-feedback IF stage with emitter followers
* ----------------------------------------------------------------------------
.subckt if_amp INP INN OUTP OUTN FBP FBN VBT VBP VCC VSS

* Input pair, eight separate instances a side
* 0.25 mA each. The input side INP drives collector CN and so output OUTN.
XQA1  CN INP TAIL VSS npn13G2 Nx=1
XQA2  CN INP TAIL VSS npn13G2 Nx=1
XQA3  CN INP TAIL VSS npn13G2 Nx=1
XQA4  CN INP TAIL VSS npn13G2 Nx=1
XQA5  CN INP TAIL VSS npn13G2 Nx=1
XQA6  CN INP TAIL VSS npn13G2 Nx=1
XQA7  CN INP TAIL VSS npn13G2 Nx=1
XQA8  CN INP TAIL VSS npn13G2 Nx=1
XQB1  CP INN TAIL VSS npn13G2 Nx=1
XQB2  CP INN TAIL VSS npn13G2 Nx=1
XQB3  CP INN TAIL VSS npn13G2 Nx=1
XQB4  CP INN TAIL VSS npn13G2 Nx=1
XQB5  CP INN TAIL VSS npn13G2 Nx=1
XQB6  CP INN TAIL VSS npn13G2 Nx=1
XQB7  CP INN TAIL VSS npn13G2 Nx=1
XQB8  CP INN TAIL VSS npn13G2 Nx=1

* Tail sink
XMT   TAIL VBT VSS VSS sg13_hv_nmos w=21u l=1u ng=4   ; 4 mA, hv so X may move with VCC
XMT2  TAIL VBT VSS VSS sg13_hv_nmos w=21u l=1u ng=4
XMT3  TAIL VBT VSS VSS sg13_hv_nmos w=21u l=1u ng=4
XMT4  TAIL VBT VSS VSS sg13_hv_nmos w=21u l=1u ng=4

* Collector loads
XRCN  VCC CN VSS rppd w=4u l=5u        ; 325 ohm, 0.65 V drop at 2 mA
XRCP  VCC CP VSS rppd w=4u l=5u

* Followers on one shared collector resistor
* Their sum current is constant, so one resistor keeps both Vce under 1.45 V
XQFN  FC CN OUTN VSS npn13G2 Nx=2      ; 2.5 mA, Nx=2 for margin to the model limit
XQFP  FC CP OUTP VSS npn13G2 Nx=2
XRFC  VCC FC VSS rppd w=8u l=3.9u      ; 125 ohm, 0.5 V at 4 mA
XCFC  FC VSS cap_cmim w=20u l=20u      ; 0.6 pF decoupling

* Follower sinks
XMSN  OUTN VBT VSS VSS sg13_hv_nmos w=75u l=1u ng=15  ; 2 mA follower plus 1.6 mA from RF
XMSP  OUTP VBT VSS VSS sg13_hv_nmos w=75u l=1u ng=15

* Feedback and common-mode resistors
* RF and RB of 470 ohm at 60 um2 or more each, for matching. RF returns
* through the FBN and FBP ports, which the level above joins to OUTN and
* OUTP, so that the stability testbench can break the loop outside.
XRFN  FBN INP VSS rppd w=6u l=10.8u    ; RF, sets the transimpedance
XRFP  FBP INN VSS rppd w=6u l=10.8u
XRBN  VCC INP VSS rppd w=6u l=10.8u    ; RB = RF, noise gain 2
XRBP  VCC INN VSS rppd w=6u l=10.8u

* Input filter
* The quad delivers the RF + LO sum at the level of the IF, 4.1 GHz with the
* RF at 2 GHz. Passed on, it clips the stage and takes the pair's Vce over
* 1.5 V. 1.5 pF across X against the loop's 25 ohm input makes a second
* pole, 7 dB down at 4.1 GHz and 0.6 dB at 1 GHz. Two plates crossed keep
* the bottom-plate load equal on INP and INN. A feedback capacitor across
* RF instead costs over twice the droop at 1 GHz for the same attenuation.
XCXA  INN INP cap_cmim w=22.3u l=22.3u  ; 0.75 pF, bottom plate on INP
XCXB  INP INN cap_cmim w=22.3u l=22.3u  ; bottom plate on INN

* Bleed, four separate instances a side
* Supplies the quad current so the feedback resistors carry only the balance.
* 0.5 V overdrive keeps the length draw small. L is 1 um, not 2 um, so the
* gate load on VBP settles within the start-up time.
XMBN1  INP VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
XMBN2  INP VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
XMBN3  INP VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
XMBN4  INP VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
XMBP1  INN VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
XMBP2  INN VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
XMBP3  INN VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
XMBP4  INN VBP VCC VCC sg13_hv_pmos w=175u l=1u ng=5
.ends if_amp
