* nets of the device table, read by the post script
set probes = ( v(envelope) v(drive) v(drive_en) v(port) v(out) v(xdut.src) v(xdut.drn)
+ v(xdut.ibias) v(xdut.ibias2) v(xdut.imix) v(lg) v(en) v(vddc) v(vssc) v(xdut.xcore.x)
+ v(xdut.xcore.g1) v(xdut.xcore.vcg) v(xdut.xcore.x3) v(xdut.xcore.s3) v(xdut.xcore.ls2)
+ v(xdut.xcore.mid) v(xdut.xcore.tg) v(xdut.xcore.hold) v(xdut.xcore.lgf) v(xdut.xcore.att)
+ v(xdut.xcore.enb) v(xdut.xcore.vcgfeed) v(xdut.xbias.nbias) v(xdut.xbias.pbias)
+ v(xdut.xbias.degen) v(xdut.xbias.start) v(xdut.xbias.m6s) v(xdut.xbias.m8s) v(xdut.xbias.enb) )

* the mode change needs its pins, ls2 and every n diffusion against vss
set change_probes = ( v(envelope) v(drive) v(port) v(vddc) v(vssc) v(xdut.src) v(xdut.drn)
+ v(xdut.ibias) v(xdut.ibias2) v(xdut.imix) v(xdut.xcore.x) v(xdut.xcore.vcg) v(xdut.xcore.x3)
+ v(xdut.xcore.s3) v(xdut.xcore.ls2) v(xdut.xcore.mid) v(xdut.xcore.att) v(xdut.xcore.enb)
+ v(xdut.xbias.nbias) v(xdut.xbias.pbias) v(xdut.xbias.degen) v(xdut.xbias.start)
+ v(xdut.xbias.m8s) v(xdut.xbias.enb) )
