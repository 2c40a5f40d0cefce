model block: trim DAC current at every code

* Supply, reference and summing nodes at vdd/2
vdd vdd 0 {vdd}
ibias idac 0 2u
vsp sum_p 0 {vdd / 2}
vsn sum_n 0 {vdd / 2}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vhold hold 0 {vdd}
xdac vdd 0 sum_p sum_n idac d0 d1 d2 d3 d4 d5 hold ciia_dac

.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
echo "code ip in supply" > dac_codes.txt

* Step every code with one operating point each
set code = 0
repeat 64
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = $vhigh * (rest - 2 * floor(rest / 2))
    alter vd$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let ip = i(vsp)
  let in = i(vsn)
  let supply = -i(vdd)
  echo "$code $&ip $&in $&supply" >> dac_codes.txt
  let next = $code + 1
  set code = "$&next"
end

* Half step while the search runs, at the last code
alter vhold dc = 0
op
let half_p = i(vsp)
let half_n = i(vsn)
echo "dac_search_p = $&half_p"
echo "dac_search_n = $&half_n"

* Supply current with the reference removed
alter ibias dc = 0
op
let off = -i(vdd)
echo "dac_off = $&off"
.endc
.end
