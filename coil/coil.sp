.subckt coil tp tn vss

* series branch, 1.5 nH differential with Q 10 at 4 GHz
l1 tp mid 1.5n
r1 mid tn 3.77

* oxide and substrate on each side
cp tp subp 20f
rp subp vss 200
cn tn subn 20f
rn subn vss 200

.ends coil
