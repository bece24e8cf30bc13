* ----------------------------------------------------------------------------
* quad_clamp.spice   Quad collector clamp to VLO for supply ramps
* ----------------------------------------------------------------------------
.subckt quad_clamp XP XN VLO VSS

* Diodes from X to VLO
* X sits within 0.2 V of VLO in operation, so they stay off. During a fast
* supply ramp X follows VCC while VLO trails its coupling capacitors, and
* they hold the quad Vce near two Vbe.
XQCP  XP XP VLO VSS npn13G2 Nx=2
XQCN  XN XN VLO VSS npn13G2 Nx=2
.ends quad_clamp
