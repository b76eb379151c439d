model_capacitance: capacitance of VTOP and VCS to ground with the array in its tracking state

vsd vddd 0 {vdd}
vrp vrefp 0 0.935
vrn vrefn 0 0
vtop vtop 0 dc {vcmp} ac 1
vcs vcs 0 dc {vcmp} ac 1

xdut vtop vcs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vddd 0 heastep_cdac

.control
ac lin 1 1meg 1meg
let c_top = -imag(i(vtop))/(2*pi*1e6)
let c_cs = -imag(i(vcs))/(2*pi*1e6)
print c_top c_cs
.endc
.end
