* ----------------------------------------------------------------------------
* benches/op.inc   Newton's start for decks that solve an operating point
* ----------------------------------------------------------------------------
* The preamps' inputs sit one VGS above ground and their outputs one VGS
* higher. Without a start near there the channel's operating point can fail
* gmin and source stepping and fall back on a transient start (doc/failures.md).
* Decks that start from zero (uic) must not include this file: ngspice takes
* a nodeset as the initial value there.
.nodeset v(in)=0.6 v(inb)=0.6 v(xdut.pa)=1.4 v(xdut.pd)=1.4
