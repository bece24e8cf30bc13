* ----------------------------------------------------------------------------
* vce_groups.spice   npn13G2 collector-emitter voltages of the core
* ----------------------------------------------------------------------------
* Included in .control after a run, with the core as XDUT and VCC and IREF
* at the top level. Devices that share collector and emitter share a group.

* rf_gm pair
let vce1 = v(xdut.qep) - v(xdut.xgm.ep1)
let vce2 = v(xdut.qep) - v(xdut.xgm.ep2)
let vce3 = v(xdut.qep) - v(xdut.xgm.ep3)
let vce4 = v(xdut.qep) - v(xdut.xgm.ep4)
let vce5 = v(xdut.qep) - v(xdut.xgm.ep5)
let vce6 = v(xdut.qep) - v(xdut.xgm.ep6)
let vce7 = v(xdut.qep) - v(xdut.xgm.ep7)
let vce8 = v(xdut.qep) - v(xdut.xgm.ep8)
let vce9 = v(xdut.qen) - v(xdut.xgm.en1)
let vce10 = v(xdut.qen) - v(xdut.xgm.en2)
let vce11 = v(xdut.qen) - v(xdut.xgm.en3)
let vce12 = v(xdut.qen) - v(xdut.xgm.en4)
let vce13 = v(xdut.qen) - v(xdut.xgm.en5)
let vce14 = v(xdut.qen) - v(xdut.xgm.en6)
let vce15 = v(xdut.qen) - v(xdut.xgm.en7)
let vce16 = v(xdut.qen) - v(xdut.xgm.en8)

* lo_quad, eight instances a group
let vce17 = v(xdut.xp) - v(xdut.qep)
let vce18 = v(xdut.xn) - v(xdut.qep)
let vce19 = v(xdut.xp) - v(xdut.qen)
let vce20 = v(xdut.xn) - v(xdut.qen)

* if_amp pair and followers
let vce21 = v(xdut.xamp.cn) - v(xdut.xamp.tail)
let vce22 = v(xdut.xamp.cp) - v(xdut.xamp.tail)
let vce23 = v(xdut.xamp.fc) - v(xdut.ifni)
let vce24 = v(xdut.xamp.fc) - v(xdut.ifpi)

* quad_clamp
let vce25 = v(xdut.xp) - v(xdut.vlo)
let vce26 = v(xdut.xn) - v(xdut.vlo)

* bias
let vce27 = v(iref) - v(xdut.xbias.n1)
let vce28 = v(xdut.xbias.n1) - v(xdut.xbias.nr)
let vce29 = v(xdut.xbias.vbc) - v(xdut.vbrf)
let vce30 = v(vcc) - v(xdut.xbias.vbc)
let vce31 = v(xdut.vbrf) - v(xdut.xbias.esv)
let vce32 = v(xdut.xbias.mc1) - v(xdut.xbias.em1)
let vce33 = v(xdut.xbias.mct) - v(xdut.xbias.et)
let vce34 = v(xdut.xbias.rc) - v(xdut.xbias.re)
let vce35 = v(xdut.xbias.keeptop) - v(xdut.xbias.keepmid)
let vce36 = v(xdut.xbias.keepmid) - v(xdut.xbias.keepr)
let vce37 = v(xdut.xbias.lobase) - v(xdut.xbias.lomid)
let vce38 = v(xdut.xbias.lomid) - v(xdut.xbias.loref)
let vce39 = v(vcc) - v(xdut.vlo)
let vce40 = v(xdut.vbrf) - v(xdut.xbias.esk)
let vce41 = v(xdut.xbias.drop) - v(xdut.xbias.esv)
let vce42 = v(xdut.xbias.kref)
let vce43 = v(xdut.xbias.kcol) - v(xdut.xbias.kemit)

* Group count and names
let vce_groups = 43
set vce_names = ( xgm.xqp1 xgm.xqp2 xgm.xqp3 xgm.xqp4 xgm.xqp5 xgm.xqp6 xgm.xqp7 xgm.xqp8 xgm.xqn1 xgm.xqn2 xgm.xqn3 xgm.xqn4 xgm.xqn5 xgm.xqn6 xgm.xqn7 xgm.xqn8 xquad.xq3a-h xquad.xq4a-h xquad.xq5a-h xquad.xq6a-h xamp.xqa1-8 xamp.xqb1-8 xamp.xqfn xamp.xqfp xclp.xqcp xclp.xqcn xbias.xqd1 xbias.xqd2 xbias.xqvb/xqvk xbias.xqvd xbias.xqsv xbias.xqm1/xqmk xbias.xqt/xqtk xbias.xqr xbias.xqk1 xbias.xqk2 xbias.xqld1 xbias.xqld2 xbias.xqla xbias.xqsk xbias.xqlk xbias.xqka xbias.xqkb )
