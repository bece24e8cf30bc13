* ----------------------------------------------------------------------------
* board.spice   Macro with its sources, coupling and IF load
* ----------------------------------------------------------------------------
* The deck sets frf flo arf alo t_rf t_lo c_couple and drives VCC, VDDL,
* IREF and the logic pins.

XDUT  RFP RFN LOP LON IFP IFN IREF CLK RST_N DONE
+     TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OVR_EN OVR0 OVR1 OVR2 OVR3 OVR4 OVR5
+     VCC VDDL 0 akamix

* RF, 50 ohm a side, antiphase
VRFP  RFSP 0 sin(0 {arf} {frf} {t_rf})
VRFN  RFSN 0 sin(0 {-arf} {frf} {t_rf})
RRFP  RFSP RFCP 50
RRFN  RFSN RFCN 50
CRFP  RFCP RFP {c_couple}
CRFN  RFCN RFN {c_couple}

* LO, 50 ohm a side, antiphase
* The generator's amplitude rises over t_soft as a raised cosine. A sine
* that starts at full slope stopped fast_hot mixer runs with 'timestep too
* small' just before the LO started. The sine sources stay plain SIN sources
* so that a deck can alter their frequency.
.param t_soft=2n
VLOP  LOSA 0 sin(0 {alo} {flo} {t_lo})
VLON  LOSB 0 sin(0 {-alo} {flo} {t_lo})
BLOP  LOSP 0 V = v(LOSA) * (time < {t_lo} ? 0 : (time < {t_lo + t_soft} ?
+     0.5 - 0.5 * cos(pi * (time - {t_lo}) / {t_soft}) : 1))
BLON  LOSN 0 V = v(LOSB) * (time < {t_lo} ? 0 : (time < {t_lo + t_soft} ?
+     0.5 - 0.5 * cos(pi * (time - {t_lo}) / {t_soft}) : 1))
RLOP  LOSP LOCP 50
RLON  LOSN LOCN 50
CLOP  LOCP LOP {c_couple}
CLON  LOCN LON {c_couple}

* Next stage input
RIF   IFP IFN 500
CIFP  IFP 0 0.5p
CIFN  IFN 0 0.5p
