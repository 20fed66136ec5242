LNA bias loop bench
* ============================================================================
* bias_loop.sp  Return ratio of the Q2 and R2 loop at node B
* ============================================================================
* The loop closes inside the bias cell: Q2's collector and R2's top are both
* node B (the iref pin), so no pin of the cell cuts it, and a series source
* between the Iref source and the pin sees only the pin's impedance against
* 100 kOhm. Two AC current injections, one into node B at the pin and one
* into Q2's base, give the two-node
* admittance matrix with every DC path intact. The post step takes Q2's
* transconductance from its non-reciprocal part and cuts the loop there.
* Node B keeps its real load: R1, Lchk and Q1 through the whole circuit.
*
* Q2's base is reached by its net in the extracted core, xbias_nb2, which
* the extraction names after the schematic's xbias/nb2.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

rs    rfin   0      50
rl    rfout  0      50

xdut rfin rfout hg en iref vcc 0 0 lna

* injections, no DC current
inode 0      iref                   dc 0 ac 0
ibase 0      xdut.xcore.xbias_nb2   dc 0 ac 0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

alter @inode[acmag] = 1
ac dec 40 10k 10g
wrdata node.txt v(iref) v(xdut.xcore.xbias_nb2)

alter @inode[acmag] = 0
alter @ibase[acmag] = 1
ac dec 40 10k 10g
wrdata base.txt v(iref) v(xdut.xcore.xbias_nb2)
.endc

.end
