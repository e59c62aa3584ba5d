rx_bias start-up bench, the bias alone

* whole rx_bias supply current at tt (2.0 uA into VBN plus two 1 uA core branches)
.param idesign=4u
.param ten=100n tramp0=50n tramp=100n tend=1u
.csparam idesign={idesign}
.csparam ten={ten}
.csparam t90={tramp0+0.9*tramp}
.csparam tend={tend}

* case en: supply up, EN rises
vdd_en vdd_en 0 {vdd}
ven_en en_en 0 pwl(0 0 {ten-0.5n} 0 {ten+0.5n} {vdd})
xbias_en vdd_en 0 en_en vbn_en rx_bias

* case ramp: supply and EN ramp together from zero
vdd_ramp vdd_ramp 0 pwl(0 0 {tramp0} 0 {tramp0+tramp} {vdd})
ven_ramp en_ramp 0 pwl(0 0 {tramp0} 0 {tramp0+tramp} {vdd})
xbias_ramp vdd_ramp 0 en_ramp vbn_ramp rx_bias

* S1 and S2 tail mirrors in fast mode, 16 gate units each, fed apart from the bias
vload vload 0 {vdd}
vload_ramp vload_ramp 0 pwl(0 0 {tramp0} 0 {tramp0+tramp} {vdd})
xs1_en vload vbn_en 0 0 sg13_lv_nmos w=32u l=2u ng=16 m=1
xs2_en vload vbn_en 0 0 sg13_lv_nmos w=32u l=2u ng=16 m=1
xs1_ramp vload_ramp vbn_ramp 0 0 sg13_lv_nmos w=32u l=2u ng=16 m=1
xs2_ramp vload_ramp vbn_ramp 0 0 sg13_lv_nmos w=32u l=2u ng=16 m=1

.control
save i(vdd_en) i(vdd_ramp)
tran 0.5n $&tend 0 1n

let ien = -i(vdd_en)
let iramp = -i(vdd_ramp)
let tfrom = tend - 200n

* sentinels survive a measure that does not trigger
let fen = 0
let framp = 0
meas tran fen avg ien from=$&tfrom to=$&tend
meas tran framp avg iramp from=$&tfrom to=$&tend

* last sample outside 5 % of the final current, from the middle of the EN edge and from
* the supply ramp reaching 90 % of vdd
let outen = abs(ien - fen) gt 0.05*fen
let outramp = abs(iramp - framp) gt 0.05*framp
let en_ns = (vecmax(time*outen) - ten)*1e9
let ramp_ns = (vecmax(time*outramp) - t90)*1e9

if en_ns < 0
  let en_ns = 0
end
if ramp_ns < 0
  let ramp_ns = 0
end

* a dead or weak reference fails the row
if fen < 0.3*idesign
  let en_ns = 1e6
end
if framp < 0.3*idesign
  let ramp_ns = 1e6
end
let settle_ns = en_ns
if ramp_ns > en_ns
  let settle_ns = ramp_ns
end
let en_ua = fen*1e6
let ramp_ua = framp*1e6
print en_ua ramp_ua en_ns ramp_ns settle_ns
.endc
.end
