.subckt coil a b l=2n q=10
* series loss sets q at the band centre, and carries the dc current too
rloss a mid {2*3.14159265*2.44e9*l/q}
lcoil mid b {l}
.ends coil
