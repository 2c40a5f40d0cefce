* Trim DAC cell span and step at the virtual grounds
.param vsup = {vdd}

* Supplies, the bias sink and the virtual grounds of the TIA
vdd vdd 0 {vsup}
vlogic vlogic 0 {vsup}
ibias idac 0 2u
vsp sum_p 0 {vsup / 2}
vsn sum_n 0 {vsup / 2}

* Codes through the kit's buffers, as the amplifier drives them
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vthold thold 0 {vsup}
xdrive0 t0 0 0 vlogic vlogic d0 sky130_fd_sc_hd__buf_2
xdrive1 t1 0 0 vlogic vlogic d1 sky130_fd_sc_hd__buf_2
xdrive2 t2 0 0 vlogic vlogic d2 sky130_fd_sc_hd__buf_2
xdrive3 t3 0 0 vlogic vlogic d3 sky130_fd_sc_hd__buf_2
xdrive4 t4 0 0 vlogic vlogic d4 sky130_fd_sc_hd__buf_2
xdrive5 t5 0 0 vlogic vlogic d5 sky130_fd_sc_hd__buf_2
xdrive_hold thold 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_2

xdac vdd 0 sum_p sum_n idac d0 d1 d2 d3 d4 d5 hold ciia_dac

.control
op
let vsupply = v(vdd)
setplot const
let vhigh = op1.vsupply
let ip = vector(64)
let in = vector(64)

* Solve each code at its own operating point
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vhigh * (rest - 2 * floor(rest / 2))
    if bit = 0
      alter vt0 dc = $&level
    end
    if bit = 1
      alter vt1 dc = $&level
    end
    if bit = 2
      alter vt2 dc = $&level
    end
    if bit = 3
      alter vt3 dc = $&level
    end
    if bit = 4
      alter vt4 dc = $&level
    end
    if bit = 5
      alter vt5 dc = $&level
    end
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let const.ip[code] = i(vsp)
  let const.in[code] = i(vsn)
  setplot const
  let code = code + 1
end

* Each node carries the whole differential current, so the input sees half of it
let idiff = (ip - in) / 2
let span = idiff[63] - idiff[0]
let lsb = span / 63
let steps = idiff[1,63] - idiff[0,62]
let span_ua = span * 1e6
let step_na = lsb * 1e9
let dnl_lsb = vecmax(abs(steps / lsb - 1))
echo "span_ua = $&span_ua"
echo "step_na = $&step_na"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
