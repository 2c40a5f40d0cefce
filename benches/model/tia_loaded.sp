model block: TIA transimpedance against frequency, loaded as in the core
.include benches/bridge.spice

* Supplies and bias, with the buffer's bias set by the model bench as in its own block run
.param ib_buf_bias=5u
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd itia 5u
ibuf_bias ib_buf 0 {ib_buf_bias}
idac_ref idac 0 2u
vcode_high code_high 0 {vdd}

* TIA with the buffer's and the DAC's outputs on its summing nodes
* A fixed capacitance there misplaces the pole, because it resonates with the TIA's
* input, whose impedance rises with frequency. The buffer sits on the bridge at the
* corner's common-mode current and the DAC at mid code.
xtia vdd 0 sum_p sum_n outp outn vcm itia ciia_tia
cload_p outp 0 2p
cload_n outn 0 2p
vidiff idiff 0 0
xsensor inp inn idiff ciia_bridge icm={icm} cwire={cwire}
xbuffer vdd 0 inp inn sum_p sum_n ib_buf ciia_buffer
xdac vdd 0 sum_p sum_n idac 0 0 0 0 0 code_high code_high ciia_dac

* Differential test current, into sum_p and out of sum_n
iin sum_n sum_p dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Transimpedance against frequency
ac dec 20 10k 1g
let rt = mag(v(outp) - v(outn))
wrdata tia_ac.txt rt
.endc
.end
