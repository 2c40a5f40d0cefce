* Trim DAC span, step and DNL
.param vsup = {vdd}

vdd vdd 0 {vsup}
ibias idac 0 2u
vsp sum_p 0 {vsup / 2}
vsn sum_n 0 {vsup / 2}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vhold hold 0 {vsup}
xdac vdd 0 sum_p sum_n idac d0 d1 d2 d3 d4 d5 hold ciia_dac

.control
op
let vsupply = v(vdd)
setplot const
let vhigh = op1.vsupply
let ip = vector(64)
let in = vector(64)
let isup = vector(64)

* Step every code with one operating point each
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vhigh * (rest - 2 * floor(rest / 2))
    if bit = 0
      alter vd0 dc = $&level
    end
    if bit = 1
      alter vd1 dc = $&level
    end
    if bit = 2
      alter vd2 dc = $&level
    end
    if bit = 3
      alter vd3 dc = $&level
    end
    if bit = 4
      alter vd4 dc = $&level
    end
    if bit = 5
      alter vd5 dc = $&level
    end
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let const.ip[code] = i(vsp)
  let const.in[code] = i(vsn)
  let const.isup[code] = -i(vdd)
  setplot const
  let code = code + 1
end

* Reduce to span, step and DNL
let idiff = (ip - in) / 2
let span = idiff[63] - idiff[0]
let lsb = span / 63
let steps = idiff[1,63] - idiff[0,62]
let dnl = abs(steps / lsb - 1)
let span_ua = span * 1e6
let step_na = lsb * 1e9
let dnl_lsb = vecmax(dnl)
let idd_ua = vecmax(isup) * 1e6
let cm_na = vecmax(abs(ip + in)) * 1e9
let mid_na = (idiff[31] + idiff[32]) / 2 * 1e9
* Half step while the search runs, at the last code
setplot const
let half_na = 0
alter vhold dc = 0
op
let const.half_na = ((i(vsp) - i(vsn)) / 2 - const.idiff[63]) * 1e9
setplot const
echo "half_na = $&half_na"
echo "span_ua = $&span_ua"
echo "step_na = $&step_na"
echo "dnl_lsb = $&dnl_lsb"
echo "idd_ua = $&idd_ua"
echo "cm_na = $&cm_na"
echo "mid_na = $&mid_na"
.endc
.end
