* PRE-DRIVER NODES THAT THE STRESS FIGURES READ
* Besides those of edge_save.inc: the high-domain shifters, the gate and tap
* drivers, the kick inverters, the clamp bias and the tap's VDDH mirror.
save v(xcore.xpre.pdd) v(xcore.xpre.uh) v(xcore.xpre.uhb) v(xcore.xpre.tph) v(xcore.xpre.tphb)
+ v(xcore.xpre.tpb) v(xcore.xpre.xpds.al) v(xcore.xpre.xpds.ar) v(xcore.xpre.xpds.bl) v(xcore.xpre.xpds.br)
+ v(xcore.xpre.xpds.cl) v(xcore.xpre.xpds.cr) v(xcore.xpre.xpds.pdhb) v(xcore.xpre.xlsp.h) v(xcore.xpre.xlsp.hb)
+ v(xcore.xpre.xlst.h) v(xcore.xpre.xlst.hb) v(xcore.xpre.xgh.mid) v(xcore.xpre.xtdp.m1) v(xcore.xpre.xtdp.m2)
+ v(xcore.xpre.xtdn.m2) v(xcore.xpre.xph.k) v(xcore.xpre.xph.bs) v(xcore.xpre.xpl.j) v(xcore.xtap.ip)
+ v(xcore.xtap.ipc)
