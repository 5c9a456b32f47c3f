* STRESS OF ONE DEVICE
* The largest of |VGS|, |VDS| and |VGD|.
define big(a, b) ((a) + (b) + abs((a) - (b)))/2
define dev(g, s, d) big(big(abs(g - s), abs(d - s)), abs(g - d))

let k = v(ring_k)
let gp = v(xcore.gp)
let pc = v(xcore.pc)
let nc = v(xcore.nc)
let gn = v(xcore.gn)
let yp = v(xcore.yp)
let xn = v(xcore.xn)
let vh = v(vddh)
let dv = v(dvdd)
let lo = v(vl)
let vzero = 0*k

* STACK, KEEPERS AND TAP
let s_m1 = dev(gp, vh, yp)
let s_m2 = dev(pc, yp, k)
let s_m3 = dev(nc, xn, k)
let s_m4 = dev(gn, lo, xn)
let s_kp = dev(gp, dv, yp)
let s_kn = dev(gn, dv, xn)
let stress = big(big(s_m1, s_m2), big(s_m3, s_m4))
let stress = big(stress, big(s_kp, s_kn))
let s_ps = dev(v(xcore.tp), v(xcore.xtap.pn), yp)
let s_po = dev(v(xcore.xtap.vbnh), dv, v(xcore.xtap.pn))
let s_ns = dev(v(xcore.tnb), v(xcore.xtap.nn), xn)
let s_no = dev(v(xcore.xtap.vbpt), dv, v(xcore.xtap.nn))
let s_ts = dev(v(xcore.tn), v(xcore.xtap.tw), lo)
let s_to = dev(v(xcore.xtap.vbnt), vzero, v(xcore.xtap.tw))
let stress = big(stress, big(big(s_ps, s_po), big(s_ns, s_no)))
let stress = big(stress, big(s_ts, s_to))

* PULSE GENERATOR DEVICES ON PC AND NC
let s_mh = dev(vzero, dv, pc)
let s_md = dev(pc, dv, pc)
let s_mcu = dev(v(xcore.xpre.xph.vb), pc, dv)
let s_mhn = dev(vh, dv, nc)
let s_mdn = dev(nc, dv, nc)
let s_mcd = dev(v(xcore.xpre.xpl.vbn), nc, dv)
let pstress = big(big(s_mh, s_md), big(s_mcu, big(s_mhn, big(s_mdn, s_mcd))))

* WELL AND DRAIN JUNCTIONS
* M2's drain (pad) in its n-well on YP, M3's drain in its p-well on XN, the
* keepers' and N tap's drains on XN in n-wells at DVDD, MKP's and the P tap's
* drains on YP in p-wells at DVDD: the largest forward bias of any of them.
let f1 = big(k - yp, xn - k)
let f2 = big(xn - dv, dv - yp)
let fwd = big(f1, f2)
