* hierarchy for the HBT walk: a pair inside a block inside a top cell
.subckt pair out1 out2 tail vss
XQ1 out1 inp tail vss npn13G2 Nx=1
XQ2 out2 inn tail vss npn13G2 Nx=1
R1 inp vss 1k
R2 inn vss 1k
.ends pair

.subckt block outp outn vdd vss
Xp outp outn mid vss pair
XQ3 mid bias vss vss npn13G2
+ Nx=4
.ends block

Xtop a b supply 0 block
XQ9 supply a 0 0 npn13G2 Nx=1
.control
* a control line that looks like an instance must be skipped
Xfake 1 2 3 npn13G2
.endc
