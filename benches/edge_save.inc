* NODES THAT THE EDGE FIGURES READ
save v(ring_k) v(j) v(vl) v(vddh) v(dvdd) v(drv_en) v(xcore.gp) v(xcore.pc) v(xcore.nc) v(xcore.gn)
+ v(xcore.yp) v(xcore.xn) v(xcore.tp) v(xcore.tn) v(xcore.tnb) v(xcore.xtap.pn) v(xcore.xtap.nn) v(xcore.xtap.tw)
+ v(xcore.xtap.vbnh) v(xcore.xtap.vbpt) v(xcore.xtap.vbnt) v(xcore.xpre.pdh) v(xcore.xpre.xin.enl)
+ v(xcore.gpb) v(xcore.gnb) v(xcore.xpre.xph.vb) v(xcore.xpre.xpl.vbn)
