sprig_buffer loop gain and Cs kick
.param vdd=1.8 vddio=3.3 vtap=0.7
.param vkick={vtap < 0.7 ? vtap + 0.4 : vtap - 0.4}
.include ../cells/sprig_bias.spice
.include ../cells/sprig_buffer.spice

* supplies
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vdda vdd_b 0 {vdd}
vioa vddio_a 0 {vddio}
viob vddio_b 0 {vddio}

* bias block sinks both buffers' IBIAS
xbias vdd_b vddio 0 vdd_b ok vcm vlimh vliml iota ibbuf sprig_bias
xmota iota iota vdd_b vdd_b sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbias2 vdd_b vddio 0 vdd_b ok2 vcm2 vlimh2 vliml2 iota2 ibbuf2 sprig_bias
xmota2 iota2 iota2 vdd_b vdd_b sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* tap held through the divider's tap switch and its compensation capacitance
vtap tapsrc 0 {vtap}
rtap tapsrc tap 10k
ctap tap 0 2p

* loop gain: voltage injected between the output and the inverting input
xamp vddio_a 0 tap innj vfb ibbuf sprig_buffer_amp
vinj innj vfb dc 0 ac 1

* phase 2 load: wiring, bottom-plate switch, Cs, top plate on the summing node
cwire vfb 0 15f
xsn vfb vdd csb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp vfb 0 csb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs cst csb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
ctop cst 0 5f
xtn cst vdd sum 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp cst 0 sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsum sum 0 {vdd/2}

* kick: Cs bottom plate on vkick in phase 1, then onto VFB in phase 2
xbuf vddio_b 0 tap vfbk ibbuf2 sprig_buffer
cwirek vfbk 0 15f
vp1 p1 0 pwl(0 {vdd} 25n {vdd} 26n 0)
vp1b p1b 0 pwl(0 0 25n 0 26n {vdd})
vp2 p2 0 pwl(0 0 27n 0 28n {vdd})
vp2b p2b 0 pwl(0 {vdd} 27n {vdd} 28n 0)
rp1 p1 p1g 50
rp1b p1b p1bg 50
rp2 p2 p2g 50
rp2b p2b p2bg 50
vk ksrc 0 {vkick}
xkn ksrc p1g ksb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp ksrc p1bg ksb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkn2 vfbk p2g ksb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkp2 vfbk p2bg ksb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsk kst ksb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
ctopk kst 0 5f
vsumk kst 0 {vdd/2}

.save vfb innj vfbk tap vioa#branch

.control
op
let ivddio_ua = -vioa#branch * 1e6
let offset_mv = (v(vfbk) - v(tap)) * 1e3
echo "ivddio_ua = $&ivddio_ua"
echo "offset_mv = $&offset_mv"
ac dec 40 1k 2g
let lg = -v(vfb) / v(innj)
let lmag = abs(lg)
let lph = cph(lg) * 180 / pi
let f = frequency
let n = length(f)
let ugf = 0
let pm = 0
let k = 1
while k < n
  if lmag[k - 1] >= 1 and lmag[k] < 1
    let a = (ln(lmag[k - 1])) / (ln(lmag[k - 1]) - ln(lmag[k]))
    let ugf = exp(ln(real(f[k - 1])) + a * (ln(real(f[k])) - ln(real(f[k - 1]))))
    let pm = 180 + lph[k - 1] + a * (lph[k] - lph[k - 1])
    let k = n
  end
  let k = k + 1
end
let gdc = db(lmag[0])
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gdc"

tran 0.05n 120n
let vfin = vfbk[length(vfbk) - 1]
let t = time
let m = length(t) - 1
while m > 0 and abs(vfbk[m] - vfin) <= 1m
  let m = m - 1
end
let settle_ns = (t[m] - 27.5n) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
