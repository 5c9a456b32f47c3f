* WAVEFORMS FOR THE STRESS FIGURES
* python/medring/post.py edge reads these columns and the record below. The
* column names are those of its device lists.
set wr_singlescale
set wr_vecnames
let drv_en = v(drv_en)
let vddh = v(vddh)
let dvdd = v(dvdd)
let vl = v(vl)
let pad = v(ring_k)
let vj = v(j)
let vss = 0*pad
let gp = v(xcore.gp)
let gpb = v(xcore.gpb)
let pc = v(xcore.pc)
let nc = v(xcore.nc)
let gn = v(xcore.gn)
let gnb = v(xcore.gnb)
let yp = v(xcore.yp)
let xn = v(xcore.xn)
let tp = v(xcore.tp)
let tn = v(xcore.tn)
let tnb = v(xcore.tnb)

* TAP LEGS AND MIRROR
let tap_pn = v(xcore.xtap.pn)
let tap_nn = v(xcore.xtap.nn)
let tap_tw = v(xcore.xtap.tw)
let tap_vbnh = v(xcore.xtap.vbnh)
let tap_vbpt = v(xcore.xtap.vbpt)
let tap_vbnt = v(xcore.xtap.vbnt)
let tap_ip = v(xcore.xtap.ip)
let tap_ipc = v(xcore.xtap.ipc)

* PRE-DRIVER
let pdd = v(xcore.xpre.pdd)
let pdh = v(xcore.xpre.pdh)
let uh = v(xcore.xpre.uh)
let uhb = v(xcore.xpre.uhb)
let tph = v(xcore.xpre.tph)
let tphb = v(xcore.xpre.tphb)
let tpb = v(xcore.xpre.tpb)
let pds_al = v(xcore.xpre.xpds.al)
let pds_ar = v(xcore.xpre.xpds.ar)
let pds_bl = v(xcore.xpre.xpds.bl)
let pds_br = v(xcore.xpre.xpds.br)
let pds_cl = v(xcore.xpre.xpds.cl)
let pds_cr = v(xcore.xpre.xpds.cr)
let pds_pdhb = v(xcore.xpre.xpds.pdhb)
let lsp_h = v(xcore.xpre.xlsp.h)
let lsp_hb = v(xcore.xpre.xlsp.hb)
let lst_h = v(xcore.xpre.xlst.h)
let lst_hb = v(xcore.xpre.xlst.hb)
let gh_mid = v(xcore.xpre.xgh.mid)
let tdp_m1 = v(xcore.xpre.xtdp.m1)
let tdp_m2 = v(xcore.xpre.xtdp.m2)
let tdn_m2 = v(xcore.xpre.xtdn.m2)
let ph_k = v(xcore.xpre.xph.k)
let ph_vb = v(xcore.xpre.xph.vb)
let ph_bs = v(xcore.xpre.xph.bs)
let pl_j = v(xcore.xpre.xpl.j)
let pl_vbn = v(xcore.xpre.xpl.vbn)

* TABLE AND RECORD
wrdata wave.dat drv_en vddh dvdd vl pad vj vss gp gpb pc nc gn gnb yp xn tp tn tnb
+ tap_pn tap_nn tap_tw tap_vbnh tap_vbpt tap_vbnt tap_ip tap_ipc
+ pdd pdh uh uhb tph tphb tpb pds_al pds_ar pds_bl pds_br pds_cl pds_cr pds_pdhb
+ lsp_h lsp_hb lst_h lst_hb gh_mid tdp_m1 tdp_m2 tdn_m2 ph_k ph_vb ph_bs pl_j pl_vbn
let t_stop = tstop
let stress_from = 0.6n
set numdgt=12
print t_stop ui tdata stress_from vdd > meta.txt
