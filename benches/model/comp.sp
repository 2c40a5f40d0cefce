model block: comparator offset from a slow ramp up and down

* Supplies and input common mode at vdd/2
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vcm cm 0 {vdd / 2}

* Ramp the difference from -3 mV to +3 mV over 30 strobes, then back down
vdiff diff 0 pwl(0 -3.1m 30u 2.9m 60u -3.1m)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Strobe once a microsecond through the clock gate, high for the second half
vstrobe strobe_n 0 pulse({vdd} 0 0.5u 1n 1n 0.5u 1u)
xgate strobe_n 0 0 0 logic logic clk sky130_fd_sc_hd__nor2_1
xdut vdd 0 inp inn clk q ciia_comp
xload q 0 0 logic logic qbuf sky130_fd_sc_hd__buf_2

.control
* Cap the step at 2 ns, because each decision resolves a fraction of a millivolt
tran 2n 60u 0 2n
echo "strobe diff q" > comp_ramp.txt

* Read the held decision late in each strobe, with the input at its rising edge
let strobe = 0
set strobe = 0
repeat 59
  let edge = $strobe * 1u + 0.5u
  let late = edge + 0.4u
  meas tran decision find v(q) at = $&late
  meas tran input find v(diff) at = $&edge
  echo "$strobe $&input $&decision" >> comp_ramp.txt
  let next = $strobe + 1
  set strobe = "$&next"
end
.endc
.end
