sprig_bias start-up from supply ramps and from EN
.param vdd=1.8 vddio=3.3
.include ../cells/sprig_bias.spice

* case a: VDD ramps first, then VDDIO, EN follows VDD
* case b: VDDIO ramps first, then VDD, EN follows VDD
* case c: both ramp together, EN rises 1.8 us after they arrive
.param tr=1u
.param ta=0.2u tb=1.2u tc=3u

vsa sa VSS pwl(0 0 {ta} 0 {ta+tr} {vdd})
vsioa sioa VSS pwl(0 0 {tb} 0 {tb+tr} {vddio})
vsb sb VSS pwl(0 0 {tb} 0 {tb+tr} {vdd})
vsiob siob VSS pwl(0 0 {ta} 0 {ta+tr} {vddio})
vsc sc VSS pwl(0 0 {ta} 0 {ta+tr} {vdd})
vsioc sioc VSS pwl(0 0 {ta} 0 {ta+tr} {vddio})
vss VSS 0 0

* supplies through 10 ohm, loads on their own feeds so that the bias current is read alone
vddq_a sa dda 0
vddio_a sioa ddioa 0
rdd_a dda vdda 10
rddio_a ddioa vddioa 10
rl_a sa vlda 10
rlio_a sioa vldioa 10
ren_a sa ena 1k
vddq_b sb ddb 0
vddio_b siob ddiob 0
rdd_b ddb vddb 10
rddio_b ddiob vddiob 10
rl_b sb vldb 10
rlio_b siob vldiob 10
ren_b sb enb 1k
vddq_c sc ddc 0
vddio_c sioc ddioc 0
rdd_c ddc vddc 10
rddio_c ddioc vddioc 10
rl_c sc vldc 10
rlio_c sioc vldioc 10
ven_c enc_s VSS pwl(0 0 {tc} 0 {tc+1n} {vdd})
ren_c enc_s enc 50

xbias_a vdda vddioa VSS ena okla vcma vlimha vlimla iota ibufa sprig_bias
xbias_b vddb vddiob VSS enb oklb vcmb vlimhb vlimlb iotb ibufb sprig_bias
xbias_c vddc vddioc VSS enc oklc vcmc vlimhc vlimlc iotc ibufc sprig_bias

* the ota bias diode on VDD and the buffer bias diode on VDDIO, as in those cells
xlota_a lota lota vlda vlda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmota_a lota iota 0
xlbuf_a lbufa lbufa vldioa vldioa sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbuf_a lbufa ibufa 0
xlota_b lotb lotb vldb vldb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmota_b lotb iotb 0
xlbuf_b lbufb lbufb vldiob vldiob sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbuf_b lbufb ibufb 0
xlota_c lotc lotc vldc vldc sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmota_c lotc iotc 0
xlbuf_c lbufc lbufc vldioc vldioc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbuf_c lbufc ibufc 0

* ota and comparator inputs on the reference taps
cl_vcma vcma VSS 20f
cl_vcmb vcmb VSS 20f
cl_vcmc vcmc VSS 20f
cl_oka okla VSS 5f
cl_okb oklb VSS 5f
cl_okc oklc VSS 5f

.save vmota_a#branch vmota_b#branch vmota_c#branch vmbuf_a#branch vddq_a#branch vddio_a#branch
.save okla oklb oklc vcma

.control
tran 5n 10u
let tend = 10u
let tiny = 1e-12

* settle: last exit from +/-10 % of the final mean; a reference that never starts reads 99
let t0v = vector(3)
let t0v[0] = 2.2u
let t0v[1] = 2.2u
let t0v[2] = 3u
let settle = vector(3)
let biasok = vector(3)
let ifinal = vector(3)
let n = length(time)
let c = 0
while c < 3
  if c = 0
    let iw = vmota_a#branch
    let ok = okla
  end
  if c = 1
    let iw = vmota_b#branch
    let ok = oklb
  end
  if c = 2
    let iw = vmota_c#branch
    let ok = oklc
  end
  let k = n - 1
  let acc = 0
  let span = 0
  while time[k] > tend - 1u
    let dt = time[k] - time[k - 1]
    let acc = acc + iw[k] * dt
    let span = span + dt
    let k = k - 1
  end
  let ifin = acc / span
  let ifinal[c] = ifin
  let k = n - 1
  while k > 0 and abs(iw[k] - ifin) <= 0.1 * ifin
    let k = k - 1
  end
  let ts = time[k] - t0v[c]
  if ts < 0
    let ts = 0
  end
  if ifin < 5u
    let ts = 99u
  end
  let settle[c] = ts
  let tb = 99u
  let k = 0
  while k < n
    if time[k] > t0v[c] and ok[k] > 0.9
      let tb = time[k] - t0v[c]
      let k = n
    end
    let k = k + 1
  end
  let biasok[c] = tb
  let c = c + 1
end

let worst = settle[0]
if settle[1] > worst
  let worst = settle[1]
end
if settle[2] > worst
  let worst = settle[2]
end
let okmax = biasok[0]
if biasok[1] > okmax
  let okmax = biasok[1]
end
if biasok[2] > okmax
  let okmax = biasok[2]
end

meas tran ioff_avg avg vmota_c#branch from=2.5u to=2.95u
meas tran okoff_max max oklc from=1.2u to=2.95u
meas tran ibuf_avg avg vmbuf_a#branch from=9u to=10u
meas tran ivdd_avg avg vddq_a#branch from=9u to=10u
meas tran ivddio_avg avg vddio_a#branch from=9u to=10u
meas tran vcm_avg avg vcma from=9u to=10u

let settle_us = worst * 1e6
let settle_a = settle[0] * 1e6
let settle_b = settle[1] * 1e6
let settle_c = settle[2] * 1e6
let biasok_us = okmax * 1e6
let ibota_ua = ifinal[0] * 1e6
let ibbuf_ua = ibuf_avg * 1e6
let ivdd_ua = ivdd_avg * 1e6
let ivddio_ua = ivddio_avg * 1e6
echo "settle_us = $&settle_us"
echo "settle_vdd_first_us = $&settle_a"
echo "settle_vddio_first_us = $&settle_b"
echo "settle_en_us = $&settle_c"
echo "biasok_us = $&biasok_us"
echo "ibota_ua = $&ibota_ua"
echo "ibbuf_ua = $&ibbuf_ua"
echo "vcm_v = $&vcm_avg"
echo "ivdd_ua = $&ivdd_ua"
echo "ivddio_ua = $&ivddio_ua"
let ioff_ua = ioff_avg * 1e6
echo "ibota_off_ua = $&ioff_ua"
echo "biasok_off_v = $&okoff_max"
.endc
.end
