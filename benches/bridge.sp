bridge-node capacitance of the DAC
* DAC as in conversion, top held at the common mode, bottoms at their rest rails
vref vref 0 {vref}
vtop top 0 0.6
vreset reset 0 0
vreset_b reset_b 0 {vdd}
vd9 d9 0 0
vd8 d8 0 {vdd}
vd7 d7 0 {vdd}
vd6 d6 0 {vdd}
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}
xdac vref 0 top mid 0 reset reset_b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cdac

* drive mid with a small AC signal and read its charging current
vmid mid 0 dc 0.3 ac 1

* lone unit at the same corner for the unit value
vunit unit 0 dc 0.3 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.control
set num_threads=1
ac lin 1 1meg 1meg
let cmid = imag(-i(vmid))/(2*pi*1e6)
let cunit = imag(-i(vunit))/(2*pi*1e6)
let mid_ff = real(cmid)*1e15
let unit_ff = real(cunit)*1e15
let parasitic_units = real(cmid/cunit) - 32
print mid_ff unit_ff parasitic_units
.endc
.end
